# Maywake

Maywake is the read-path receiver IP of an LPDDR-style DRAM interface on ASAP7 LVT
FinFETs. One lane receives a single-ended DQ at 16 Gb/s beside a forwarded 8 GHz strobe on
a V_TT-terminated line with relaxed impedance matching, and delivers 16 bits on its own
1 GHz clock. The receiver is quarter-rate and works in the time domain: a track-and-hold
ahead of each voltage-to-time converter (VTC) holds the bit, the VTC turns it into the gap
between two edges, a 1-tap DFE acts on that gap, and a phase detector with an SR latch
restores NRZ. The technique is that of "A time-domain receiver for V_TT-terminated
signalling with relaxed impedance matching" (Sections II.1 and II.3). Synthesisable
SystemVerilog trains a byte of eight such DQs (offset trim, DFE code, deskew and word
alignment) and brings each DQ's words into a free-running 500 MHz clock, and a Python link
model built from the blocks' own measurements stands in for the analog front end while the
logic trains and gives the statistical eye.

```
 dq pad ── 50 ohm to vtt ──┬────────────── slice k = 0..3 (bits 4n+k) ───────────────────────────┐
                           └ track_hold ─► vtc (trim k) ─► dfe_delay ─► phase_detector ─┬► deserializer ─► data[4j+k]
                              ph[k]/phb[k]   phb[k]       ▲ prev = q of slice k-1       │    phb[k], ck1g
                                                          └─────────────────────────────┘ (to slice k+1)
 dqs pads ─► strobe_receiver (en, gate) ─► deskew_delay (6 bit) ─► phase_divider ─► ph0..3, phb0..3, ck1g
 data[15:0], ck1g (x8 DQs) ─► maywake_logic: FIFO per DQ ─► 32-bit words on clk; sequencer ─► en, gate, trim, dfe, deskew
```

The cells, their ports and the clocking are described in doc/datasheet.rst. The design
review of the plan, with each case and the run that covers it, is in
doc/design_review.rst, and the failures met while closing the lane are in
doc/design_notes.rst.

## Results

Figures from the sign-off run of `.ci/run` on commit 90f4274 (2026-12-21) in a fresh clone.
Rows marked transistors come from the transistor schematics with the estimated wire loads
and the lane's fixed mismatch draw; rows marked model come from the link model built from
that run's block measurements at the same corner; training figures come from the RTL in
Icarus around that model. A burst of 272 bits proves no low error rate, and a model rate
is an estimate with 1 mV rms noise and 1.5 ps rms jitter. A second run on commit f99f301,
which moved one rule into the model, gave the same codes, errors and model figures.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s, bits compared (transistors) | 0 in 272 | 5 in 272 | not run (no decision) | 5 in 272 | 0 in 272 | 0, at least 256 bits |
| Energy per bit, data and strobe path (transistors, pJ) | 0.075 | 0.068 | not run | 0.091 | 0.096 | 0.6 at tt |
| Worst gap at the phase detector over the burst, transistors and model (ps) | 2.01, 2.14 | -2.37 (93 edges missing), 3.88 | not run | -0.58, 1.20 | 2.74, 3.59 | |
| Model agreement (%) | 6.5 | not measured | not run | not measured | 31.0 | at most 20 |
| Timing margin at an estimated 1e-12 (model, UI) | 0 | 0 | not measured | 0 | 0 | at least 0.15 |
| Residual offset of DQ 0's converters at the trained trims (model, mV) | 6.7, -1.1, 0.4, -1.0 | 1.3, -0.1, -0.2, -1.4 | not measured | 8.3, -1.1, 0.4, 0.2 | 2.6, 2.1, -1.1, 1.5 | 12 at ss (offset bench pending) |
| Full training from cold, fast wake (RTL on the model, ns) | 1268, 52 | 1256, 52 | not run | 1216, 50 | 1268, 52 | 4000 (2000 stretch), 100 |
| Codes of DQ 0: trims, DFE, deskew | 9 12 17 12, 3, 17 | 14 14 14 15, 6, 25 | | 3 7 24 10, 3, 22 | 9 9 17 12, 3, 7 | |
| DFE range through the slice, smallest step (transistors, ps) | 9.35, 0.49 | 3.42, -1.69 | not measured | 8.78, 0.58 | 8.44, 0.64 | at least 6, at least 0 |
| Deskew range, largest and smallest step (transistors, ps) | 137.4, 3.66, 1.22 | 177.1, 17.53, -14.20 | 143.0, 3.13, -1.52 | 105.1, 3.65, 1.08 | 130.9, 4.32, 1.38 | at least 62.5 (100 whole window), at most 4, at least 0 |
| DFE loop slack at the shortest phase spacing (transistors, ps) | 10.1 | 28.0 | not measured | 12.3 | 7.5 | at least 0 |
| h0 and h1 at DQ 0's trained sampling instant (model of the schematic's pulse, mV) | 42.7, 14.8 | 46.4, 15.9 | | 38.0, 13.1 | 38.4, 12.3 | |
| Latest converter edge after the evaluation edge, least gain (transistors) | 120.7 ps, 0.26 ps/mV | 124.3, 0.28 | no decision | 93.9, 0.31 | 105.3, 0.22 | 100 ps, 0.4 ps/mV (plan) |
| Phase duty-cycle and quadrature errors (transistors, ps) | 3.8, 4.0 | 7.5, 8.4 | 4.6, 7.8 | 1.8, 4.6 | 3.0, 3.0 | 2 (plan) |
| CPU seconds of the blocks and lane benches | 1057, 2148 | 1004, 2080 | 961, 992 | 1116, 3220 | 1148, 2249 | |

The logic bench (no corner) passed all ten cases, flagged the converter that cannot be
trimmed, found no unknown output after reset, and took 75 CPU s, and its fault (the DFE
code kept through a retraining's offset step) was caught. The lane deck took 3.5 to 3.9
CPU s a bit (7.0 at ff_cold, where the 2 ps step stopped on a time step too small and the
run was repeated at 1 ps), and the block characterisation 960 to 1150 CPU s a corner with
the loop deck and the training, against aims of 1 CPU s a bit and 300 CPU s a corner, both
still open. The whole `make check` took 3392 s on 8 cores against the aim of 30 minutes,
of which the tests took about 1 minute, and the longest bench was the lane at ff_cold.
signoff's verdict was SIGNOFF OPEN. The rows prbs_typical, energy, deskew_range,
deskew_whole_window, logic_bench, logic_timeout_case and logic_reset are met, as is the
fault check. training and fast_wake are met at the four corners where the converters
decide and not measured at ss_cold, and every row that failed is on signoff/pending with
its reason.

The timing margin is closed at every corner at 1e-12 in the model. The residual ISI and
crosstalk leave an inner eye of a few millivolts, the four converters' gains differ by up
to four to one, so one shared DFE code leaves several millivolts of h1 on some of them,
and trim steps of up to 11.6 mV leave up to 8 mV of offset. Decisions at V_TT cannot tell
which of two codes that straddle zero is nearer, and the logic keeps the lower one. At
ff_cold converter 0 is trained to code 3 (8.3 mV) where code 4 gives -2.4 mV, and the lane
makes 5 errors in 272 bits with a worst gap of -0.58 ps, where the bench's own choice of
the codes nearest zero had carried the burst without error in the previous run. At ss_hot
the slow converter edges and the weak DFE miss the hold on 93 compared bits. Both are open
for the converter, DFE and deskew redesign, and are listed in signoff/pending with the
other open rows.

At tt the lane draws 1.21 mW from vdd over the compared burst (0.075 pJ/bit at 16 Gb/s,
termination and V_TT left out). Before the strobe toggles, with en high, it draws 0.20 mW
with the gate closed and 0.18 mW with it open, and 0.52 mW with the strobe toggling and
the divider not yet running (figures of the same tt lane bench). A separate 20-bit
analysis run at tt (trims 10, 12, 18 and 12, DFE code 4, deskew code 19, from a copy of
the lane deck that reads each device's channel current, not kept in the repository) put
about 0.07 mW of the static draw in the strobe receiver's first stages, biased between the
rails on a static strobe, and 0.10 to 0.13 mW in the deserializers' third TSPC stages
while phb is held high. Over the first nanosecond of data the same run gave 0.18 mW in the
strobe receiver, 0.31 in the deskew line, 0.16 in the divider and phase buffers, 0.51 in
the four converters and 0.19 in the DFE, phase detectors and deserializers together, each
2.5 to 10 times under its line in the plan's energy budget, which is where the earlier
estimates of 0.13 to 0.19 pJ/bit came from. tests/test_energy.py checks the measurement
with the same ngspice lines on an inverter chain switching 200 fF at 500 MHz, which gives
C V^2 f within 5 %.

Plots (doc/): channel_loss.png (channel model); pulse_response.png, vtc_transfer.png,
eye_tt.png (statistical eye and bathtubs at DQ 0's trained codes, model) and
training_trace.png (DQ 0's codes and the sequencer's step against clk cycles, RTL on the
model), all from the tt lane bench of that run.

## Commands

`make lane` installs the pinned Python packages (requirements.txt), builds the cell
netlists and runs the whole lane at the typical corner (CORNER=ss_hot and so on for another
locked corner) on all the machine's cores. It characterises the blocks, builds the link
model, trains the byte with the RTL on that model, carries the PRBS7 burst through the
channel with the codes that the RTL found for DQ 0, and prints the errors, the bits
compared, the energy per bit, the model's margin and the CPU seconds.

`make check` runs the tests (`make test`, which also synthesises the RTL with Yosys) and
then `signoff run` on each configuration in signoff/. `make logic` runs the logic bench
alone, and `make plots RUN=FOLDER` draws the datasheet's plots from one lane run.

`signoff` is a tool this project needs: it judges the benches against the locked limits of
the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, the one
list of unmet figures and of parts not built yet. Under signoff every bench and corner runs
at once, so each bench keeps to one ngspice process at a time.

## How the codes are chosen

The blocks bench writes the corner's measurements as a table (blocks.json in its run
folder), from which the link model (model/maywake) is built. The training logic (rtl/)
then trains eight DQs in cocotb on Icarus around that model (tb/train.py), DQ 0 carrying
the lane's own draw, and software writes the DFE code that the model computes from the
trained trims. The lane bench runs the transistor lane with DQ 0's trims, DFE code and
deskew code. The loop deck, which runs before the training, takes the trims nearest zero
and the model's DFE code.

## Bench stimulus

The dq and strobe drivers are released (the line at V_TT) until the burst, as on an idle
terminated bus. The released strobe legs rest 10 mV each side of V_TT, so that the
receiver's output is defined. The strobe is then driven static (p low) for 0.5 ns, in which
the gate opens, and toggles for eight cycles before the first bit. vdd ramps from zero
over 100 ps at the start of every deck.

## Mismatch

ASAP7 has no mismatch models. Every transistor of the lane gets a delvtrand of 15 mV sigma,
drawn from the named seed maywake-lane-draw-1 by its instance path (bench/mismatch.py), so
that the block decks and the lane deck carry the same draw.

## Packages

requirements.txt pins the Python packages (numpy, scipy, scikit-rf, matplotlib, pytest and
cocotb), which both `make` and CI install from PyPI. ngspice 45, xschem, Icarus Verilog,
Yosys, the ASAP7 kit under $PDK_ROOT and signoff come with the machine.
