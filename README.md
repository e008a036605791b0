# Maywake

Maywake is the read-path receiver IP of an LPDDR-style DRAM interface on ASAP7 LVT
FinFETs. One lane receives a single-ended DQ at 16 Gb/s beside a forwarded 8 GHz strobe on
a V_TT-terminated line with relaxed impedance matching, and delivers 16 bits on its own
1 GHz clock. The receiver is quarter-rate and works in the time domain: a track-and-hold
ahead of each voltage-to-time converter (VTC) holds the bit, and the VTC turns it into the
gap between two edges. The 1-tap DFE is loop-unrolled. Each VTC drives two DFE delay
branches, branch 0 with its threshold lowered for a previous 0 and branch 1 with it raised
for a previous 1, each with its own DFE code shared by the four slices and its own signed
fine trim, and each decided by its own arbiter. The previous slice's final bit selects one
of the two decisions, and a latch that is transparent in the slice's own track phase holds
it as the slice's NRZ bit. The technique is that of "A time-domain receiver for
V_TT-terminated signalling with relaxed impedance matching" (Sections II.1 and II.3), and
the unrolled DFE with its fine trims departs from it and from the specification's closed
1-tap DFE (datasheet, Departures from the specification and the plan). Synthesisable
SystemVerilog trains a byte of eight such DQs (offset trim, the fine trim of every branch,
the two DFE codes with software's fine moves, deskew and word alignment) and brings each
DQ's words into a free-running 500 MHz clock, and a Python link model built from the
blocks' own measurements stands in for the analog front end while the logic trains and
gives the statistical eye.

```
 dq pad ── 50 ohm to vtt ──┐   slice k = 0..3 (bits 4n+k): track on ph[k], evaluate on phb[k]
                           └► track_hold ─► vtc (trim k) ─┬► dfe_delay, branch 0 (dfe0, fine k_0) ─► arbiter 0 ─┐
                                                          └► dfe_delay, branch 1 (dfe1, fine k_1) ─► arbiter 1 ─┤
    q of slice k-1 (slice 0: q3), force1..0 ─► select: branch 0 after a 0, branch 1 after a 1 ◄─────────────────┘
                                               └► latch (open while ph[k] is high) ─► q[k] ─┬► deserializer ─► data[4j+k]
                                                                                            └► select of slice k+1
 dqs pads ─► strobe_receiver (en, gate) ─► deskew_delay (6 bit) ─► phase_divider ─► ph0..3, phb0..3, ck1g
 data[15:0], ck1g (x8 DQs) ─► maywake_logic: FIFO per DQ ─► 32-bit words on clk; sequencer ─► en, gate, trim, fine, dfe, force, deskew
```

doc/datasheet.rst is the reference manual of the IP, with its ports, clocking, blocks,
training, link model, results at every corner and the rows still open. The design
review of the plan, with each case and the run that covers it, is in
doc/design_review.rst, and the failures met while closing the lane are in
doc/design_notes.rst.

## Results

### Loop-unrolled lane

Figures from the run of `.ci/run` on commit dca8ee6 (2026-12-23) in a fresh clone with an
empty HOME, whose signoff verdict was SIGNOFF OPEN: every failed row is on signoff/pending,
and the four planted faults were caught. Lane and block figures are transistors (schematic,
estimated wire loads, the lane's draw); margin and agreement figures use the link model built
from the same run's block measurements, with each branch's thresholds measured at its
trained codes. The strobe toggles nine cycles before the first bit, and errors and bits
count from the burst's first bit (Bench stimulus). A burst of 277 to 284 bits proves no low
error rate, and the model's rate is an estimate with 1 mV rms noise and 1.5 ps rms jitter.

| Figure | Source | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|---|
| PRBS7 errors from the first bit (lane.errors) | transistors | 0 | 0 | 0 | 0 | 0 | 0 |
| bits compared from the first bit (lane.bits) | transistors | 278 | 284 | 281 | 277 | 277 | at least 256 |
| energy per bit, pJ (lane.energy_pj_per_bit) | transistors | 0.107 | 0.093 | 0.088 | 0.134 | 0.134 | at most 0.6 at tt |
| worst gap at the phase detector, ps (lane.worst_gap_ps) | transistors | 5.44 | 6.88 | 4.45 | 3.85 | 4.41 |  |
| worst gap of the model, ps (lane.model_worst_gap_ps) | model | 5.58 | 7.60 | 5.32 | 4.80 | 4.61 |  |
| model agreement, % (lane.margin_error_pct) | model and transistors | 2.5 | 10.4 | 19.5 | 24.7 | 4.7 | at most 20 |
| select's slack at 48 ps spacing, ps (blocks.dfe_loop_slack_ps) | transistors | 102.5 | 47.3 | 68.1 | 125.2 | 118.1 | at least 0 |
| DFE codes of branch 0 and branch 1 | RTL and software | 5, 6 | 6, 6 | 4, 7 | 5, 6 | 4, 4 |  |
| trims 0 to 3 | RTL | 18 18 18 14 | 18 20 20 14 | 19 19 20 15 | 16 17 18 13 | 16 17 17 12 |  |
| deskew code | RTL | 29 | 27 | 26 | 46 | 23 |  |
| full training from cold, ns (blocks.training_ns) | RTL | 1674 | 1674 | 1706 | 1706 | 1674 | at most 4000 |
| fast wake, ns (blocks.wake_ns) | RTL | 52 | 52 | 52 | 52 | 52 | at most 100 |
| timing margin at an estimated 1e-12, UI (blocks.margin_ui) | model | 0.161 | 0 | 0 | 0.213 | 0.212 | at least 0.15 |
| DFE midpoint, worst slice, mV (blocks.dfe_skew_mv) | transistors | 0.280 | 0.543 | 0.550 | 0.371 | 0.385 | at most 0.5 |
| largest fine step, mV (blocks.fine_max_step_mv) | transistors | 0.954 | 1.193 | 1.584 | 2.355 | 1.271 | at most 1 |
| least fine reach, mV (blocks.fine_min_range_mv) | transistors | 9.13 | 8.85 | 7.29 | 8.33 | 11.92 | at least 12 |
| fine reversals (blocks.fine_reversals) | transistors | 0 | 0 | 0 | 0 | 0 | 0 |
| latest converter edge, ps (blocks.vtc_latest_edge_ps) | transistors | 71.9 | 90.9 | 89.2 | 59.2 | 60.9 | at most 100 |
| least converter gain, ps/mV (blocks.vtc_gain_ps_per_mv) | transistors | 0.355 | 0.386 | 0.390 | 0.301 | 0.280 | at least 0.4 |
| DFE range and least step, ps (blocks.dfe_range_ps, dfe_min_step_ps) | transistors | 8.05, 0.85 | 7.51, 0.68 | 8.71, 0.65 | 6.83, 0.81 | 6.78, 0.81 | at least 6, 0 |
| quadrature error, ps (blocks.quad_err_ps) | transistors | 2.10 | 0.81 | 1.42 | 4.06 | 3.33 | at most 2 |
| worst residual offset of 64 converters, mV (offset.residual_mv) | transistors |  | 11.61 | 7.23 |  |  | at most 12 |
| lane bench CPU s (lane deck CPU s a bit) |  | 1883 (2.21) | 1847 (2.14) | 2109 (2.12) | 1976 (2.28) | 1860 (2.22) |  |
| blocks bench CPU s |  | 1683 | 1696 | 1960 | 1830 | 1722 |  |

The logic bench passed every case with the calibration time-out flagged, the reset test
left no output unknown, and the routed flow met setup (+0.0746 ns) and hold (+0.0237 ns)
with no violation in 8319 CPU s. The offset bench took 3226 and 3378 CPU s, on one worker a
corner in that run, and `make check` took 6209 s on 8 cores, past the 100 minutes that CI
must keep to (design notes, CI time). The offset bench now takes four workers, and the CI
run of commit d59e83d, with the same figures, took 4687 s for `make check`, and that of
commit 8e85449 6184 s, past the 100 minutes, with every bench taking 17 to 36 % more CPU
seconds than in the run of commit dca8ee6.

The lane at 18 Gb/s (lane18, tt, the CI run of commit 0e9518b) gave 0 errors in 272 bits
compared from 2.5 ns after the first bit, at 0.108 pJ/bit in 2177 CPU s; its model margin is
0 UI. It has since left CI for cost and runs as `make lane18`. The rows still open are on
signoff/pending with their figures.

### Closed-loop lane (former design)

Figures from the sign-off run of `.ci/run` on commit d1f6dfd (2026-12-22) in a fresh clone
with an empty HOME. Rows marked transistors come from the transistor schematics with the
estimated wire loads and the lane's fixed mismatch draw; rows marked model come from the
link model built from that run's block measurements at the same corner; training figures
come from the RTL in Icarus around that model; rows marked layout come from the routed
logic of the flow bench. A burst of 256 to 272 bits proves no low error rate, and a model
rate is an estimate with 1 mV rms noise and 1.5 ps rms jitter. The bits compared start
2.5 ns after the first bit of the burst. Each row names the figure as
its bench prints it. A blank cell is a corner at which the row is not held, and the logic
and flow benches, which have no corner, stand in the tt column.

| Figure | Source | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|---|
| **Lane at 16 Gb/s** | | | | | | | |
| PRBS7 errors (lane.errors) | transistors | 0 | 0 | 0 | 0 | 0 | 0 |
| bits compared (lane.bits) | transistors | 272 | 272 | 272 | 272 | 272 | at least 256 |
| energy per bit, pJ (lane.energy_pj_per_bit) | transistors | 0.096 | 0.079 | 0.078 | 0.120 | 0.119 | at most 0.6 at tt |
| worst gap at the phase detector, ps (lane.worst_gap_ps) | transistors | 5.51 | 6.06 | 4.82 | 2.73 | 5.21 |  |
| worst gap of the model, ps (lane.model_worst_gap_ps) | model | 5.06 | 5.25 | 4.20 | 4.16 | 4.85 |  |
| model agreement, % (lane.margin_error_pct) | model and transistors | 8.0 | 13.3 | 12.9 | 52.2 | 7.0 | at most 20 |
| **Lane at 18 Gb/s** | | | | | | | |
| PRBS7 errors (lane18.errors) | transistors |  |  |  |  |  | 0 (stretch) |
| bits compared (lane18.bits) | transistors |  |  |  |  |  |  |
| energy per bit, pJ (lane18.energy_pj_per_bit) | transistors |  |  |  |  |  |  |
| worst gap at the phase detector, ps (lane18.worst_gap_ps) | transistors |  |  |  |  |  |  |
| worst gap of the model, ps (lane18.model_worst_gap_ps) | model |  |  |  |  |  |  |
| model agreement, % (lane18.margin_error_pct) | model and transistors |  |  |  |  |  |  |
| timing margin at an estimated 1e-12, UI (lane18.margin_ui) | model |  |  |  |  |  |  |
| loop slack at 41.0 ps spacing, ps (lane18.dfe_loop_slack_ps) | transistors |  |  |  |  |  |  |
| DFE midpoint skew, mV (lane18.dfe_skew_mv) | transistors |  |  |  |  |  |  |
| full training from cold, ns (lane18.training_ns) | RTL |  |  |  |  |  |  |
| fast wake, ns (lane18.wake_ns) | RTL |  |  |  |  |  |  |
| **Model at DQ 0's trained codes** | | | | | | | |
| timing margin at an estimated 1e-12, UI (blocks.margin_ui) | model | 0.085 | 0.000 | 0.000 | 0.000 | 0.136 | at least 0.15 |
| residual offset of converters 0 to 3, mV (blocks.offset_mv_0 to 3) | model | 0.8, 0.7, -0.1, 1.3 | 1.2, 0.2, -0.2, -0.3 | 0.1, -1.9, 1.7, 2.1 | -0.6, -1.4, 1.2, -1.9 | 1.8, -0.9, -1.3, -0.7 |  |
| h0 and h1 at the sampling instant, mV (blocks.h0_mv, blocks.h1_mv) | model of the schematic's pulse | 42.8, 13.9 | 45.5, 14.4 | 45.9, 15.5 | 38.2, 12.5 | 38.3, 12.3 |  |
| **Training** | | | | | | | |
| trims 0 to 3 (blocks.trim_0 to 3) | RTL | 18 17 18 14 | 19 18 19 15 | 20 19 19 15 | 17 17 17 14 | 16 16 17 13 |  |
| DFE code (blocks.dfe_code) | RTL and model | 6 | 6 | 6 | 6 | 4 |  |
| deskew code (blocks.deskew_code) | RTL | 32 | 1 | 29 | 46 | 24 |  |
| full training from cold, ns (blocks.training_ns) | RTL | 1284 | 1268 | 1254 | 1284 | 1284 | at most 4000 (stretch 2000) |
| fast wake, ns (blocks.wake_ns) | RTL | 52 | 52 | 52 | 52 | 52 | at most 100 |
| **Track-and-hold** | | | | | | | |
| track bandwidth, GHz (track_hold.bandwidth_ghz) | transistors | 41.5 | 24.7 | 27.7 | 75.1 | 69.9 | at least 16 |
| main cursor h0 at the pulse centre, mV (cursor.h0_mv) | transistors | 43.07 | 46.47 | 46.43 | 38.45 | 38.43 | at least 38 |
| **Converter** | | | | | | | |
| latest edge, ps (blocks.vtc_latest_edge_ps) | transistors | 65.5 | 81.8 | 79.3 | 53.9 | 55.1 | at most 100 |
| undecided levels (blocks.vtc_undecided_levels) | transistors | 0 | 0 | 0 | 0 | 0 | 0 |
| least gain, ps/mV (blocks.vtc_gain_ps_per_mv) | transistors | 0.370 | 0.399 | 0.409 | 0.314 | 0.283 | at least 0.4 |
| largest trim step within +-30 mV, mV (blocks.vtc_trim_max_step_mv) | transistors | 4.19 | 3.96 | 4.49 | 4.39 | 4.04 | at most 4 |
| trim reversals (blocks.vtc_trim_reversals) | transistors | 0 | 0 | 0 | 0 | 0 | 0 |
| trim reach, mV (blocks.vtc_trim_range_mv) | transistors | 46.7 | 41.7 | 38.1 | 49.0 | 46.0 | at least 50 |
| DFE midpoint skew, worst converter, mV (blocks.dfe_skew_mv) | transistors | 1.40 | 0.93 | 4.82 | 2.76 | 0.44 | at most 0.5 |
| DFE midpoint skew of converters 0 to 3, mV (blocks.dfe_skew_mv_0 to 3) | transistors | -0.07, 0.29, -1.40, 0.22 | 0.93, 0.40, -0.42, 0.49 | -2.84, -0.73, -4.82, -1.22 | -0.55, -0.41, -2.76, -0.96 | 0.35, 0.08, -0.11, 0.44 |  |
| **DFE delay** | | | | | | | |
| range through the slice, ps (blocks.dfe_range_ps) | transistors | 8.07 | 9.40 | 9.54 | 6.86 | 7.06 | at least 6 |
| smallest step, ps (blocks.dfe_min_step_ps) | transistors | 0.71 | 0.63 | 0.58 | 0.76 | 0.78 | at least 0 |
| loop slack at 48 ps spacing, ps (blocks.dfe_loop_slack_ps) | transistors | 1.90 | -6.90 | -11.58 | 8.88 | 14.16 | at least 0 |
| select's slack at the switch gates, ps (blocks.dfe_loop_select_slack_ps) | transistors | -2.29 | -13.07 | -17.07 | 6.06 | 11.97 |  |
| **Deskew delay** | | | | | | | |
| range, ps (blocks.deskew_range_ps) | transistors | 111.9 | 123.8 | 110.0 | 107.9 | 117.8 | at least 62.5, and 100 for a whole window |
| largest step, ps (blocks.deskew_max_step_ps) | transistors | 1.97 | 2.16 | 2.03 | 1.91 | 2.42 | at most 4 |
| smallest step, ps (blocks.deskew_min_step_ps) | transistors | 0.70 | 0.61 | 0.44 | 0.83 | 0.88 | at least 0 |
| failing codes (blocks.deskew_failing_codes) | transistors | 0 | 0 | 0 | 0 | 0 | 0 |
| output duty-cycle error, ps (blocks.deskew_duty_err_ps) | transistors | 2.53 | 4.64 | 2.82 | 1.72 | 2.27 | at most 2 |
| **Phases and strobe wake** | | | | | | | |
| duty-cycle error, ps (blocks.duty_err_ps) | transistors | 1.10 | 1.20 | 1.25 | 1.02 | 1.25 | at most 2 |
| quadrature error, ps (blocks.quad_err_ps) | transistors | 2.06 | 0.76 | 1.44 | 4.05 | 3.32 | at most 2 |
| runt pulses (blocks.phase_runts) | transistors | 0 | 0 | 0 | 0 | 0 | 0 |
| word boundary changes over four wakes (strobe_wake.boundary_changes) | transistors |  |  | 0 |  | 0 | 0 |
| settle count less the longest start-up, ns (strobe_wake.settle_margin_ns) | transistors |  |  | 31.9 |  | 31.9 | at least 0 |
| **Offset over mismatch** | | | | | | | |
| converters trimmed (offset.converters) | transistors |  | 64 | 64 |  |  | at least 64 |
| worst residual offset, mV (offset.residual_mv) | transistors |  | 3.68 | 4.05 |  |  | at most 12 |
| **Logic** | | | | | | | |
| failed cases of the logic bench (logic.failures) | RTL | 0 |  |  |  |  | 0 |
| calibration time-out flagged (logic.timeout_flagged) | RTL | 1 |  |  |  |  | at least 1 |
| outputs unknown after reset (logic.unknown_outputs) | RTL | 0 |  |  |  |  | 0 |
| **Logic layout (routed)** | | | | | | | |
| worst setup slack of slow and fast, ns (flow.setup_slack_ns) | layout | 0.0948 |  |  |  |  | at least 0 |
| worst hold slack of slow and fast, ns (flow.hold_slack_ns) | layout | 0.0228 |  |  |  |  | at least 0 |
| routing violations (flow.violations) | layout | 0 |  |  |  |  | 0 |
| **CPU seconds** | | | | | | | |
| blocks bench |  | 767 | 750 | 867 | 775 | 749 |  |
| lane bench |  | 1269 | 1195 | 1373 | 1309 | 1269 |  |
| offset bench |  |  | 1285 | 1336 |  |  |  |
| logic bench |  | 36 |  |  |  |  |  |
| lane18 bench |  | 750 |  |  |  |  |  |
| flow bench |  | 6929 |  |  |  |  |  |
| strobe_wake bench |  |  |  | 168 |  | 183 |  |

signoff's verdict was SIGNOFF OPEN, open only on rows listed in signoff/pending, and the
four planted faults were caught. Its spec checks took 3167 s and its faults 1364 s, and
`make check` took 4572 s (76 minutes) on 8 cores, against the aim of 30 minutes and the
limit of 100; a block-level design study shared one core with it for most of the run. The
lane deck took 1.49 to 1.73 CPU s a bit at the 2 ps step at every corner. The flow bench
(6929 CPU s) and the layout fault's rerun of it (6295 CPU s) are the longest benches. The
18 Gb/s lane bench of this run stopped in the skew deck of slice 0, whose step fell too
small at 2 ps; its row is a stretch row, and the commit after this run repeats such a
slice deck at 1 ps.

In that run, on the closed-loop design, the lane carries the burst without error at every
corner with the codes that the RTL found on each corner's model. The converter acts on
both outputs with its N and P amplifiers, samples VREF onto about 20 fF whose kickback
matches the held node's, and trims it with 0.12 fF units whose zero is code 16; the blocks
bench measures every trim code's threshold directly. What is still missed is listed in
signoff/pending, each row with its recorded attempts in the design notes (Rows still
open): the DFE midpoint's skew (dfe_midpoint_skew, 0.44 to 4.82 mV), the loop slack at ss_hot and ss_cold (-6.9 and
-11.6 ps for the first slice's bits 7.03 mV from its threshold), the model's timing
margin (0.085 UI at tt and 0.136 at ff_hot), model agreement at ff_cold (52.2 %), the converter's gain, its trim step and reach,
the deskew output's duty-cycle error and the phases' quadrature error. At ss_hot and
ss_cold the termination is 60 ohm on a line driven from 150 ohm, and even an ideal tap
with no offset leaves the model's eye closed there; the calibrated termination of the
plan's next step is what those corners wait for.

The two short benches on the track-and-hold (track bandwidth and main cursor above) take 2
to 3 CPU s a corner, and the two circuit faults aim at them. The fault figures below come
from the faults of the same CI run (transistors, schematic, the lane's draw).

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| track bandwidth with the PMOS switch left at 2 fins (GHz) | 16.6 | 7.7 | 5.6 | 41.6 | 43.2 | fault caught |
| main cursor h0 with the hold capacitor entered as 30 fF (mV) | 37.1 | 34.0 | 33.7 | 36.4 | 36.0 | fault caught |

At tt the lane draws 1.53 mW from vdd over the compared burst (0.096 pJ/bit at 16 Gb/s,
termination and V_TT left out). A separate 20-bit analysis run at tt on the first cells
(trims 10, 12, 18 and 12, DFE code 4, deskew code 19, from a copy of the lane deck that
reads each device's channel current, not kept in the repository) put about 0.07 mW of the
static draw in the strobe receiver's first stages, biased between the rails on a static
strobe, and 0.10 to 0.13 mW in the deserializers' third TSPC stages while phb is held
high. Over the first nanosecond of data the same run gave 0.18 mW in the strobe receiver,
0.31 in the deskew line, 0.16 in the divider and phase buffers, 0.51 in the four
converters and 0.19 in the DFE, phase detectors and deserializers together, each 2.5 to 10
times under its line in the plan's energy budget. The converters of the present cells
draw about 85 uW each at tt against 49 uW in that run. tests/test_energy.py checks the
measurement with the same ngspice lines on an inverter chain switching 200 fF at 500 MHz,
which gives C V^2 f within 5 %.

Plots (doc/): channel_loss.png (channel model); pulse_response.png, vtc_transfer.png and
training_trace.png (DQ 0's codes and the sequencer's step against clk cycles, RTL on the
model) from the tt lane bench of the same CI run; eye_tt.png, eye_ss_hot.png,
eye_ss_cold.png, eye_ff_cold.png and eye_ff_hot.png (statistical eye and bathtubs at DQ
0's trained codes, model) from each corner's lane bench of that run; layout.png (the
routed logic, layout, drawn by KLayout from the GDS of a design run of `make flow` on the
flow/ and rtl/ of commit ff2e409; the offset search's wider counters came after it).

## Commands

`make lane` installs the pinned Python packages (requirements.txt), builds the cell
netlists and runs the whole lane at the typical corner (CORNER=ss_hot and so on for another
locked corner) on all the machine's cores. It characterises the blocks, builds the link
model, trains the byte with the RTL on that model, carries the PRBS7 burst through the
channel with the codes that the RTL found for DQ 0, and prints the errors, the bits
compared, the energy per bit, the model's margin and the CPU seconds.

`make lane18` runs the same lane at 18 Gb/s at the typical corner, which is signoff's
bench lane18 (`python3 bench/run.py lane --rate 18`). Every step takes the rate: the blocks
are characterised with the strobe at 9 GHz, the phases at 4.5 GHz and ck1g at 1.125 GHz,
the model is built from that table, and the RTL trains on it with clk at 563.1 MHz
(1776 ps), since 32-bit words at 500 MHz carry only 16 Gb/s. The burst is 305 bits, so
that as many words follow the 2.5 ns from which the gaps are read as at 16 Gb/s. Its row, prbs_18g, is a
stretch row and gates nothing. Without --rate every bench runs at 16 Gb/s.

`make check` runs the tests (`make test`, which also synthesises the RTL with Yosys) and
then `signoff run` on each configuration in signoff/. `make logic` runs the logic bench
alone, and `make plots RUN=FOLDER` draws the datasheet's plots from one lane run.
`make wire-loads` runs, outside CI, the blocks, lane and short benches at tt, ss_hot and
ss_cold with the wire loads doubled and writes how each margin moves to doc/wire_loads.rst
(NOMINAL=FOLDER/report.json takes the nominal figures from an earlier signoff run). On the
cells of commit e84b3c7 the lane stays error-free at tt and ss_hot, and at ss_cold the
converter's curve folds at -80 mV so the run gives no lane result (datasheet, Doubled wire
loads). It has not been run on the present cells. While designing, `python3
bench/devblock.py PART --corner C` runs one part of the block characterisation (slice0 to
slice3, deskew, strobe, pulse) exactly as the blocks bench does, and branch0 to branch3
run a slice's fine and placement decks at the codes given by `--trim`, `--dfe` and
`--fine`. `--at vdd=0.665` runs a part at a crossing, and `--rate 18` at 18 Gb/s.

`make flow` takes rtl/ through the stock OpenROAD flow on asap7 (flow/config.mk and
flow/constraint.sdc) into build/flow. It then times the routed logic at the slow and the
fast Liberty corner, each with only its own Liberty loaded, and prints the worst setup and
hold slack, the routing violations and the CPU seconds; it is signoff's bench flow. The
flow takes about 5600 CPU s (21 minutes on 6 threads), most of it in detailed routing,
with up to 13.4 GB in use. signoff's bench flow_early (`python3 flow/run.py --stop cts`,
with no make target) runs the same flow only up to clock-tree synthesis and times the
clock-domain crossings' maximum-delay paths on the placement's estimated parasitics. The
layout fault (a Gray pointer bound entered in ns) reruns that short bench on a patched
copy, in about 310 CPU s against about 6300 for the routed flow (design run on the RTL of
commit 7d4718c). `make layout-picture` draws doc/layout.png with KLayout from a run's GDS
(GDS=FILE). The flow's own `make lvs` fails as installed, so no LVS of the logic is run.

`signoff` is a tool this project needs: it judges the benches against the locked limits of
the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, the one
list of unmet figures and of parts not built yet. Under signoff eight bench corners run at
once, so each bench keeps to one ngspice process at a time, except the offset bench, which
signoff starts only as the first lane benches end and which takes four.

## How the codes are chosen

The blocks bench writes the corner's measurements as a table (blocks.json in its run
folder, format maywake-blocks-2, with each DFE branch's own curve and shifts), from which
the link model (model/maywake) is built. The training logic (rtl/) then trains eight DQs
in cocotb on Icarus around that model (tb/train.py), DQ 0 carrying the lane's own draw.
It trims each converter with the select forced to branch 0 and each branch's fine value
with the select forced to that branch, and at the dfe step software writes each branch's
DFE code and each slice's fine moves, which the model computes from the trained codes.
After the training the blocks bench finds every fine value's threshold and each branch's
threshold at its final codes on transistors, and the model's margin is read on those
placed thresholds. The lane bench runs the transistor lane with DQ 0's trims, fine values,
DFE codes and deskew code. The loop deck, which runs before the training, takes the codes
that the model gives on the table.

## Bench stimulus

The dq and strobe drivers are released (the line at V_TT) until the burst, as on an idle
terminated bus. The dq driver has a 150 ohm source and each strobe leg a 50 ohm one. The
released strobe legs rest 10 mV each side of V_TT, so that the receiver's output is
defined. The strobe is then driven static (p low) for 0.5 ns, in which the gate opens, and
toggles before the first bit: eight cycles in the block decks and nine in the lane deck,
which counts errors and bits from the burst's first bit. With eight the first bit of a
burst is decided wrong at ss_hot. The lane bench reads the gaps and the burst's energy from
2.5 ns after the first bit. vdd ramps from zero over 100 ps at the start of every deck.

## Mismatch

ASAP7 has no mismatch models. Every transistor of the lane gets a delvtrand of 15 mV sigma,
drawn from the named seed maywake-lane-draw-1 by its instance path (bench/mismatch.py), so
that the block decks and the lane deck carry the same draw.

## Packages

requirements.txt pins the Python packages (numpy, scipy, scikit-rf, matplotlib, pytest and
cocotb), which both `make` and CI install from PyPI. ngspice 45, xschem, Icarus Verilog,
Yosys, the ASAP7 kit under $PDK_ROOT and signoff come with the machine.
