# Maywake

Maywake is the read-path receiver IP of an LPDDR-style DRAM interface on ASAP7 LVT
FinFETs. One lane receives a single-ended DQ at 16 Gb/s beside a forwarded 8 GHz strobe on
a V_TT-terminated line with relaxed impedance matching, and delivers 16 bits on its own
1 GHz clock. The receiver is quarter-rate and works in the time domain: a track-and-hold
ahead of each voltage-to-time converter (VTC) holds the bit, the VTC turns it into the gap
between two edges, a 1-tap DFE acts on that gap, and a phase detector with an SR latch
restores NRZ. The technique is that of "A time-domain receiver for V_TT-terminated
signalling with relaxed impedance matching" (Sections II.1 and II.3).

```
 dq pad ── 50 ohm to vtt ──┬────────────── slice k = 0..3 (bits 4n+k) ───────────────────────────┐
                           └ track_hold ─► vtc (trim k) ─► dfe_delay ─► phase_detector ─┬► deserializer ─► data[4j+k]
                              ph[k]/phb[k]   phb[k]       ▲ prev = q of slice k-1       │    phb[k], ck1g
                                                          └─────────────────────────────┘ (to slice k+1)
 dqs pads ─► strobe_receiver (en, gate) ─► deskew_delay (6 bit) ─► phase_divider ─► ph0..3, phb0..3, ck1g
```

The cells, their ports and the clocking are described in doc/datasheet.rst. The design
review of the plan, with each case and the run that covers it, is in
doc/design_review.rst, and the failures met while closing the lane are in
doc/design_notes.rst.

## Results

Figures from the sign-off run of `.ci/run` on commit 751e7f5 (2026-12-20), all from the
transistor schematics with the estimated wire loads and the lane's fixed mismatch draw,
except where a row says otherwise. A burst of 272 bits proves no low error rate.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s, bits compared | 0 in 272 | 1 in 272 | not run (no codes) | 0 in 272 | 0 in 272 | 0, at least 256 bits |
| Energy per bit, data and strobe path (pJ) | 0.076 | 0.064 | not run | 0.092 | 0.097 | 0.6 at tt |
| Residual offset after trim, worst converter (mV) | 4.1 | 1.4 | not measured | 2.5 | 2.5 | 12 at ss (offset bench pending) |
| DFE range through the slice, worst of four (ps) | 9.38 | 3.43 | not measured | 8.79 | 8.46 | at least 6 |
| DFE smallest step (ps) | 0.50 | -1.69 | not measured | 0.57 | 0.62 | at least 0 |
| Deskew range (ps) | 137.5 | 177.1 | 143.2 | 105.6 | 131.1 | at least 62.5 (100 for a whole window) |
| Deskew largest step (ps) | 3.70 | 17.18 | 3.04 | 3.63 | 4.27 | at most 4 |
| Deskew smallest step (ps) | 1.26 | -13.79 | -1.51 | 1.12 | 1.43 | at least 0 |
| DFE loop slack at the shortest phase spacing (ps) | 10.6 | 28.0 | not measured | 12.6 | 9.2 | at least 0 |
| Main cursor h0 and h1 at the track-and-hold (mV) | 43.1, 13.5 | 46.5, 14.8 | 46.5, 14.8 | 38.5, 11.8 | 38.4, 11.9 | |
| Timing margin, statistical eye (model) | pending | pending | pending | pending | pending | at least 0.15 UI |
| Training and fast wake (model) | pending | pending | pending | pending | pending | 4 us, 100 ns |

The codes that the lane used at tt were trims 10, 12, 18 and 12, DFE code 4 and deskew
code 19. The energy is that of vdd alone over the burst, with the termination and V_TT
left out. In that run each blocks bench took 644 to 1170 s and each lane bench 2222 to
2455 s of wall time on 8 cores shared by the ten runs, and the whole of `make check`
took 2466 s. signoff's verdict was SIGNOFF OPEN: prbs_typical, energy, deskew_range and
deskew_whole_window are met, and every other row is on signoff/pending with its reason.

Plots: doc/channel_loss.png (channel model), doc/pulse_response.png and
doc/vtc_transfer.png (schematic, tt, made by scripts/plots.py from that run's blocks
folder).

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
