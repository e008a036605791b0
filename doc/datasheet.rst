Maywake receiver
================

Maywake is the read-path receiver IP of an LPDDR-style DRAM interface on ASAP7 LVT
FinFETs. One lane receives a single-ended DQ at 16 Gb/s beside a forwarded 8 GHz
differential strobe on a V_TT-terminated line with relaxed impedance matching, and
delivers 16 bits on its 1 GHz word clock (ck1g). The lane is a quarter-rate time-domain
receiver. Four track-and-holds sample the line, and each held voltage is converted to the
time gap between two rising edges by a voltage-to-time converter (VTC) with N- and P-type
dynamic amplifiers and a 5-bit offset trim. A 1-tap DFE acts on that gap by loading one
edge's path, selected by the previous slice's decision, and a phase detector turns the
earlier edge into an NRZ bit. The technique follows the letter "A time-domain receiver
for V_TT-terminated signalling with relaxed impedance matching" (Section II.1),
with the track-and-hold ahead of the VTC as in its Section II.3.

Synthesisable SystemVerilog trains a byte of eight such lanes (offset trim, DFE code,
deskew and word alignment) and brings each DQ's words into a free-running 500 MHz clock.
A Python link model, built from the blocks' transistor measurements at each corner,
stands in for the analog front end while the logic trains, and gives the statistical eye.

Every figure in this manual names its run and its source. Transistor figures come from
the cell schematics in ngspice 45 with junction areas, an estimated wire load of 0.15 fF
on every local net (times cscale) and the lane's fixed mismatch draw. No block is drawn on
this kit, so no figure comes from an extracted layout. Model figures come from the link
model built from the same run's block measurements at the same corner.

Operating conditions
--------------------

The supply is 0.70 V within 5 %, and the junction temperature runs from -40 to 105 C.
Ideal resistors and capacitors carry rscale and cscale, which spread them by 20 %. Every
result is given at the five corners below.

.. csv-table::
   :header-rows: 1

   Corner, Process, vdd (V), Temperature (C), "rscale, cscale"
   tt, tt, 0.700, 25, 1.0
   ss_hot, ss, 0.665, 105, 1.2
   ss_cold, ss, 0.665, -40, 1.2
   ff_cold, ff, 0.735, -40, 0.8
   ff_hot, ff, 0.735, 105, 0.8

ASAP7 has no mismatch models. Every transistor of the lane carries a delvtrand of 15 mV
sigma, drawn from the seed maywake-lane-draw-1 by its instance path, so the block decks
and the lane deck see the same draw. The offset bench draws each of its converters from
its own seed.

The far end is a driver that swings 0 to 0.7 V with 20 ps edges through 150 ohm. The DQ
line is a coupled three-conductor RLGC ladder with skin and dielectric branches, 10 dB of
loss at 8 GHz and 150 fF of pad at each end, and its two outer conductors carry aggressor
data. The strobe pair runs through a matched ladder of the same loss. VREF and V_TT are
0.35 V. The channel and its sources do not move with the corner.

Lane ports
----------

The lane top is ``rx_lane`` in lane/rx_lane.spice. Buses are separate pins, MSB first.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - dq
     - in
     - received data, terminated inside by 50 ohm (times rscale) to vtt and loaded by the
       150 fF pad (times cscale)
   * - dqs_p, dqs_n
     - in
     - forwarded strobe, 8 GHz, each leg terminated like dq
   * - vref, vtt
     - supply
     - 0.35 V reference of the converters, and the termination supply
   * - en
     - in
     - strobe path enable, low to put the strobe receiver to sleep
   * - gate
     - in
     - strobe gate, low to hold the clocks and reset the divider
   * - trim0_4 .. trim3_0
     - in
     - offset trim of each slice's VTC, offset binary, 16 in the middle of the range
   * - dfe2 .. dfe0
     - in
     - DFE code, shared by the four slices
   * - deskew5 .. deskew0
     - in
     - deskew code, changed only while gate is low
   * - data15 .. data0
     - out
     - 16 bits, data0 the oldest, updated on the rising edge of ck1g
   * - ck1g
     - out
     - 1 GHz word clock of this DQ
   * - vdd, vss
     - supply
     - 0.70 V nominal, 0.665 to 0.735 V

Clocking
--------

The strobe receiver converts the strobe to complementary CMOS clocks. The deskew delay
adds 0 to 63 steps to both, and the phase divider makes four 4 GHz phases ph0 to ph3 in
quadrature with their complements, and ck1g at 1 GHz. Slice k serves bits 4n+k. Its
track-and-hold tracks while ph[k] is high and holds from the falling edge. Its VTC
evaluates while phb[k] is high, its DFE loads follow the decision of slice k-1 (slice 0
takes slice 3's decision of the previous group), and its deserializer captures the
decision on the next rising edge of phb[k] and presents four bits on each rising edge of
ck1g. ck1g rises about half a UI after ph1, so at each of its edges the four deserializers
hold bits of one group. The hold lasts 125 ps (2 UI), and both converter edges must reach
the phase detector within 100 ps of the evaluation edge so that the DFE and its loop fit
in it.

Gate rules
~~~~~~~~~~

The word boundary depends on which strobe edge releases the divider, so the strobe path
is started the same way for every burst:

1. en is asserted, and the gate opens after the settle count (SETTLE, 16 cycles of clk at
   reset, 32 ns). The count must exceed the strobe receiver's start-up from sleep.
2. The gate opens only while the strobe is static (a driven preamble, p low and n high).
   The strobe then toggles a fixed number of cycles before the first bit (eight in the
   benches).
3. While the gate is low, the phases are held, the divider is in reset (ph2, ph3, phb0 and
   phb1 high, the other phases low) and the logic holds the FIFOs in reset.
4. The divider leaves reset on the second falling edge of the gated, deskewed clock after
   the gate opens.
5. The deskew code changes only while the gate is low, because a code that changes under a
   running clock passes through other codes and can swallow an edge.

With these rules the word boundary repeats for every burst at a given deskew code,
whatever the phase of clk to the strobe, and a fast wake keeps the trained SLIP.

Blocks
------

Each leaf cell is one xschem schematic in cells/, with the reason for each size beside
its device. The lane top, the channel and the benches are SPICE. The figures of every
block at the five corners are in Results, grouped by block. The figures quoted in this
section come from the design decks of each cell (bench/devblock.py, transistors,
schematic, the lane's draw) or from the run named with them.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Circuit
   * - track_hold
     - A CMOS transmission gate of 12 + 12 fins and a 3 fF hold capacitor (times cscale),
       loaded by the VTC's input gates.
   * - vtc
     - An N pair in weak inversion whose 3-fin tail limits its current and sets the ramp,
       a P pair that sets the earlier edge at large negative inputs, a clocked stacked
       discharge that bounds the late edge, and a NAND aligner that makes both outputs
       rise on the first arrival. The reference side takes VREF sampled onto about 5 fF,
       which the 5-bit trim shifts by switched capacitors.
   * - dfe_delay
     - Two inverters a path. The first node carries 1, 2 and 4 units of NMOS-gate load,
       each behind one PMOS switch whose gate takes prevb (H path) or prev (L path)
       through a transmission gate while its code bit is on, so the code adds no load to
       the path that prev does not select.
   * - phase_detector
     - A cross-coupled NAND arbiter whose nodes reset only when both inputs are low, so it
       holds its decision as an SR latch until the next evaluation. Its nodes drive q and
       qb directly, with a weak keeper.
   * - deserializer
     - Four TSPC flops shifting on phb[k] and four TSPC flops loading on a buffered ck1g,
       with keepers on the dynamic nodes.
   * - strobe_receiver
     - A passive input equaliser, five pseudo-differential inverter stages with
       cross-coupling, per-leg sleep switches, and a gate latch transparent while the
       strobe is low.
   * - deskew_delay
     - Two cross-coupled inverter lines whose NMOS loads have their gates on the line nodes
       and their drains and sources on plates that the code drives (switched-plate loads).
       The low three bits are binary, and the top three drive seven thermometer units of
       four nodes.
   * - phase_divider
     - A two-latch Johnson counter with cross-coupled clock inputs, a reset release on the
       second falling clk_p edge, a divide-by-four to ck1g, and one output inverter a
       phase.

Track-and-hold
~~~~~~~~~~~~~~

The track bandwidth is 1/(2 pi) over the Elmore time constant from the input pin to the
held node for a 20 mV step, worst of three input levels, with a converter in reset as the
load. It agreed with an AC sweep within 2.5 % at tt (43.0 against 42.1 GHz). The main
cursor h0 is half the held node's response to one bit through driver, channel, pads and
termination, at the pulse centre. Both are measured by the short benches track_hold and
cursor, at 5 to 9 CPU s a corner.

Converter
~~~~~~~~~

The converter's gain is the slope of a line fitted to the time gap over held inputs
within +-60 mV at trim code 16, least of the four slices. Its latest edge is the later of
the two edges at the phase detector's inputs after the evaluation edge, over held inputs
within +-80 mV, every trim code and DFE code 7. The blocks bench measures each slice's
curve at trim 16 and only the gap at 0 mV at the other codes, and reads each code's
threshold off the code-16 curve as if the code moved the curve in time. That rule is
exact near the threshold but distorts the steps of a trim that moves a voltage. In a
design run at tt on one converter of the offset bench (seed maywake-offset-0, thresholds
found directly on held levels 5 mV apart) the thresholds at codes 0 to 28 in fours and
31 are +61.6, +47.6, +33.6, +19.7, +5.9, -8.1, -22.1, -35.4 and -43.8 mV, which is 3.5 mV
a code within +-30 mV. A converter draws about 49 uW at tt.

DFE delay
~~~~~~~~~

The DFE range is the shift between codes 0 and 7 measured through the whole slice, worst
of the four slices, and its smallest step is the least change between adjacent codes. An
enabled code adds under 0.05 ps to the idle path at every corner. A select change couples
20 to 25 mV into the first nodes, which recover within about 15 ps at ff_cold, so a late
select gives slightly less than the settled shift.

The loop slack is the time from the previous slice's decision, which selects this slice's
loads, to this slice's earlier converter edge, at a phase spacing of 48 ps. That spacing
is one UI less 4 ps of clock error and 7.03 sigma of 1.5 ps rms jitter. The loop deck
runs small late decisions and large ones of either sign on either slice, and the worst
case is reported.

Phase detector
~~~~~~~~~~~~~~

Each reset pull-up is two 4-fin PMOS in series, the one next to each node gated by that
node's own input, so the winner's inner node is not discharged during the evaluation.
The delay to q and qb is 19.7 ps at tt and 27.7 ps at ss_hot, and the thresholds after a
1 and after a 0 differ by at most 0.19 ps with late inputs at every corner. A 1 ps gap
settles 34 ps after the later edge at tt and 52 ps at ss_hot. This regeneration time sets
the loop slack at the slow corners.

Deserializer
~~~~~~~~~~~~

The group boundary sits between 0 and +15 ps of ck1g offset at tt, inside the window of
the five-offset design deck. The keepers hold the dynamic nodes through the 500 ps low
phase of ck1g. With the divider in reset (phb held high) the deserializers draw 0.10 mW
with the gate open and 0.13 mW with it closed, through the third TSPC stage whose gate
floats while the clock is high.

Strobe path
~~~~~~~~~~~

The equaliser ahead of the input stage (15 kohm with 20 fF on each leg and a 10 kohm
bridge) passes 8 GHz at full swing and a quarter of the channel's slow content. The
phases' duty-cycle and quadrature errors are taken at deskew code 0 after the phases
settle, through channel, strobe receiver, deskew line and divider. The deskew line's own
duty-cycle error is the largest over the 64 codes. A deskew code fails when its output
loses an edge or a pulse shrinks below 0.8 of the half period while the code steps
through all 64. The divider's ck1g buffer puts ck1g 36.7 ps after ph1 at tt and 48.7 ps at
ss_hot, and the deskew line draws up to 0.78 mW at tt.

In the development sign-off run of commit e84b3c7 the phases reached full width 11 to 14
strobe cycles after the gate opened, and the strobe receiver started from sleep within
0.067 ns at ss_cold and 0.089 ns at ff_hot (strobe_wake bench), against the 32 ns of the
reset settle count.

Power
~~~~~

At tt the lane draws 1.34 mW from vdd over the compared burst, which is 0.084 pJ/bit at
16 Gb/s with the clock buffers in and the termination and V_TT out. The other states
below are from the same tt lane bench of the CI runs of commits ea17ccf and ff2e409,
which agree (transistors, schematic).

.. csv-table::
   :header-rows: 1

   State, Power from vdd (mW)
   "en high, gate closed, strobe not yet toggling", 0.11
   "en high, gate open, strobe not yet toggling", 0.09
   "strobe toggling, divider not yet running", 0.76
   receiving the PRBS7 burst, 1.34

Training logic
--------------

The logic (rtl/, top ``maywake_logic``) serves eight DQs from one strobe. The sequencer,
the register block, en and gate run on clk, a free-running 500 MHz word clock, and never
on a clock derived from ck1g. Each DQ's 16 bits cross from its own ck1g into clk through
an eight-entry FIFO of 16-bit entries with synchronised Gray pointers, held in reset while
the gate is closed. The eight DQs are read together, two entries at a time, once each
holds a full 32-bit word. Reset (rst_n) is asynchronous and active low.

.. list-table:: maywake_logic ports
   :header-rows: 1
   :widths: 16 8 10 66

   * - Port
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - free-running 500 MHz word clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - addr, wdata, write
     - in
     - 8, 32, 1
     - register write port on clk (byte address)
   * - rdata
     - out
     - 32
     - register at addr, valid one clk cycle after addr
   * - en, gate
     - out
     - 1, 1
     - strobe path enable and strobe gate, byte-wide
   * - pattern
     - out
     - 2
     - what the controller drives on DQ: 0 read burst, 1 released to V_TT, 2 PRBS7
   * - trim
     - out
     - 160
     - DQ d, phase k at bits 20d+5k+4 to 20d+5k
   * - deskew
     - out
     - 48
     - DQ d at bits 6d+5 to 6d
   * - dfe
     - out
     - 3
     - DFE code, 0 from a cold start until the dfe step
   * - ck1g
     - in
     - 8
     - 1 GHz clock of DQ d (bit d)
   * - data
     - in
     - 128
     - 16 bits of DQ d at bits 16d+15 to 16d, bit 16d the oldest, taken on the rising
       ck1g edge
   * - word
     - out
     - 256
     - 32-bit word of DQ d at bits 32d+31 to 32d, bit 32d the first burst bit
   * - valid
     - out
     - 1
     - word valid for one clk cycle

.. list-table:: Registers (code registers are written only while the sequencer is idle)
   :header-rows: 1
   :widths: 12 14 74

   * - Address
     - Name
     - Fields
   * - 0x00
     - CTRL
     - 0 start_cold, 1 start_fast and 2 sleep act on a write of 1 and read 0. 3 dfe_hold
       makes the dfe step wait for a write of DFE.
   * - 0x04
     - STATUS
     - read only: 0 busy, 1 done, 2 error, 3 fast_wake_failed, 7:4 step (0 idle, 1 wake,
       2 offset, 3 dfe, 4 deskew, 5 align, 6 fast, 7 run), 31:16 cycles of the last
       training or wake
   * - 0x08
     - CAL_TIMEOUT
     - read only: bit 4d+k set when converter k of DQ d timed out
   * - 0x0C
     - FLAGS
     - read only: 7:0 deskew_timeout per DQ, 15:8 align_failed per DQ
   * - 0x10
     - DFE
     - 2:0 code, reset 0
   * - 0x14
     - SETTLE
     - 7:0 wait before the gate opens, reset 16
   * - 0x20 + 4d
     - TRIM
     - phase k at bits 8k+4 to 8k, reset 16
   * - 0x40 + 4d
     - DESKEW
     - 5:0, reset 0
   * - 0x60 + 4d
     - SLIP
     - 4:0, bit slip over the 32-bit word, reset 0

Training sequence
~~~~~~~~~~~~~~~~~

A cold training is started by writing start_cold with dfe_hold set. Software reads the
trained trims when STATUS shows the dfe step, computes the DFE code from the model's pulse
response on those trims (the rule under Link model), and writes DFE, which releases the
sequence. The DFE is applied after the offset step, so the search is not pulled to +-h1,
and before the deskew sweep, because the eye is closed without it. The steps run as
follows.

.. list-table:: Training sequence (clk cycles of 2 ns)
   :header-rows: 1
   :widths: 12 62 13 13

   * - Step
     - Action
     - Budget
     - At tt
   * - wake
     - en is asserted, and the gate opens after the settle count.
     - 16
     - 16
   * - offset
     - With every DFE code held at 0 and DQ released to V_TT, each converter's 5-bit trim
       is found by a binary search on its decisions. A tracking check over 32 decisions at
       each of the two last codes keeps the code whose count of ones is nearest half. A
       converter that never toggles times out (128 cycles), keeps code 16 and is flagged
       in CAL_TIMEOUT.
     - 80
     - 92
   * - dfe
     - Software writes the DFE code.
     - 2
     - 5 (software read and write)
   * - deskew
     - Each code is written with the gate closed, and then the gate reopens. A coarse
       sweep of the 64 codes in steps of 2 on PRBS7 runs a self-synchronising checker over
       128 bits a code, then one fine test is made at each edge of the widest passing
       window, and its centre is kept. A DQ that delivers no word within 24 cycles fails
       that code, so a silent DQ cannot stall the byte. A DQ with no passing window is
       flagged in FLAGS.
     - 770, time-out 1600
     - 508
   * - align
     - The bit slip is found that puts the first bit of the burst's frame word
       (0x000000FF) at bit 0.
     - 32
     - 11
   * - fast wake
     - A wake with the retained codes is followed by one checked frame word. A failed
       check sets fast_wake_failed.
     - 40
     - 26

The "At tt" column is DQ 0's trace of the cold training and fast wake on the tt model of
the sign-off run of commit 90f4274. A full training there takes 634 cycles (1268 ns) from
the write of start_cold and a fast wake 26 cycles (52 ns), against 4 us and 100 ns. The
CI runs of commits ea17ccf and ff2e409 give the same 1268 ns and 52 ns at tt (Results), and
doc/training_trace.png shows DQ 0's codes and step from the tt lane bench of the
development sign-off run of commit e84b3c7. The offset step takes 92 cycles against its
budget of 80 because of the tracking check's 32 decisions at each of the two last codes,
and stays inside its 128-cycle time-out.

Logic bench
~~~~~~~~~~~

tb/ closes the training around the link model in cocotb on Icarus. The model's ``Byte``
is the analog front end of eight DQs. DQ 0 carries the lane's own draw, and DQs 1 to 7
carry seeded extra converter offsets (8 mV rms) and strobe skews (within 20 ps). Each DQ's
ck1g runs only while en is high and the gate is open, after a strobe latency. The model
is built from tb/blocks_tt.json, the corner table that the blocks bench wrote at tt (its
``run`` field names the run). The bench (``python3 tb/logic_bench.py``, the signoff bench
logic) runs these cases and prints the failed ones as listed misses.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Case
     - Passes when
   * - cold training
     - every trim is within one code of the model's best, the DFE code is as written,
       and every deskew code lies within two codes (or half the window) of the centre of a
       window as wide as the widest, where the window is the run of codes at which each
       converter's model BER lets a 128-bit check pass at least half the time
   * - calibration time-out
     - a converter 200 mV beyond the trim range times out with its flag set while the
       others train
   * - fast wake
     - retained codes, one checked word, within 100 ns
   * - retraining
     - every DFE code stays 0 through the offset step of a trained lane
   * - deskew static
     - the deskew code never changes while the gate is open, over a whole training
   * - cold from sleep
     - the register write that starts training is taken with ck1g stopped
   * - gate sweep
     - the gate edge swept over one strobe period (8 points) with SLIP retained gives the
       same word boundary every time
   * - FIFO depth
     - the strobe latency and the ck1g phase swept over one clk period lose and repeat no
       word
   * - silent DQ
     - a DQ that delivers no word fails its codes and flags deskew_timeout, and the
       others train
   * - registers
     - every register reads back what was written

The deskew reference is the window that the logic's check can see, because at tt the
model's eye is closed at 1e-12 on some converters, which is the margin's shortfall and
not the logic's. A reset test in Icarus (tb/reset_tb.sv) drives every input, applies
reset and counts the output bits that are X or Z. Yosys synthesises rtl/ with read_slang
in ``make test``, which fails on a latch or on a warning that is not explained in
rtl/synth_waivers.txt.

Link model
----------

The link model (model/maywake) reads the corner table that the blocks bench writes at the
same corner (blocks.json). It holds the pulse responses at the track-and-hold output of
the victim and both aggressors, each converter's transfer curve at trim 16 and its
threshold at every trim code, the DFE shift of each converter at every code, the deskew
table with its lost and shrunk codes, the strobe path's per-phase sampling instants,
insertion delay, duty-cycle and quadrature errors, and the DFE loop slack with the phase
spacing at which it was measured. All of these are measured on the schematic with the
lane's mismatch draw.

Statistical eye
~~~~~~~~~~~~~~~

The eye of each converter is built at its sampling instant. The cursors are half the
single-bit response at that instant plus whole UIs, for symbols of plus and minus one. The
distribution of the held voltage for each sent bit is the convolution of the two-point
distributions of every other victim cursor and every aggressor cursor. The threshold is
the converter's residual offset at its trim code. The DFE moves the threshold by its
measured shift, taken back to the input through the converter's curve, so a quantised
code leaves a residual h1. The BER at each instant is the mean over both bits of the
probability of crossing the threshold. The eye width at an estimated BER of 1e-12 is the
width of the run of instants around the trained sampling instant where the BER is below
1e-12, and blocks.margin_ui is the least of the four converters. The model rests on these
assumptions:

- Noise is Gaussian, 1 mV rms at the held node, and is convolved into the voltage
  distribution.
- Jitter is Gaussian, 1.5 ps rms, and the BER is convolved with it in time. The DFE tap
  does not follow the jittered instant, so its shift is held while the instant is
  swept.
- The DFE cancels h1 only where the loop slack at that corner is positive at the 48 ps
  spacing. Where it is negative (ss_hot and ss_cold) the eye is taken without the DFE.
- Each converter's curve away from its threshold is the curve at trim 16.
- A deskew code whose pulses were lost or shrunk (high time under 80 % of the half
  period) in the block measurement fails with a BER of 0.5.

A rate from the model is an estimate under these noise and jitter figures, and no low
error rate is measured on transistors. The eye was checked against 2e6 Monte Carlo draws
at one instant (8.14e-4 against 8.27e-4 with DFE code 0, 2.75e-5 against 3.21e-5 with code
4) and against a hand-computed width for a single-cursor pulse (30.693 against 30.692 ps).

DFE code
~~~~~~~~

The DFE code that software writes is found from each converter's measured curve. At each
code, the converter's thresholds after a 0 and after a 1 are its trained threshold moved by
the code's measured shift, taken back to the input through its curve, and half their
distance is the h1 that the code cancels on that converter. The four slices share one
code, so the code chosen is the one that leaves the least residual h1 on the worst
converter.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane bench compares the model with the transistors over one burst. For every compared
bit, the model's gap at the phase detector's inputs is the converter's curve at the held
voltage from every bit of the victim and both aggressors, less the curve at its trimmed
threshold, with the DFE shift by the previous bit. The comparison takes the DFE when the
loop slack, moved by the difference between the 48 ps spacing and the burst's own phase
spacing (one UI less the quadrature error, no jitter), is positive. The transistor gap is
taken from the rising edges at the phase detector's inputs in the evaluation that decided
that bit, and a missing edge counts as a failure. lane.margin_error_pct is the difference
of the two worst gaps over the transistor one.

In the CI run of commit ff2e409 the lane at ff_cold ran at 1 ps after the 2 ps step
stopped, and the agreement there was 20.2 %. With the deck's ck1g load loaded it runs at
2 ps like the other corners, and a design run of `python3 bench/run.py lane --corner
ff_cold` on commit 77655ef gives 11.2 % (2.99 ps on the transistors, 3.33 ps on the model,
0 errors in 272 bits).

Results
-------

All figures below come from the sign-off run of ``.ci/run`` on commit ff2e409
(2026-12-21) in a fresh clone with an empty HOME, on the present cells. Every lane, block,
training, offset and short-bench figure is the same as in the CI run of commit ea17ccf;
only the CPU seconds differ. Each row names the figure as its bench prints it, and its
source. Transistors means the schematics in ngspice with the lane's draw, model means the
link model built from that run's block figures at the same corner, RTL means the training
logic in Icarus around that model, and layout means the routed logic of the flow bench. A
blank cell is a corner at which the row is not held. The logic and flow benches have no
corner, and their figures stand in the tt column. The lane compares one burst of 256 to
272 bits, which proves no low error rate.

.. csv-table::
   :header-rows: 1
   :widths: 28 12 10 10 10 10 10 10

   Figure, Source, tt, ss_hot, ss_cold, ff_cold, ff_hot, Limit
   **Lane at 16 Gb/s**, , , , , , ,
   PRBS7 errors (lane.errors), transistors, 0, 0, 0, 0, 0, 0
   bits compared (lane.bits), transistors, 272, 256, 272, 272, 272, at least 256
   "energy per bit, pJ (lane.energy_pj_per_bit)", transistors, 0.084, 0.073, 0.068, 0.106, 0.105, at most 0.6 at tt
   "worst gap at the phase detector, ps (lane.worst_gap_ps)", transistors, 4.61, 7.78, 3.95, 2.77, 3.99,
   "worst gap of the model, ps (lane.model_worst_gap_ps)", model, 4.66, 6.36, 4.60, 3.33, 4.30,
   "model agreement, % (lane.margin_error_pct)", model and transistors, 0.9, 18.3, 16.4, 20.2, 7.7, at most 20
   **Lane at 18 Gb/s**, , , , , , ,
   PRBS7 errors (lane18.errors), transistors, 0, , , , , 0 (stretch)
   bits compared (lane18.bits), transistors, 256, , , , ,
   "energy per bit, pJ (lane18.energy_pj_per_bit)", transistors, 0.079, , , , ,
   "worst gap at the phase detector, ps (lane18.worst_gap_ps)", transistors, 4.76, , , , ,
   "worst gap of the model, ps (lane18.model_worst_gap_ps)", model, 4.05, , , , ,
   "model agreement, % (lane18.margin_error_pct)", model and transistors, 14.8, , , , ,
   "timing margin at an estimated 1e-12, UI (lane18.margin_ui)", model, 0, , , , ,
   "loop slack at 41.0 ps spacing, ps (lane18.dfe_loop_slack_ps)", transistors, -0.43, , , , ,
   "h0 and h1 at the sampling instant, mV (lane18.h0_mv, lane18.h1_mv)", model of the schematic's pulse, "40.0, 13.2", , , , ,
   "full training from cold, ns (lane18.training_ns)", RTL, 1111.8, , , , ,
   "fast wake, ns (lane18.wake_ns)", RTL, 46.2, , , , ,
   **Model at DQ 0's trained codes**, , , , , , ,
   "timing margin at an estimated 1e-12, UI (blocks.margin_ui)", model, 0.095, 0, 0, 0, 0.138, at least 0.15
   "residual offset of converters 0 to 3, mV (blocks.offset_mv_0 to 3)", model, "-0.1, -0.5, -0.7, 0.3", "0.6, 0.1, -0.5, -0.2", "0.0, 1.5, 1.2, 1.3", "-0.4, -0.3, 1.2, 1.2", "0.2, 1.0, 1.7, 1.0",
   "h0 and h1 at the sampling instant, mV (blocks.h0_mv, blocks.h1_mv)", model of the schematic's pulse, "42.8, 14.6", "46.1, 14.1", "46.4, 14.7", "38.2, 12.7", "38.4, 12.2",
   **Training**, , , , , , ,
   trims 0 to 3 (blocks.trim_0 to 3), RTL, 18 17 18 14, 18 17 18 14, 19 17 18 14, 19 18 19 14, 17 16 17 13,
   DFE code (blocks.dfe_code), RTL and model, 6, 6, 6, 6, 4,
   deskew code (blocks.deskew_code), RTL, 29, 31, 29, 45, 24,
   "full training from cold, ns (blocks.training_ns)", RTL, 1268, 1256, 1254, 1268, 1268, at most 4000 (stretch 2000)
   "fast wake, ns (blocks.wake_ns)", RTL, 52, 52, 52, 52, 52, at most 100
   **Track-and-hold**, , , , , , ,
   "track bandwidth, GHz (track_hold.bandwidth_ghz)", transistors, 41.4, 24.7, 27.6, 75.1, 69.8, at least 16
   "main cursor h0 at the pulse centre, mV (cursor.h0_mv)", transistors, 43.07, 46.47, 46.43, 38.45, 38.43, at least 38
   **Converter**, , , , , , ,
   "latest edge, ps (blocks.vtc_latest_edge_ps)", transistors, 64.5, 80.7, 78.1, 52.9, 54.2, at most 100
   undecided levels (blocks.vtc_undecided_levels), transistors, 0, 0, 0, 0, 0, 0
   "least gain, ps/mV (blocks.vtc_gain_ps_per_mv)", transistors, 0.364, 0.399, 0.396, 0.317, 0.279, at least 0.4
   "largest trim step within +-30 mV, mV (blocks.vtc_trim_max_step_mv)", transistors, 4.29, 4.40, 4.52, 3.67, 3.66, at most 4
   trim reversals (blocks.vtc_trim_reversals), transistors, 0, 0, 0, 0, 0, 0
   "trim reach, mV (blocks.vtc_trim_range_mv)", transistors, 41.8, 49.7, 39.8, 26.5, 31.8, at least 50
   **DFE delay**, , , , , , ,
   "range through the slice, ps (blocks.dfe_range_ps)", transistors, 8.19, 9.65, 9.17, 6.91, 7.28, at least 6
   "smallest step, ps (blocks.dfe_min_step_ps)", transistors, 0.72, 0.67, 0.58, 0.75, 0.81, at least 0
   "loop slack at 48 ps spacing, ps (blocks.dfe_loop_slack_ps)", transistors, 6.6, -4.4, -3.3, 15.1, 17.6, at least 0
   **Deskew delay**, , , , , , ,
   "range, ps (blocks.deskew_range_ps)", transistors, 111.9, 123.8, 110.0, 107.9, 117.8, "at least 62.5, and 100 for a whole window"
   "largest step, ps (blocks.deskew_max_step_ps)", transistors, 1.97, 2.16, 2.03, 1.91, 2.42, at most 4
   "smallest step, ps (blocks.deskew_min_step_ps)", transistors, 0.70, 0.61, 0.44, 0.83, 0.88, at least 0
   failing codes (blocks.deskew_failing_codes), transistors, 0, 0, 0, 0, 0, 0
   "output duty-cycle error, ps (blocks.deskew_duty_err_ps)", transistors, 2.53, 4.64, 2.82, 1.72, 2.27, at most 2
   **Phases and strobe wake**, , , , , , ,
   "duty-cycle error, ps (blocks.duty_err_ps)", transistors, 1.10, 1.20, 1.25, 1.02, 1.25, at most 2
   "quadrature error, ps (blocks.quad_err_ps)", transistors, 2.06, 0.76, 1.44, 4.05, 3.32, at most 2
   runt pulses (blocks.phase_runts), transistors, 0, 0, 0, 0, 0, 0
   word boundary changes over four wakes (strobe_wake.boundary_changes), transistors, , , 0, , 0, 0
   "settle count less the longest start-up, ns (strobe_wake.settle_margin_ns)", transistors, , , 31.9, , 31.9, at least 0
   **Offset over mismatch**, , , , , , ,
   converters trimmed (offset.converters), transistors, , 64, 64, , , at least 64
   "worst residual offset, mV (offset.residual_mv)", transistors, , 3.60, 4.76, , , at most 12
   **Logic**, , , , , , ,
   failed cases of the logic bench (logic.failures), RTL, 0, , , , , 0
   calibration time-out flagged (logic.timeout_flagged), RTL, 1, , , , , at least 1
   outputs unknown after reset (logic.unknown_outputs), RTL, 0, , , , , 0
   **Logic layout (routed)**, , , , , , ,
   "worst setup slack of slow and fast, ns (flow.setup_slack_ns)", layout, 0.1310, , , , , at least 0
   "worst hold slack of slow and fast, ns (flow.hold_slack_ns)", layout, 0.0236, , , , , at least 0
   routing violations (flow.violations), layout, 0, , , , , 0
   **CPU seconds**, , , , , , ,
   blocks bench, , 413, 401, 411, 394, 406,
   lane bench, , 868, 828, 879, 1330, 876,
   offset bench, , , 1063, 1108, , ,
   logic bench, , 29, , , , ,
   lane18 bench, , 823, , , , ,
   flow bench, , 6271, , , , ,

signoff's verdict on this run was SIGNOFF OPEN, with every failed row on the pending list
(Rows not met). The four planted faults were caught. With the PMOS switch of the
track-and-hold left at 2 fins the track bandwidth fell to 16.6, 7.7, 5.6, 41.6 and
43.2 GHz, and with the hold capacitor entered as 30 fF the main cursor fell to 37.1, 34.0,
33.7, 36.4 and 36.0 mV (tt, ss_hot, ss_cold, ff_cold and ff_hot). The logic fault keeps
the DFE code through a retraining and fails the retraining case. The layout fault enters
the Gray pointer bound in ns, and the flow's setup slack fell to -0.1523 ns (slow) and
-0.0677 ns (fast). The lane deck took 1.35 to 1.51 CPU s a bit (3.00 at ff_cold, where the
2 ps step stopped on a time step too small and the run was repeated at 1 ps). signoff's
spec checks took 2286 s and its faults 1080 s, and ``make check`` took 3397 s
(57 minutes) on 8 cores. The flow bench and the layout fault's rerun of it (5654 CPU s)
were the longest. The CPU seconds of every bench are 52 to 68 % under those of the CI run
of commit ea17ccf, for the same figures.

The development sign-off run of commit e84b3c7 (``signoff run`` whole, outside CI) on the
same cells gave the same codes, errors and lane figures. Its model gaps at ss_hot and
ss_cold (2.42 and 3.03 ps, 68.9 and 23.3 %) predate the rule that takes the DFE at the
burst's own phase spacing.

Each corner's eye and bathtubs at DQ 0's trained codes (model) are in doc/eye_tt.png,
doc/eye_ss_hot.png, doc/eye_ss_cold.png, doc/eye_ff_cold.png and doc/eye_ff_hot.png, from
each corner's lane bench of the development run. doc/pulse_response.png and
doc/vtc_transfer.png come from its tt lane bench, and doc/channel_loss.png from the
channel model.

Offset trim over mismatch
-------------------------

The offset bench (bench/offset.py, rows offset_residual and offset_runs at ss_hot and
ss_cold) builds 64 converters, each a track-and-hold, vtc, dfe_delay at code 0 and phase
detector with the deserializer's clock load, each with its own draw of 15 mV sigma
delvtrand on every device (seeds maywake-offset-0 to maywake-offset-63). It trims each by
the sequencer's search (code 0, then five halvings of [low, high], low kept when the
decision there is the first and the one at high is not) on the transistors'
decisions with the input at V_TT, then finds the input-referred threshold at the kept code
on held levels. A converter that cannot be trimmed keeps code 16 and counts with its
untrimmed offset.

.. csv-table:: Design runs of commit 204a184 (transistors, schematic)
   :header-rows: 1

   Corner, Converters trimmed, Kept codes, Worst residual (mV), Worst converter, RMS residual (mV), CPU s
   ss_hot, 64 of 64, 2 to 28, 3.60, 47, 2.18, 2556
   ss_cold, 64 of 64, 3 to 28, 4.76, 23, 2.37, 2664

The CI runs of commits ea17ccf and ff2e409, on the same cells and seeds, gave the same
worst residuals, in 2530 and 2542 CPU s and in 1063 and 1108 CPU s. The search keeps the lower of the two codes that straddle the
threshold, so every residual lies on one side of zero, within one trim step. The limit
is 12 mV.

Doubled wire loads
------------------

No analog block is drawn on this kit, so every local net carries the estimated 0.15 fF of
wire (times cscale). ``make wire-loads`` runs the blocks, lane and short track-and-hold
benches at tt, ss_hot and ss_cold with 0.3 fF, and scripts/wire_loads.py writes the full
table to doc/wire_loads.rst (Margins with doubled wire loads). The nominal figures are
those of the development sign-off run of commit e84b3c7, and the doubled ones come from
``make wire-loads`` on the same cells (commit 204a184 and its Makefile change). Both are
transistors, schematic, with the lane's draw.

.. csv-table:: Nominal and doubled wire loads (nominal, doubled)
   :header-rows: 1

   Figure, tt, ss_hot, ss_cold, Limit
   PRBS7 errors in bits compared, "0 in 272, 0 in 272", "0 in 256, 0 in 256", "0 in 272, no run", "0, at least 256 bits"
   VTC latest edge (ps), "64.5, 71.8", "80.7, 92.0", "78.1, no run", at most 100
   VTC gain (ps/mV), "0.364, 0.390", "0.399, 0.449", "0.396, no run", at least 0.4
   DFE range (ps), "8.19, 9.14", "9.65, 10.08", "9.17, no run", at least 6
   DFE loop slack at 48 ps (ps), "6.6, -0.3", "-4.4, -13.0", "-3.3, no run", at least 0
   timing margin of the model (UI), "0.095, 0", "0, 0", "0, no run", at least 0.15
   deskew range (ps), "111.9, 112.0", "123.8, 123.6", "110.0, 109.9", at least 100
   deskew largest step (ps), "1.97, 1.96", "2.16, 2.16", "2.027, 2.015", at most 4
   track bandwidth (GHz), "41.4, 39.1", "24.7, 23.1", "27.6, 25.9", at least 16
   main cursor h0 (mV), "43.07, 43.05", "46.47, 46.38", "46.43, 46.34", at least 38

At tt and ss_hot the lane still carries the burst without error. The loop slack falls by
7 to 9 ps, so at tt the model's eye goes without the DFE and its margin falls to 0 UI. At
ss_cold the run gave no lane result. Slice 0's transfer curve folds by 0.5 ps between -80
and -70 mV and slice 1's is flat there, which the blocks bench refuses as not monotonic,
so there is no corner table, no training and no lane run. The fold sits 10 mV beyond the
+-60 mV over which the gain is held, and its cause is not traced. The phases' quadrature
error at tt is 2.09 ps and the deskew output's duty-cycle error reaches 5.4 ps at ss_hot
with the doubled loads, against 2.06 and 4.64 ps with the nominal ones.

Crossed corners
---------------

Each block's shortest bench ran once at the four crossings that the supply and passive
ranges also allow, on the cells of commit e84b3c7 (design runs outside CI, transistors,
schematic, the lane's draw): ff_hot at vdd = 0.665 V, ss_hot with rscale and cscale at
0.8, ff_cold with both at 1.2, and ss_cold at vdd = 0.735 V. No block stopped working at
a crossing.

.. csv-table::
   :header-rows: 1

   Figure, "ff_hot, 0.665 V", "ss_hot, passives 0.8", "ff_cold, passives 1.2", "ss_cold, 0.735 V"
   VTC latest edge (ps), 57.6, 76.3, 53.7, 70.8
   VTC gain (ps/mV), 0.295, 0.394, 0.334, 0.325
   largest trim step as read (mV), 3.25, 3.59, 3.97, 4.12
   trim reach as read (mV), 40.4, 42.3, 47.2, 41.0
   DFE range (ps), 7.96, 9.66, 7.55, 9.25
   phase duty-cycle error (ps), 1.24, 1.17, 1.08, 1.10
   phase quadrature error (ps), 2.18, 2.14, 2.45, 2.28
   track bandwidth (GHz), 53.7, 33.2, 54.6, 33.9
   main cursor h0 (mV), 38.39, 38.22, 46.92, 46.75

Every level was decided, no trim step reversed, the DFE's smallest step was 0.81 ps, no
phase pulse was a runt, and the phases settled after 11 to 13 strobe cycles. The rows
missed at a crossing are those that already miss at the locked corners.

Lane at 18 Gb/s
---------------

The lane also runs at 18 Gb/s on the same cells, channel, mismatch draw and training
logic. The strobe toggles at 9 GHz, the divider gives four phases at 4.5 GHz and ck1g at
1.125 GHz, and each slice has 222 ps a cycle, half of it to track and half to evaluate.
The bench lane18 (``make lane18``, or ``python3 bench/run.py lane --rate 18``) holds the
stretch row prbs_18g at tt, which gates nothing. It characterises every block again at
this rate, each in a single transient as at 16 Gb/s: the four slice decks with 4.5 GHz
phases and a 1.125 GHz ck1g, the deskew deck's 64 codes with a 9 GHz strobe, the strobe
path, the pulse response to one 55.6 ps bit, and the DFE loop at a phase spacing of
41.0 ps (one UI less 4 ps of clock error and 7.03 sigma of 1.5 ps rms jitter). The link
model is built from that table, and the RTL trains the byte on it with clk at 563.1 MHz
(1776 ps), twice the model's ck1g period, because 32-bit words at 500 MHz carry only
16 Gb/s. The model's ck1g period is 888 ps, 0.1 % short of 16 UI, because the logic
simulation steps in whole picoseconds. The burst is 305 bits, so that as many word
periods follow the fixed 2.5 ns wait for the pipeline as at 16 Gb/s.

Its figures are in Results, from the bench lane18 of the CI run of commit ff2e409
(transistors and model as at 16 Gb/s); a development run of the same bench at tt on
commit 9a441d0 gave the same figures. The lane carries the burst without error and draws
1.41 mW from vdd over it. The lane deck took 418 of the bench's 823 CPU seconds.

The model's eye is closed at an estimated 1e-12 (1 mV rms noise, 1.5 ps rms jitter).
The loop slack at 41.0 ps is negative, so the statistical eye goes without the DFE, and
each converter's estimated error rate at DQ 0's trained codes is 1.8e-3 to 2.4e-3. With
the loop slack set positive in the model alone, so that the eye takes the DFE, the best
deskew code still leaves 7.2e-9 on its worst converter, so one DFE tap does not open the
eye to 1e-12 at this rate. The burst itself has no noise or jitter, and its own phase
spacing (one UI less the quadrature error, 53.2 ps) leaves the decision in time for the
DFE loads, so the burst comparison takes the DFE.

On the same model the cold training finished in 1111.8 ns, but the sequencer flagged the
word alignment of DQ 1 (its slip stayed 0) and the fast wake's frame check as failed. At
the trained codes the model gives every DQ an error rate of 1.7e-3 to 4.4e-3 a bit, so a
32-bit frame word holds an error a few times in a hundred. DQ 0 aligned, and the lane
runs on its codes (trims 18 17 18 14, DFE code 6, deskew code 7). The RTL is not changed
for the rate.

Logic layout
------------

The training logic (top ``maywake_logic``) is taken through the stock OpenROAD flow
scripts on the asap7 platform by ``python3 flow/run.py`` (``make flow``, and the
signoff bench flow). Yosys reads the SystemVerilog with its built-in read_slang front end
inside the flow's synthesis step, so no netlist is converted beforehand. After the flow,
the routed database is timed once for each Liberty corner, with only that corner's
Liberty loaded and the parasitics that OpenRCX extracts from the routed layout, and the
bench prints the worst of the two corners. The flow writes into the run's folder
(``WORK_HOME``), which is build/flow for ``make flow``.

.. csv-table:: Flow settings (flow/config.mk)
   :header-rows: 1
   :widths: 25 75

   Setting, Value
   cells, "asap7sc7p5t RVT, NLDM"
   synthesis, "``SYNTH_HDL_FRONTEND = slang``, ``CORNER = WC`` (slow Liberty)"
   timing corners, "``CORNERS = slow fast``, slow from the WC lists (0.63 V, 100 C), fast from the BC lists (0.77 V, 0 C)"
   derate, 0.95 early and 1.05 late on every delay
   hold margin, ``HOLD_SLACK_MARGIN = 20`` (ps)
   floorplan, "``CORE_UTILIZATION = 25``, aspect ratio 1, 2 um core margin, ``PLACE_DENSITY = 0.35``"
   run time, "``SKIP_LAST_GASP = 1``, ``GPL_TIMING_DRIVEN = 0``, ``SKIP_REPORT_METRICS = 1``"

Timing-driven global placement and the metric reports after each stage are off, because
the bench and the layout fault each run the whole flow. With them on, global placement
took 358 CPU s against 41 and left 300 ps of setup slack at placement. The core is a
quarter full because at 40 % with a placement density of 0.55 the detailed router's first
pass alone took 3742 CPU s and left 8199 violations (design notes, Logic layout).

Constraints
~~~~~~~~~~~

The constraints are in flow/constraint.sdc, in ps as the asap7 Liberty is.

.. csv-table:: Clocks and port delays
   :header-rows: 1

   Clock or ports, Clock port or reference, Period or delay (ps), Domain
   clk, clk, 2000, "sequencer, registers, FIFO read side"
   ck1g_0 to ck1g_7, ck1g[0] to ck1g[7], 1000, FIFO write side of one DQ each
   "rst_n, addr, wdata, write", clk, 400 input,
   data[16i+15:16i], ck1g_i, 200 input,
   every output, clk, 400 output,

Each ck1g is an asynchronous clock group of its own. The groups keep their paths
(``-allow_paths``), because OpenSTA otherwise drops a maximum delay between asynchronous
groups. The Gray write pointer bits into the first synchroniser stage are held to
1000 ps of data path without clock latency, so that the bits cannot skew by more than one
write. The FIFO entries, which the clk logic reads no earlier than two clk edges after
their pointer is synchronised, are held to 2000 ps. Hold is not checked from a ck1g to
clk. With hold checked there, clk's deeper tree put 608 crossing endpoints in violation
and the flow's repair had inserted 1714 buffers after 350 iterations. No path from clk to
a ck1g is timed, because the FIFO reset is released when the gate opens, before ck1g
starts.

Routed logic
~~~~~~~~~~~~

The figures below come from the flow bench of the CI run of commit ff2e409 (layout,
parasitics extracted by OpenRCX from the routed database, 5 % derate); a design run of
``make flow`` on 6 threads (``NUM_CORES=6``) on the same sources gave the same figures.

.. csv-table:: Routed logic, per Liberty corner (layout)
   :header-rows: 1

   Corner, Setup slack (ps), Hold slack (ps), Power (mW)
   "slow (0.63 V, 100 C)", 131.0, 54.5, 12.2
   "fast (0.77 V, 0 C)", 717.0, 23.6, 20.3

.. csv-table:: Routed logic (layout)
   :header-rows: 1

   Figure, Value
   cells after synthesis, "28,905 (3,760 um2)"
   "logic cells placed, with buffers and clock tree", "30,274 (4,174 um2)"
   die, "126.6 um by 126.6 um (16,017 um2)"
   core, "14,980 um2 (28 % used after buffering)"
   routing violations, 0 (after five detailed-routing passes: 6780, 739, 303, 10 and 0)
   CPU time, "6271 CPU s in the CI run on 8 threads; 5584 CPU s and 21.1 minutes in the design run, detailed routing 4380 CPU s of them at a peak of 13.4 GB"

The power is OpenSTA's report_power with its default input activity (0.1), at 500 MHz on
clk and 1 GHz on every ck1g. No workload was simulated. The layout picture
(doc/layout.png, ``make layout-picture``) is drawn by KLayout from the design run's GDS. No LVS
was run on the logic, because the flow's ``make lvs`` fails as installed, and the flow's
KLayout DRC was not run either; the routing violations are the detailed router's own
count.

The layout fault (tests/faults/layout_gray_bound_ns.patch, a deliberate test bug applied
to a copy) enters the Gray pointer bound as 1, one ck1g period in ns, where the
constraints are in ps. In the CI run the setup slack of the patched copy fell to
-152.3 ps at the slow corner and -67.7 ps at the fast one, and flow_setup caught it.

Departures from the specification and the plan
----------------------------------------------

Converter trim
   The specification and the reference letter (Section II.1) trim the converter's offset
   on inverter strength. Maywake shifts a reference, sampled from VREF onto about 5 fF, by
   switched capacitors (binary units of 0.025, 0.05, 0.1, 0.2 and 0.4 fF, times cscale,
   beside a 0.375 fF centring capacitor). The input-referred step is then a ratio of
   capacitors times vdd, within about 6 % over the corners, and monotonic by
   construction. Switched widths, loads or currents on weak-inversion nodes move the
   threshold in proportion to nkT/q, 1.6 times more at 105 C than at -40 C, and binary
   legs of weak-inversion devices lost monotonicity under the draw. The plates are reset
   as soon as the evaluation ends and switched before the sampling window closes, because
   plates switched on the evaluation edge moved the reference during the ramp and made
   steps of 8 to 9 mV. The plan accepts this trim if its unit capacitor is at least
   0.1 fF, the sampled reference's kickback is matched on the input side, and code 16 is
   zero. The unit capacitor as built is 0.025 fF, under that condition, and no
   measurement of the kickback's matching is recorded.

P pair on one output
   The plan has both amplifiers act on both outputs so that the transfer is symmetric. The
   4-fin P pair drives only out_l, where it sets the earlier edge below about -60 mV,
   because on both outputs it clamped the curve at ff_hot (0.30 to 0.24 ps/mV).

Phase detector without a separate latch
   The specification's phase detector restores NRZ with an SR latch, which the plan
   places after the arbiter. In Maywake the arbiter's NAND pair holds the decision,
   because its nodes reset only when both inputs are low, and q and qb are taken straight
   from its nodes. A NAND latch with output inverters settled 40 ps after the winning
   edge, and outputs buffered through three or four stages cost 7 to 10 ps.

Deskew loads on switched plates
   The plan switches MOS-gate loads through series switches, with the top two bits
   thermometer-coded. The line's loads have their gates on the line nodes and their
   drains and sources on plates that the code drives, and the top three bits are
   thermometer-coded. With series switches the range spread by 1.68 from ff_cold to
   ss_hot and pulses collapsed above code 47 at ss_hot. On plates the spread is 1.15 and
   every code keeps full-width pulses at every corner and crossing.

Deskew sweep in steps of 2
   The plan sweeps the 64 codes in steps of 4. The sequencer steps by 2 and checks 128
   bits a code, because with steps of 4 and 64 bits a wide-open eye passed every coarse
   point on some DQs, and the windows one UI apart merged. Deskew takes about 470 to 510
   cycles, within its budget of 770.

Tracking check by the count of ones
   The plan's tracking check must see the decision toggle between adjacent codes. When a
   converter's threshold lies within the noise of 0 mV at one of the two final codes, the
   majority decisions at both codes often agree, and 2 of 32 converters timed out. The
   check keeps the code whose count of ones over 32 decisions is nearest half, which is
   why the offset step takes 92 cycles against the plan's 80.

Rows not met
------------

Each row below is on signoff/pending with its figure from the CI run of commit ff2e409 and
four recorded attempts in the design notes (Rows still open). Figures of the fourth
attempts come from design runs of bench/devblock.py and of the model scripts, on copies
of the cells that are not the product's unless a row says so.

.. list-table::
   :header-rows: 1
   :widths: 16 14 28 42

   * - Row
     - Limit
     - Figure (source)
     - Reason
   * - timing_margin
     - at least 0.15 UI
     - 0.095 at tt, 0.138 at ff_hot, 0 at the other corners (model)
     - What decides the row is the effective offset: each converter's curve is steeper on
       one side of its threshold, so at the trained DFE code the midpoint of the
       thresholds after a 0 and after a 1 sits up to -2.48 mV (converter 2, tt) and
       -3.60 mV (converter 0, ff_cold) off the trimmed one. With trims taken at that
       midpoint the model gives 0.111 UI at tt and 0.194 at ff_cold. At ss_hot and ss_cold
       the loop slack is negative, so the eye goes without the DFE.
   * - dfe_loop_slack
     - at least 0 ps
     - -4.4 at ss_hot, -3.3 at ss_cold (transistors)
     - The phase detector's output stage, not its regeneration, takes 16.0 to 17.4 of the
       24.7 to 26.3 ps from its first input to q at ss_hot. Wider drivers straight from
       the arbiter nodes gave -1.2 and +0.2 ps in design runs (transistors, schematic),
       not yet through the lane.
   * - vtc_gain
     - at least 0.4 ps/mV
     - 0.279 to 0.399 (transistors)
     - The pair's ramp sets the gain and the clamp the latest edge. A slower ramp with a
       later clamp gave slice 0 0.396 ps/mV at ff_hot for a latest edge of 96.2 ps at
       ss_hot (design run).
   * - vtc_trim_step
     - at most 4 mV
     - 4.29 at tt, 4.40 at ss_hot, 4.52 at ss_cold (transistors)
     - The blocks bench reads each threshold off the code-16 curve. Measured directly,
       slice 0 meets the row at every corner (3.29 to 3.55 mV), but slice 3 gives 4.39 mV
       at ss_cold, with steps that grow towards code 24.
   * - vtc_trim_range
     - at least 50 mV
     - 41.8, 49.7, 39.8, 26.5 and 31.8 at tt, ss_hot, ss_cold, ff_cold and ff_hot
       (transistors)
     - Measured directly, slice 0 reaches 22.0 to 43.2 mV. The row counts the converter's
       own offset, +10.6 mV on slice 0 at tt with the trim's zero at code 16, which 15
       steps of at most 4 mV cannot cover.
   * - deskew_duty
     - at most 2 ps
     - 2.53, 4.64, 2.82 and 2.27 at tt, ss_hot, ss_cold and ff_hot (transistors)
     - The output coupling averages the two lines, so half the difference of their rise
       and fall asymmetries under the draw remains. A self-biased corrector after the line
       held codes 1 to 63 within 1.28 ps at tt, but does not settle from rest or after a
       plate change within the 6-cycle code window.
   * - phase_quadrature
     - at most 2 ps
     - 2.06 at tt, 4.05 at ff_cold, 3.32 at ff_hot (transistors)
     - The divider passes on the deskew output's duty-cycle error. The same corrector gave
       1.09, 1.90 and 1.65 ps there but 4.11 ps at ss_cold while it settles.

Not built or not run
--------------------

- No LVS or DRC was run on the routed logic: the flow's ``make lvs`` fails as installed,
  and its KLayout DRC was not run. The routing violations are the detailed router's own
  count.
- At 18 Gb/s the model's eye is closed, and on the 18 Gb/s model the training flags DQ 1's
  word alignment and the fast wake (Lane at 18 Gb/s). Its row is a stretch row.
- Block characterisation takes 394 to 413 CPU s a corner in the CI run of commit ff2e409
  (930 to 1020 in that of commit ea17ccf) against the plan's 300. The slice, deskew and
  strobe decks cannot be shortened further without moving a figure.
- The lane deck takes 1.35 to 1.51 CPU s a bit (3.00 at ff_cold, where it ran at 1 ps)
  against an aim of 1. With its logic inputs' outputs loaded the deck runs ff_cold at 2 ps
  too, at 1.81 CPU s a bit (design run on the cells of commit da641c1, design notes, Lane
  deck stop at ff_cold). A 3 ps step also runs, but moves the gaps by up to 0.8 ps.
- The offset bench takes 1063 and 1108 CPU s at the slow corners against an aim of a few
  CPU minutes. Each converter's seven decks start unpowered and spend most of their
  periods on warm-up and tail, but the counted evaluation still moves by up to 0.6 ps at
  ss_hot, so a shorter warm-up turns a marginal converter's code over (design notes,
  History of the counted evaluation).
- The flow bench takes 6271 CPU s, and the layout fault reruns it, against 25 CPU minutes
  planned for the lane18, logic and flow benches together.
- CI's ``make check`` took 3397 s (57 minutes) on 8 cores against an aim of 30 minutes.
- The crossed corners run outside CI, on each block's shortest bench only.
- With doubled wire loads at ss_cold the blocks bench gave no corner table, so that corner
  has no training or lane figure.
- The strobe receiver's input legs differ by about 15 mV under the draw (one sigma), about
  4.7 ps of duty-cycle error at the channel's 6.4 mV/ps. Holding 2 ps over draws needs an
  offset trim with a training step or a duty-cycle correction loop, neither of which is
  built.
- The deserializers' static draw with the phases stopped (0.10 to 0.13 mW) is not
  removed. A keeper on the third TSPC stage's gate node, or phb held low in reset, would
  remove it.
