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
       model_agreement pending
   * - R2
     - A word clock divided from ck1g is not clocked before training opens the gate.
     - blocks training
     - A free-running 500 MHz clk runs the sequencer and registers; each DQ's bits cross
       from its own ck1g through a FIFO.
     - pending (logic bench)
   * - R3
     - A deskew code that changes while the clock runs passes through wrong codes and can
       swallow an edge.
     - breaks training
     - The code changes only while the gate is closed.
     - pending (logic bench assertion)
   * - R4
     - The divider counted edges from a strobe receiver still starting, so the word boundary
       moved after a fast wake.
     - breaks fast wake
     - The divider leaves reset on the second falling edge of the gated, deskewed clock;
       en comes a settle count before the gate.
     - phase_divider bench (reset_cycles at two release phases); lane bench opens the gate
       in a static preamble; strobe-path wake bench at ss_cold and ff_hot pending
   * - R5
     - Offset search with the DFE on settles at plus or minus h1.
     - breaks retraining
     - DFE codes are held at 0 through the offset step.
     - pending (logic bench)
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
     - blocks bench prints the cursors and crosstalk; timing_margin pending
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
     - row dfe_loop_slack (pending at ss_cold, where it is not measured); model part
       pending
   * - C2
     - A gate opened on a toggling strobe moves the divider's start by one strobe cycle, so
       the word boundary shifts against a retained SLIP.
     - wrong data after wake
     - Every gate opening, wake included, has a static strobe preamble; the lane bench opens
       the gate in it. The logic's gate-edge sweep is pending with the logic.
     - lane bench; logic sweep pending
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
     - pending (logic bench sweep of strobe latency and ck1g phase)
