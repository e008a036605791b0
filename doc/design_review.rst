Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete
cases through it by reading and arithmetic. A second reading of the plan against the
specification added cases C1 to C4. The plan was reviewed again with the first lane's
figures (R10 to R14), and a third time with the lane trained at every corner (R15 to R24):
the figures of that lane moved the plan first (R15 to R19), and a reviewer who had no part
in it then read the changed plan (R20 to R24). The fourth round took the figures of the
symmetric converter and the faster phase detector (R25 to R33). They moved the plan first
(R25 to R29), to a loop-unrolled DFE with a fine trim on each branch, and a reviewer who
had no part in it then read the changed plan (R30 to R33). R34 was met later in the lane
bench's own runs. Each row gives the failing case,
its severity, the fix and the test or run that covers it. A row marked pending has no
covering test yet, one marked for the calibrated termination waits for that part of the
plan, and one marked for a later part waits for the deskew and model work that follows the
unrolled DFE. Figures of the unrolled DFE come from design runs outside CI, named in each
row, until the next sign-off run.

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
       The closed loop was later replaced by the loop-unrolled DFE (R25).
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
       e84b3c7, pending at the slow corners (closed loop; the row is now the select's slack,
       R25); the model's rule is covered by the model tests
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
     - A faster arbiter output stage and loads nearer the arbiter. These did not close the
       slow corners, and the closed loop is replaced by the loop-unrolled DFE (R25).
     - the closed loop's row dfe_loop_slack, read at the later of q and qb with the first
       slice's bits 7.03 mV from its own threshold, gave +1.9, -6.9, -11.6, +8.9 and
       +14.2 ps at tt, ss_hot, ss_cold, ff_cold and ff_hot in the CI run of commit d1f6dfd.
       The row is now the select's slack of the unrolled DFE (R25)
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
     - A trim for each branch, searched with the select forced to it. Built as a signed
       fine trim on time in each dfe_delay (R26, R31), searched by the sequencer's fine
       step for branch 0 and then branch 1 with the select forced to each, after the
       offset step has trimmed the converter with the select forced to branch 0.
     - logic bench cold training (the monitor fails any cycle of the offset and fine steps
       on which the select is not forced to the branch under search) and fine beyond range
       (one branch flagged while the others train); row dfe_midpoint_skew, measured through
       converter, both branches and the phase detector, 0.98 mV at tt in the design run of
       the blocks bench on the cells of commit 6617a5b (missed); the offset bench trims
       coarse then fine on both branches, 1.14 mV worst residual on four converters at
       ss_cold in a design run, no time-out
   * - R22
     - Four selects in a ring are combinational: when slice k-1 decides again, slice k's
       output is recomputed from its old arbiter outputs before the deserializer reads it.
     - errors after two disagreeing bits in a row
     - A latch after each select, transparent in its slice's own track phase. Built.
     - the loop deck fails when any q moves while its en is low, with slices whose branches
       disagree so that every change ripples through two selects: none moved at tt and
       ss_cold in design runs on the cells of commit 6617a5b; prbs_corners with the
       unrolled form, 0 errors in 272 bits at tt in a design run of the lane bench on the
       same cells, the other corners at the next sign-off run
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
   * - R25
     - At ss_cold a bit 7.03 mV from its threshold reaches q 80 to 87 ps after its phase
       (60 ps for an 80 mV bit), while a closed loop allows the 48 ps spacing plus the next
       slice's earliest edge, about 76 ps. After eight recorded attempts on the loop itself
       the slack is -11.6 ps at ss_cold and -6.9 ps at ss_hot.
     - breaks dfe_loop_slack, and the model's eye at the slow corners goes without the DFE
     - A loop-unrolled DFE: two dfe_delay branches a slice with prev tied, two arbiters, a
       2:1 select by the previous slice's final bit and a latch on the slice's own track
       phase. The row becomes the select's slack into that latch.
     - row dfe_loop_slack as the select's slack (bench/loop.py, three lane slices at 48 ps
       spacing, branch decisions 7.03 mV from their thresholds): 68.06 ps at ss_cold and
       102.45 ps at tt in design runs on the cells of commit 6617a5b, the other corners at
       the next sign-off run; prbs_corners, 0 errors in 272 bits at tt in a design run of
       the lane bench on the same cells
   * - R26
     - The 5-bit trim leaves up to about 2 mV (its half step, with steps of 3.5 to 4.5 mV
       measured), and one shared DFE code on a curve steeper on one side puts the midpoint
       of the two thresholds 0.4 to 4.8 mV off (1.40 mV at tt, 4.82 mV at ss_cold). The
       margin at tt needs each slice within about 0.5 mV (0.164 UI on the model with no
       offset, 0.155 UI at 0.5 mV, 0.139 UI at 1 mV).
     - breaks timing_margin at tt and the fast corners
     - Each branch carries a signed fine trim on time, with steps of at most 1 mV. The RTL
       searches it per branch with the select forced, and software writes each branch's DFE
       code and fine move from that branch's thresholds, so that both thresholds of every
       slice lie about zero within 0.5 mV.
     - row dfe_midpoint_skew as the worst slice's midpoint after placement (at most
       0.5 mV) at every corner, with rows fine_step, fine_range and fine_monotonic: in the
       design run of the blocks bench at tt on the cells of commit 6617a5b the midpoints
       are +0.88, +0.85, +0.98 and +0.02 mV (missed), because the model put branch 0's
       threshold at its DFE code 1.3 to 1.8 mV below the placed one (design notes,
       Loop-unrolled DFE), and the bench's second move from the placed thresholds has no
       recorded run yet; timing_margin, 0.138 UI in the same run (model)
   * - R27
     - At ff_cold the four slices' eyes at 1e-12 overlap only at deskew codes 10, 11, 47
       and 48, and the training kept code 46, where slice 1's instant lies outside its eye:
       margin 0 though 0.143 UI was available. The deskew search centres the DQ's window,
       not the window that all four slices pass.
     - breaks timing_margin at ff_cold
     - The deskew step centres the widest window that all four slices pass (taken over by
       the fix of R32).
     - for a later part: the deskew work that follows; timing_margin at ff_cold
   * - R28
     - Set bit by bit beside the lane over the same burst, the model's gaps differ by a
       bias per slice and per previous and current bit of -5.2 to +3.2 ps at ss_cold, -2.3
       to +2.8 ps at tt and -1.3 to +3.2 ps at ff_cold, with 0.1 to 1.9 ps of scatter.
       Neither the curve that the model moves by the trim nor its one DFE shift a code
       reproduces the lane. The worst-gap agreement hides it (8.0 % at tt) or shows it by
       chance (52.2 % at ff_cold, a different slice's worst bit).
     - the model's margin and the codes it trains are not those of the lane; breaks
       model_agreement at ff_cold
     - The model takes each branch's measured curve at its own codes, and the lane bench
       prints the model's bias against the lane per slice and previous bit beside the
       worst-gap agreement.
     - in part: the corner table (format maywake-blocks-2) holds each branch's own curve,
       trim thresholds and DFE and fine shifts, the placed block replaces a branch's
       threshold at its trained codes, and the lane bench compares each bit on the branch
       that the previous bit selected; row model_agreement at every corner at the next
       sign-off run; the bias row (at most 0.5 ps) for a later part, the model work that
       follows
   * - R29
     - With no offset the model reads 0.164 UI at tt (an ideal receiver about 0.18) and
       0.143 to 0.152 UI at ss_hot with a 50 ohm termination (ideal about 0.18): the
       receiver's own front end takes 0.02 UI at tt and 0.03 to 0.04 UI at the slow
       corners.
     - with the calibrated termination, the slow corners still miss the margin row even
       with no offset
     - A front-end ISI budget of at most 0.015 UI per corner against the ideal receiver.
     - for a later part: the model work that follows, which prints the no-offset eye
       against the ideal receiver's from the blocks bench; timing_margin at ss
   * - R30
     - The fine step was given 60 cycles and a time-out of 128, but the offset step as
       built takes 100 cycles for its 5-bit search, and the two branches are searched one
       after the other through the one force input: about 180 cycles (est.), so at cycle
       128 every branch 1 of the byte is flagged and left at zero on a healthy lane. The
       time-out path, recounted, was 3.94 us with the fine step at 128 and 4.2 us at 256.
     - breaks logic_bench on every cold training; training at risk on the time-out path
     - Fine step 200 cycles with a time-out of 256 (branch 0 stops at 128 into the step),
       deskew time-out 1400, every time-out together 1901 cycles (3.8 us), nominal about
       870 cycles (1.74 us) against the 2 us stretch.
     - logic bench cold training with both branches searched: fine step 164 cycles (82 and
       82) and training 837 cycles (1674 ns) at seed 7, fine step 164 to 176 over six seeds
       with the slowest branch 0 at 94 of its 128, and 1899 cycles (3.80 us) with every
       time-out (RTL on a provisional tt table); the fine beyond range case flags one branch
       40 mV off while the others train within 4 us; row logic_bench
   * - R31
     - A fine trim of +-6 mV is smaller than what it must hold: half the coarse step
       (2.25 mV, 4.05 mV worst residual in the offset bench), the two arbiters' mismatch
       (2.5 to 5 mV, est.), the asymmetry that a slice keeps beyond the DFE code shared by
       four phases (2.4 mV at ss_cold) and half a DFE step (1.67 mV): 9 to 11 mV at
       ss_cold.
     - timing_margin and the placement row at risk on many draws
     - A sign and four bits (+-15 steps of at most 1 mV), at least +-12 mV where the step
       is smallest. The sequencer adds software's move with saturation and flags a
       saturated branch, and the offset bench prints the largest fine value that a branch
       needs.
     - rows fine_step, fine_range and fine_monotonic: in a design deck of one slice
       (nominal devices, five corners) steps of 0.62 to 0.97 mV at the converter's gain
       and a reach of 10.0 to 13.2 mV, so fine_range is missed at every corner but ff_hot;
       0.956 mV, 9.13 mV and no reversal in the design run of the blocks bench at tt; logic
       bench case fine saturated; a largest fine value of 8 of 15 on four converters of
       the offset bench at ss_cold (design run)
   * - R32
     - Centring "the window that all four slices pass" returns the old code: over 128 bits
       a code passes exactly when all four slices do, so the common window is the DQ's
       window. Counting per slice is also misattributed by the self-synchronising checker,
       which flags a wrong bit at m at m, m+6 and m+7.
     - breaks timing_margin at ff_cold, and wherever the 128-bit centre parts from the
       slices' common eye
     - Steps of 2 and 128 bits as built. The sequencer holds after the window is found, and
       software writes the code inside it at which the narrowest slice's eye at 1e-12 on
       the model is widest.
     - for a later part: the deskew work that follows, with logic bench cases on the ff_cold
       table and on slice eyes skewed by 4 ps; timing_margin at ff_cold
   * - R33
     - Each branch's thresholds at its trained coarse and fine codes exist only in the
       middle of training, so blocks, lane and lane18 must pause the RTL to run branch
       decks, 350 to 500 CPU s a corner (est.), which with the larger lane deck and logic
       takes CI to 96 to 102 minutes (est.) against the 100-minute limit.
     - CI past its limit
     - Two pauses with their decks, and at the pause after the fine step all four slices
       and both branches on the same held levels in one transient, at the two DFE codes
       about +-h1 and five fine codes about the move; the layout fault aimed at a short
       flow bench that stops before routing.
     - the blocks bench runs its fine decks (2 ps) and placement decks (1 ps) after the
       training, not in a pause, 583 and 671 CPU s at tt in design runs against the 150 to
       250 CPU s planned, and 2064 to 2078 CPU s for the whole bench; the short flow bench
       flow_early catches the layout fault in about 310 CPU s against about 6300 for the
       routed flow (design run on the RTL of commit 7d4718c); CI time at the next sign-off
       run
   * - R34
     - Lane bench began comparing 2.5 ns late; bit 0 wrong at ss_hot with eight strobe
       cycles, at ss_cold and ss_hot with nine through 150 ohm.
     - breaks prbs_corners
     - Nine cycles, 50 ohm source only; errors from bit 0.
     - prbs_corners, prbs_bits
