Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete
cases through it by reading and arithmetic. A second reading of the plan against the
specification added cases C1 to C4. Each row gives the failing case, its severity, the fix
and the test or run that covers it. A row marked pending has no covering test yet.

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
