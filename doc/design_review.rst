Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete
cases through it by reading and arithmetic. A second reading of the plan against the
specification added cases C1 to C4. The plan was reviewed again with the first lane's
figures (R10 to R14), and a third time with the lane trained at every corner (R15 to R24):
the figures of that lane moved the plan first (R15 to R19), and a reviewer who had no part
in it then read the changed plan (R20 to R24). Each row gives the failing case, its
severity, the fix and the test or run that covers it. A row marked pending has no covering
test yet, and one marked for the calibrated termination waits for that part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One VTC curve for all converters: the model returned trim codes near 16, the lane ran
       untrimmed, and the worst of four converters (about 31 mV with 15 mV per device)
       exceeded the inner half-eye.
     - blocks the lane
     - Each lane converter's threshold is measured at every trim code with the lane's own
       draw (same seed, same instance paths), and the codes come from those tables.
     - lane bench prints offset_mv_0 to offset_mv_3; rows prbs_typical, prbs_corners;
       model_agreement (met at tt, pending at the other corners); the lane runs on the
       codes that the logic found on the model built from these tables
   * - R2
     - A word clock divided from ck1g is not clocked before training opens the gate.
     - blocks training
     - A free-running 500 MHz clk runs the sequencer and registers; each DQ's bits cross
       from its own ck1g through a FIFO.
     - logic bench cases cold from sleep and FIFO depth; row logic_bench
   * - R3
     - A deskew code that changes while the clock runs passes through wrong codes and can
       swallow an edge.
     - breaks training
     - The code changes only while the gate is closed.
     - logic bench case deskew static, asserted on every clk cycle of a training; row
       logic_bench
   * - R4
     - The divider counted edges from a strobe receiver still starting, so the word boundary
       moved after a fast wake.
     - breaks fast wake
     - The divider leaves reset on the second falling edge of the gated, deskewed clock;
       en comes a settle count before the gate.
     - lane bench opens the gate in a static preamble; strobe_wake bench at ss_cold and
       ff_hot (four wakes at deskew codes 0 and 63), rows strobe_wake_boundary and
       strobe_wake_settle, met in the development sign-off run of commit e84b3c7 (0 boundary
       changes, 31.9 ns inside the settle count)
   * - R5
     - Offset search with the DFE on settles at plus or minus h1.
     - breaks retraining
     - DFE codes are held at 0 through the offset step.
     - logic bench case retraining; the logic fault (DFE code kept through a retraining)
       is caught by it
   * - R6
     - Ideal capacitor loads spread the deskew range by the device ratio times cscale.
     - breaks deskew_step at ss
     - Switched MOS-gate loads, top two bits thermometer-coded.
     - rows deskew_range, deskew_step, deskew_monotonic
   * - R7
     - The DFE loop was budgeted with the VTC skew as a credit and four slow gates.
     - breaks PRBS at ss
     - Loads on the first node of dfe_delay, switched directly by the previous SR latch.
     - blocks bench prints dfe_loop_slack_ps; row dfe_loop_slack
   * - R8
     - The voltage budget had no signal line, undercounted DFE quantisation and left out
       crosstalk.
     - degrades margin
     - VTC gain target 0.4 ps/mV, track bandwidth 16 GHz at ss, residual offset target 5 mV.
     - row timing_margin (model), printed at every corner that decides and still short
       (pending)
   * - R9
     - CI time undercounted: benches share no results, the lane repeats the block work.
     - misses the CI aim
     - The 64 deskew codes step inside one transient; the lane starts with the strobe path
       enabled.
     - bench wall times in the CI log
   * - C1
     - The DFE loop budget left 0.5 ps while duty-cycle and quadrature errors of 2 ps each
       bring adjacent phases 4 ps closer, so a late decision adds h1 instead of cancelling it.
     - errors at ss
     - The loop slack is measured at every corner against the shortest phase spacing
       (one UI less the allowed 4 ps of clock error and 3 sigma of jitter), from the
       decision to the falling edge on the loaded first node. The model's decision-in-time
       rule waits for the model.
     - row dfe_loop_slack (pending at ss_cold, where it is not measured); the model's
       rule is covered by its test of the DFE with and without slack
   * - C2
     - A gate opened on a toggling strobe moves the divider's start by one strobe cycle, so
       the word boundary shifts against a retained SLIP.
     - wrong data after wake
     - Every gate opening, wake included, has a static strobe preamble; the lane bench opens
       the gate in it.
     - lane bench; logic bench case gate sweep (8 gate edges over one strobe period, same
       word boundary)
   * - C3
     - At ff a 75 ps deskew range can cut both ends of the passing windows, so centring
       relies on a codes-per-UI value that software cannot know for the chip.
     - sampling 6 ps off centre
     - The deskew range is designed to about 100 ps at ff (one UI plus the widest passing
       window), step limit kept.
     - row deskew_whole_window; the step limit is still missed at ff_hot and ss_hot
       (row deskew_step pending)
   * - C4
     - A four-entry FIFO from ck1g to clk is overwritten before a synchronised pointer
       allows the read.
     - first word lost
     - Eight entries with synchronised Gray pointers; all eight DQs read together once each
       holds a full word.
     - logic bench case FIFO depth (strobe latency and ck1g phase swept over one clk
       period, no word lost or repeated)
   * - R10
     - At ss_cold the VTC's edges arrive 74 to 122 ps after the evaluation edge at trim 16
       and DFE code 0, and for held inputs below -10 mV the later edge misses the 125 ps
       hold. With no transfer curve there is no DFE table and no code, so the lane is not run
       at ss_cold.
     - blocks the lane at ss_cold
     - Both edges within 100 ps of the evaluation edge at every corner, for held inputs
       within ±80 mV, at every trim code and DFE code 7. The converter is redesigned in the
       slow-corner work that follows.
     - rows vtc_latest_edge (52.9 to 80.7 ps), vtc_decides and prbs_corners, met at every
       corner in the development sign-off run of commit e84b3c7; vtc_gain, vtc_trim_step and
       vtc_trim_range pending (design notes, Rows still open)
   * - R11
     - The loop budget kept 45 ps against a phase spacing taken at 3 sigma of jitter. At
       1e-12 the spacing is 48 ps, and the budget terms sum to 56 to 60 ps at ss, so a
       small, late decision of phase k-1 leaves the stale bit on phase k's loads.
     - errors at the slow corners if the measured slack is not the worst
     - Loop slack measured at 48 ps spacing with the small late decision on phase k-1, in
       both orders, at every corner. The model cancels h1 only where the measured slack is
       positive.
     - row dfe_loop_slack: the loop deck at 48 ps gave +6.6, -4.4, -3.3, +15.1 and +17.6 ps
       (tt, ss_hot, ss_cold, ff_cold, ff_hot) in the development sign-off run of commit
       e84b3c7, pending at the slow corners; the model's rule is covered by the model tests
   * - R12
     - 100 ps of deskew at ff is about 175 ps at ss_hot, where codes above 47 shrink the
       pulses and 62 and 63 lose them. Training can centre a window above code 47, that DQ's
       ck1g stops, its FIFO never fills and the byte's read stalls.
     - breaks deskew_step, deskew_monotonic, prbs_corners at ss_hot and cold training
     - Every code must pass full-swing pulses (switched-plate deskew line, 107.9 to 123.8 ps
       over the corners). The model fails lost and shrunk codes, and each DQ has its own word
       time-out, so a silent DQ fails its code.
     - logic bench case with a DQ that delivers no word; rows deskew_codes_working,
       deskew_step and deskew_monotonic met at every corner in the development sign-off run
       of commit e84b3c7
   * - R13
     - The DFE range through the slice is 3.4 ps at ss_hot against a need of about 5.9 ps,
       with a -1.7 ps step, and a code from h1 times a mean gain over a mean step differs by
       one code depending on the gain used.
     - breaks dfe_range, dfe_monotonic and timing_margin at ss_hot
     - The DFE code is found from each converter's measured curve: each measured DFE
       entry is taken back to the input through that curve, and the shared code is the one
       that leaves the least residual h1 on the worst converter. The cell's switches no
       longer load the path that prev does not select.
     - model test with converters of unequal gains in both orders; rows dfe_range (6.91 to
       9.65 ps) and dfe_monotonic (smallest step 0.58 ps) met at every corner in the
       development sign-off run of commit e84b3c7
   * - R14
     - The block characterisation took 23 CPU minutes a corner and the lane bench repeated
       it, so with the offset bench and faults CI would need 80 to 100 minutes on 8 cores.
     - misses the 30 minute aim
     - Block characterisation of at most 5 CPU minutes a corner (slices in one deck, fewer
       cycles per deskew code), a leaner lane deck, and every bench prints its CPU seconds.
     - blocks.cpu_s, lane.cpu_s, offset.cpu_s and logic.cpu_s in the README's results table;
       cost-block-characterisation, cost-lane-deck and cost-offset-bench pending
   * - R15
     - Each converter is trimmed within 0.7 mV at tt, but its curve is steeper on one side of
       its threshold, so at DFE code 6 the thresholds after a 0 and after a 1 sit askew about
       it: midpoints of -1.30 to +1.12 mV at tt, -3.60 mV at ff_cold and -3.76 mV at ss_cold.
       The worst converter's eye is 0.095 UI at tt against 0.150 UI with a symmetric curve,
       and 0 at ff_cold.
     - breaks timing_margin at every corner
     - N and P amplifiers act on both outputs, the sampled reference's kickback is matched
       on the input side, and the trim's unit capacitor is at least 0.1 fF with its zero at
       code 16. The blocks bench measures each trim code's threshold directly, and the
       thresholds at the trained DFE code after a 0 and after a 1.
     - row dfe_midpoint_skew (blocks.dfe_skew_mv), pending: 1.40, 0.93, 4.82, 2.76 and
       0.44 mV at tt, ss_hot, ss_cold, ff_cold and ff_hot in the CI run of commit d1f6dfd;
       the kickback of the held node and the sampled reference agree within 1.2 mV at every
       corner in design runs; row timing_margin (pending)
   * - R16
     - At the slow corners the phase detector takes 21 to 26 ps from its first input to q,
       14 to 16 ps of them from its first nodes to q against its keeper and fan-out, and the
       select 3 to 6 ps more, while the next slice's first converter edge leaves 6.5 to
       12.6 ps. The loop slack at 48 ps spacing is -4.4 and -3.3 ps, so the model's eye at
       ss goes without the DFE and closes.
     - breaks dfe_loop_slack and timing_margin at ss
     - A faster arbiter output stage and loads nearer the arbiter. The loop-unrolled DFE is
       kept in the plan only for the case where these do not close the slow corners.
     - row dfe_loop_slack, read at the later of q and qb with the first slice's bits
       7.03 mV from its own threshold, and the select's slack printed beside it: +1.9,
       -6.9, -11.6, +8.9 and +14.2 ps at tt, ss_hot, ss_cold, ff_cold and ff_hot in the CI
       run of commit d1f6dfd, pending at ss_hot and ss_cold
   * - R17
     - At the slow corners the termination is 60 ohm on a line driven from 150 ohm, and its
       reflections leave an ideal receiver with a fixed tap only about 0.08 UI at 1e-12
       (0.18 UI at tt, 0.22 UI at ff), so no receiver design meets the margin row there.
     - margin row out of reach at ss as built
     - A termination of switched legs, calibrated against an external reference at wake
       (ZQ step).
     - pending: the calibrated termination and its row are not built yet; timing_margin
       stays pending at ss_hot and ss_cold with this reason
   * - R18
     - Planted in a copy of the RTL, a one-flop synchroniser, a binary pointer crossing to
       clk and a FIFO ready flag off by one all passed the logic bench. The FIFO has no
       overflow detection and peaked at 8 of 8 entries, rst_n reaches the clk flops
       unsynchronised, and the deskew step's time-out marks finished DQs dead too.
     - unsafe clock crossing and reset in silicon, silent overrun
     - Structural check of every synchroniser on the synthesised netlist, an overflow flag,
       a reset synchroniser, and a time-out that flags only unfinished DQs.
     - pending (logic-crossings in signoff/pending)
   * - R19
     - The logic bench trained on a tt table of the first cells, on which the trained tt
       codes put converter 0 at -40 mV, and the pulse bench held one track-and-hold in track
       while the lane hangs four switching ones on the pad.
     - the logic bench tests cells that no longer exist; model_agreement at ff_cold
     - The committed table names the netlists it was made from, and a test fails when they
       change. The pulse is read at the lane's four switching track-and-holds.
     - test_committed_table_matches_todays_netlists (tests/test_blocks_table.py)
       on the table made by scripts/blocks_table.py; the blocks bench's pulse deck; row
       model_agreement, 8.0, 13.3, 12.9, 52.2 and 7.0 % at tt, ss_hot, ss_cold, ff_cold
       and ff_hot in the CI run of commit d1f6dfd (pending at ff_cold)
   * - R20
     - The ZQ comparator cannot trim itself: with the replica off the zq pin sits at vdd,
       350 mV beyond the trim's reach, and with it on the trim cancels the very error that
       the search must find. Untrimmed, 16 to 21 mV of offset is 9 to 12 % of the resistance.
     - zq_timeout on every cold wake, or a 60 ohm termination kept
     - The comparator's input is switched onto the half-vdd node for its own offset trim.
     - pending: part of the calibrated termination, not built yet
   * - R21
     - In a loop-unrolled DFE each branch's dfe_delay and arbiter has its own mismatch (about
       2.5 to 5 mV at 0.4 ps/mV, est.) under one trim, so the offset step can lock between
       the two thresholds and each branch keeps half the skew.
     - breaks the midpoint row and the margin, false cal_timeout
     - A trim for each branch, searched with the select forced to it, if the unrolled form
       is built.
     - not built: the DFE is not loop-unrolled, so one trim serves one
       arbiter. The unrolled form stays the plan's answer if the loop cannot close at
       ss_cold (dfe_loop_slack pending there)
   * - R22
     - Four selects in a ring are combinational: when slice k-1 decides again, slice k's
       output is recomputed from its old arbiter outputs before the deserializer reads it.
     - errors after two disagreeing bits in a row
     - A latch after each select, if the unrolled form is built.
     - not built, as for R21
   * - R23
     - A fifth converter on a sampling phase adds 50 to 80 % load to that phase (est.),
       several ps of quadrature error at ss, and shortens the 48 ps loop.
     - breaks phase_quadrature and dfe_loop_slack
     - The ZQ comparator is clocked from clk and gated off outside the zq step.
     - pending: part of the calibrated termination, not built yet
   * - R24
     - With eight FIFO entries and words reaching clk 2 to 4 ns after their write, the byte
       waits for the latest DQ at 4 to 8 entries (est.), a stall time-out that allows for
       normal skew lets the healthy FIFOs overflow first, and an overflow flag can set at an
       unlucky clk phase with no fault.
     - lost words, false errors in RUN
     - Sixteen entries, a stall as a write pointer that does not move over two clk samples,
       and the overflow bit synchronised to a sticky bit on clk.
     - pending (logic-crossings in signoff/pending)
