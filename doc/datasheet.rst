Maywake receiver
================

Maywake is the read-path receiver IP of an LPDDR-style DRAM interface on ASAP7 LVT
FinFETs. One lane receives a single-ended DQ at 16 Gb/s beside a forwarded 8 GHz
differential strobe on a V_TT-terminated line with relaxed impedance matching, and
delivers 16 bits on its 1 GHz word clock (ck1g). The lane is a quarter-rate time-domain
receiver. Four track-and-holds sample the line, and each held voltage is converted to the
time gap between two rising edges by a voltage-to-time converter (VTC) with N- and P-type
dynamic amplifiers and a 5-bit offset trim. The 1-tap DFE is loop-unrolled. Each converter
drives two DFE delay branches, branch 0 with its threshold lowered for a previous 0 and
branch 1 with it raised for a previous 1, and each branch has its own arbiter. The
previous slice's final bit selects one of the two decisions, and a latch holds it as the
slice's NRZ bit. Each branch also carries a signed fine trim on time, so that both
thresholds of every slice can be placed about zero. The technique follows the letter "A
time-domain receiver for V_TT-terminated signalling with relaxed impedance matching"
(Section II.1), with the track-and-hold ahead of the VTC as in its Section II.3, and the
DFE departs from it as described under Departures from the specification and the plan.

Synthesisable SystemVerilog trains a byte of eight such lanes (offset trim, the fine trim
of every branch, the two DFE codes, deskew and word alignment) and brings each DQ's words
into a free-running 500 MHz clock. A Python link model, built from the blocks' transistor
measurements at each corner, stands in for the analog front end while the logic trains,
and gives the statistical eye.

Every figure in this manual names its run and its source. Transistor figures come from
the cell schematics in ngspice 45 with junction areas, an estimated wire load of 0.15 fF
on every local net (times cscale) and the lane's fixed mismatch draw. No block is drawn on
this kit, so no figure comes from an extracted layout. Model figures come from the link
model built from the same run's block measurements at the same corner. The first sign-off
run of the loop-unrolled DFE (commit dca8ee6) is tabulated in the README's results. The
figures quoted in this manual for the loop-unrolled DFE come from design runs outside CI,
each named where it is quoted, and the per-corner results below are still those of the
closed-loop design.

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
data. The strobe pair is driven through 50 ohm on each leg and runs through a matched
ladder of the same loss. VREF and V_TT are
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
   * - dfe0_2 .. dfe0_0
     - in
     - DFE code of branch 0 (used after a 0), shared by the four slices, which lowers the
       branch's threshold
   * - dfe1_2 .. dfe1_0
     - in
     - DFE code of branch 1 (used after a 1), shared by the four slices, which raises the
       branch's threshold
   * - fine0_0_4 .. fine3_1_0
     - in
     - fine trim of slice k and branch b on fine{k}_{b}_4 to fine{k}_{b}_0, sign and
       magnitude: bit 4 low raises the branch's threshold by the magnitude (bits 3 to 0),
       bit 4 high lowers it, and codes 0 and 16 are both zero
   * - force1, force0
     - in
     - select of all four slices: force0 high takes branch 0, force1 high takes branch 1,
       both low leaves each slice's select to the previous slice's final bit. Both high is
       not used.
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
evaluates while phb[k] is high, and both DFE branches and their arbiters decide in the same
phase. While ph[k] is high again the slice's latch passes the branch decision that the
final bit of slice k-1 selects (slice 0 takes slice 3's bit of the previous group), and it
holds that bit through the next evaluation. The deserializer captures the latch's output
on the next rising edge of phb[k], as the latch closes, and presents four bits on each
rising edge of ck1g. ck1g rises about half a UI after ph1, so at each of its edges the
four deserializers hold bits of one group. The hold lasts 125 ps (2 UI), and both
converter edges must reach the phase detector within 100 ps of the evaluation edge so
that both branches decide in it.

Gate rules
~~~~~~~~~~

The word boundary depends on which strobe edge releases the divider, so the strobe path
is started the same way for every burst:

1. en is asserted, and the gate opens after the settle count (SETTLE, 16 cycles of clk at
   reset, 32 ns). The count must exceed the strobe receiver's start-up from sleep.
2. The gate opens only while the strobe is static (a driven preamble, p low and n high).
   The strobe then toggles at least 9 cycles before the first bit, driven through 50 ohm
   on each leg. Nine cycles hold for that source only. With each leg driven through
   150 ohm and nine cycles, the first bit of a burst is decided wrong at ss_cold and
   ss_hot. With eight cycles it is decided wrong at ss_hot.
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
block at the five corners from the last CI run, made on the closed-loop design, are in
Results, grouped by block. The figures quoted in this section come from the design decks
of each cell (bench/devblock.py, transistors, schematic, the lane's draw) or from the run
named with them.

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
       a P pair that sets the earlier edge at large inputs of either sign on both outputs,
       a clocked stacked discharge that bounds the late edge, and a NAND aligner that
       makes both outputs rise on the first arrival. A lockout keeps the P path from
       raising an output once the other has risen. The reference side takes VREF sampled
       onto about 20 fF, which the 5-bit trim shifts by switched capacitors of 0.12 fF
       units, with code 16 as the trim's zero.
   * - dfe_delay
     - Two inverters a path. The first node carries 1, 2 and 4 units of NMOS-gate load,
       each behind one PMOS switch whose gate takes prevb (H path) or prev (L path)
       through a transmission gate while its code bit is on, so the code adds no load to
       the path that prev does not select. In the lane prev is tied, so each branch's
       code loads one path only. The fine trim puts gate loads of 4, 8, 16 and 32 fins on
       the first node of the H path (sign bit low) or the L path (sign bit high). Each is a
       gate whose source and drain are its control, held low to add its channel and high
       to leave only its overlap, and every control is driven by an inverter sized with its
       weight behind a NOR decode.
   * - phase_detector
     - Two arbiters, one a branch. Each is a cross-coupled NAND arbiter whose nodes reset
       only when both inputs are low, so it holds its branch decision (b0, b1) as an SR
       latch until its next evaluation. Each node drives the pull-up of one output
       directly and the other output's pull-down through one inverter, with a weak keeper.
       A transmission-gate select passes b1 to the latch's input d when force1 is high, or
       when sel is high and force0 is low, and b0 otherwise. The latch is transparent while
       en (ph[k]) is high, holds through a clocked-inverter feedback while en is low, and
       drives q and qb.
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
curve at trim 16 and the gaps at 0 mV at codes 8 and 24, which place a straight line of
estimates, and then finds every code's threshold directly, where the gap over two held
levels 8 mV apart about its estimate crosses zero. A code whose levels miss its
threshold is held again about the crossing that its own gaps point to. Each slice deck
repeats its first evaluation three times before the schedule, while the sampled
reference settles after the supply ramp.

After the training the bench finds each branch's threshold directly at the slice's
trained trim, DFE codes and fine values (placement deck, under DFE delay). The DFE
midpoint's skew (blocks.dfe_skew_mv) is the midpoint of the two branch thresholds of a
slice, the largest in magnitude of the four slices.

In design runs on the cells of commit 28e8f30 (`python3 bench/devblock.py skewN --corner C
--dfe 6`, transistors, schematic, the lane's draw) the largest step within +-30 mV is 3.31
to 4.20 mV over the five corners, and in the first 30 ps of the evaluation the held node
and the sampled reference move within 1.2 mV of each other near the threshold. A converter
draws about 85 uW at tt, against 49 uW with the former 5 fF reference.

DFE delay
~~~~~~~~~

Each slice drives two dfe_delay cells from the same converter outputs. In branch 0
(xdfe{k}_0) prev is tied low, so its code loads the L path and lowers the branch's
threshold, which serves after a 0. In branch 1 (xdfe{k}_1) prev is tied high, so its code
loads the H path and raises the threshold, which serves after a 1. The code of each branch
(dfe0 and dfe1) is shared by the four slices, and no load is switched while the lane
runs. An enabled code adds under 0.05 ps to the path that it does not load (design runs
of the closed-loop cell, whose code loads are unchanged). The DFE
range is the shift between codes 0 and 7 through the whole slice, taken in the direction
that the branch's loads move the gap (up on branch 0, down on branch 1), least of the
eight branches, and its smallest step is the least change between adjacent codes.

The fine trim takes a signed value v from -15 to +15, with fine4 as the sign and fine3 to
fine0 as the magnitude. A positive value loads the H path, which makes out_h later and
raises the branch's threshold, and a negative value loads the L path and lowers it. The
loads are counted in fins (4, 8, 16 and 32 on each path), so the weights stay binary at
every corner, and an idle load leaves only its overlap capacitance, which is the same on
both paths at every code. The three rows of the fine trim are read after the training,
when the fine deck finds every value's threshold on both branches directly at the slice's
trained trim and DFE code 0, at a 2 ps step.

.. csv-table::
   :header-rows: 1
   :widths: 20 12 68

   Row, Limit, Figure
   fine_step (blocks.fine_max_step_mv), at most 1 mV, "largest threshold step between adjacent fine values, worst branch of the four slices"
   fine_range (blocks.fine_min_range_mv), at least 12 mV, "reach from value 0, the smaller of the two directions, least branch of the four slices"
   fine_monotonic (blocks.fine_reversals), 0, "steps that do not raise the threshold, over the 31 values of every branch"

The placement deck then finds each branch's threshold at its final trim, DFE code and fine
value on three held levels at a 1 ps step, and the slice's midpoint of the two is the row
dfe_midpoint_skew. The placed thresholds go into the corner table's placed block, which
the model uses at those codes. At a 2 ps step every threshold of a slice reads about 0.2 mV low, a bias
that the table's trim thresholds share, so a midpoint read at 2 ps would hide the offset
that the trained codes leave on the circuit. At 1 ps it lies within 0.05 mV of a 0.5 ps
step (design notes, Loop-unrolled DFE).

A design deck of one slice with both branches (transistors, schematic, nominal devices,
the final cells, outside the repository) gave the figures below. Every fine code was held
for three evaluations with dq at 0 mV and the third one read, and each step is the gap's
change over the converter's gain at its threshold (trim 16, DFE code 0, fine value 0).

.. csv-table:: Fine trim and DFE range of one slice (design deck, transistors, nominal devices)
   :header-rows: 1

   Corner, "Gain at the threshold (ps/mV)", "Fine step (mV)", "Fine reach down, up (mV)", "DFE range, branch 0, branch 1 (ps)", "Latest edge, DFE 7 at fine 0 and +-15 (ps)"
   tt, 0.538, 0.64 to 0.74, "10.2, 10.0", "8.54, 8.40", "79.0, 84.3"
   ss_hot, 0.541, 0.62 to 0.74, "10.1, 10.1", "8.60, 8.51", "98.5, 103.0"
   ss_cold, 0.546, 0.65 to 0.72, "10.2, 10.3", "9.69, 9.73", "94.7, 100.0"
   ff_cold, 0.459, 0.65 to 0.94, "12.0, 11.6", "7.43, 7.20", "64.5, 70.0"
   ff_hot, 0.402, 0.73 to 0.97, "13.2, 12.7", "7.37, 7.25", "67.2, 72.1"

Every fine step is positive at every corner, every DFE shift is monotonic, and code 16
reads within 0.007 ps of code 0. The step in picoseconds hardly moves with the corner
while the converter's gain does, so a unit sized for at most 1 mV at ff_hot leaves the
reach at the slow corners short of 12 mV. Read on the converter's curve instead of at its
threshold's gain, the steps reach 1.38 mV at ff_cold below the threshold, where the gain
falls to about 0.25 ps/mV. Sweeping one branch's fine value moves the other branch's gap
by at most 0.115 ps (ss_hot), through the shared converter outputs. The placement deck
measures both branches at their final codes together, so it includes this.

The latest edge in the table is the later edge with DFE code 7, held levels of 0, +-40
and +-80 mV and trims 0, 16 and 31, at fine value 0 and at the end of the fine range. At
ss_cold the second branch on the converter and the idle fine gates on each first node
take it from 85.6 ps, with one dfe_delay and no fine loads, to 93.2 and 94.7 ps, about
3 to 4.5 ps for the second branch and 4.6 ps for the idle gates. At the blocks bench's
own latest-edge cases (0 mV, trim 16, DFE codes 0 to 7, fine value 0) the same cells give
84.1 ps at ss_cold and 78.4 ps at ss_hot. With the fine trim at its end the edge reaches
103.0 ps at ss_hot, past the 100 ps in which both edges must arrive, and the row
vtc_latest_edge holds no fine value other than 0.

The blocks bench at tt on the same cells (design run of ``python3 bench/run.py blocks
--corner tt --workers 3``, transistors, schematic, the lane's draw, 2064 CPU s) trained DFE
codes 5 and 6 and gave a largest fine step of 0.956 mV, a least reach of 9.13 mV and no
reversal, and slice midpoints of +0.88, +0.85, +0.98 and +0.02 mV after placement
(dfe_midpoint_skew 0.98 mV against 0.5). In the offset bench at ss_cold, with each
converter's own draw, the fine step read about 1 to 1.3 mV on two converters (Offset trim
over mismatch).

Phase detector
~~~~~~~~~~~~~~

Each arbiter's inputs have 8 fins in series with 10-fin cross-coupled NMOS. Each reset
pull-up is two PMOS in series, a 10-fin device away from the node and a 6-fin device next
to it, gated by that node's own input, so the winner's inner node is not discharged
during the evaluation. The branch decisions b0 and b1 rise through 8-fin PMOS straight
from the arbiter nodes and fall through 10-fin NMOS behind 6-fin inverters. Both arbiters
keep the sizes of the closed-loop cell of commit 59e715f, whose output came 18.7 to
19.4 ps after the first input at ss_hot for gaps of 3.8 ps and more, and 13.8 to 14.1 ps
at tt for gaps of 2.8 ps and more (design runs of its loop deck, transistors, schematic).
Near-metastable decisions take far longer, 34.6 ps for a 0.07 ps gap at ss_cold. After a
strong decision, gaps of the opposite sign from 0.28 ps at tt, 0.20 ps at ff_hot, 0.08 ps
at ff_cold and 0.54 ps at ss_cold are decided right in a design deck whose phase detector
inputs return low about 30 ps into the next evaluation.

The select passes b1 when force1 is high, or when sel is high and force0 is low, and b0
otherwise, through 2-fin transmission gates into the latch's input d. sel is the final bit
q of the previous slice. force0 and force1 are static and shared by the four slices, so
that the offset and fine steps of the training can search one branch at a time. The latch
is transparent while en is high. en is the slice's own ph[k], which is high in its track
phase after its evaluation, so the latch stays closed through the evaluation and through
the deserializer's capture edge. While en is low a clocked-inverter feedback holds the
bit, and that feedback is off while the latch is transparent, so d never fights it. q
drives the deserializer and the next slice's select through 4-fin devices, and qb has no
load in the lane. Only two adjacent phases are high at a time (three for a few
picoseconds at the edges), so the four selects of the lane never close a combinational
ring, whatever the branches decide.

In a design deck of one slice with both branches at tt (transistors, schematic, nominal
devices) all 12 cases of force, sel and level gave the right b0, b1, d and q, and with
sel toggled every 37 ps q moved by at most 0.4 mV while en was low. In a design deck of
two slices at a phase spacing of 48 ps, with the first slice forced to branch 0 and held
7.03 mV from its threshold and the second at a DFE code where its branches disagree, the
first slice's branch decision came 84 to 88 ps after its evaluation edge at ss_cold and 83
to 86 ps at ss_hot, and its q moved 27 to 30 ps and 30 to 34 ps after its en rose. The
second slice's d then settled 114.8 ps (ss_cold) and 106.9 ps (ss_hot) before its en fell,
its q moved by at most 0.17 and 0.34 mV while its en was low, and every captured bit was
right.

Select's slack
~~~~~~~~~~~~~~

The row dfe_loop_slack is the select's slack: the time by which the previous slice's final
bit, through this slice's select, settles on the latch's input before the latch closes,
less the latch's set-up, at a phase spacing of 48 ps (one UI less 4 ps of clock error and
7.03 sigma of 1.5 ps rms jitter). Its limit is 0 ps at every corner, and the model cancels
h1 only where it is positive (Link model).

The loop deck (bench/loop.py) runs lane slices 1, 2 and 3 (a, b and c), each with its
track-and-hold, converter, both dfe_delay branches, phase detector and deserializer, on
phases placed 48 ps apart and started as the divider leaves reset, where ph2 and ph3 are
high and the latches of slices 2 and 3 start transparent and chained. The codes are those
that the table gives through the model: the trims nearest zero on branch 0, the fine
values that the fine step finds, and the DFE codes and fine moves of software's DFE step.
A short centre deck first finds each branch's threshold at those codes directly. Slice a
is then held 7.03 mV either side of each branch's threshold with its select driven to that
branch, and at the midpoint of its two thresholds, while slices b and c sit at their own
midpoints, where their branches disagree, so that every change of the bit before them
moves their d and the change ripples through two selects. 7.03 mV is 7.03 sigma of the
1 mV rms noise of the statistical eye. The slack at each closing of the latches of slices b
and c is the closing (en falling at half supply) less the last crossing of d before it,
less the set-up, and the row is the least over the counted cases. The set-up is the
largest d-to-q delay of the deck's latches, read in one late cycle in which slice a's
select input moves 5 ps after its latch opens. The deck fails when any q moves while its
en is low, when slice a decides a small bit wrongly, or when no d-to-q delay is seen.

In design runs of the loop deck on the cells of commit 6617a5b (transistors, schematic, the
lane's draw) the select's slack is 68.06 ps at ss_cold (312 CPU s), set by the ripple
through three slices, and 102.45 ps at tt (224 CPU s), and no q moved while its en was
low. On the stage-1 netlists, whose phase detector is the same, the same deck at ss_cold
read 68.06 ps on slice c and 77.90 ps on slice b over 16 cases, with a set-up of 26.42 ps,
and at tt a set-up of 20.75 ps. ss_hot and the fast corners have not been run.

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
     - 9, 32, 1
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
     - 6
     - DFE codes, branch 0 at bits 2 to 0 and branch 1 at bits 5 to 3, 0 from a cold start
       until the dfe step
   * - fine
     - out
     - 320
     - fine trim of DQ d, phase k and branch b at bits 5(8d+2k+b)+4 to 5(8d+2k+b), sign
       and magnitude as the lane's port
   * - force
     - out
     - 2
     - bit 0 forces every select of the byte to branch 0, bit 1 to branch 1, 0 leaves them
       free (the port's name is escaped in SystemVerilog)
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

.. list-table:: Registers (TRIM, DESKEW, SLIP and FINE are written only while the sequencer is idle)
   :header-rows: 1
   :widths: 14 16 70

   * - Address
     - Name
     - Fields
   * - 0x000
     - CTRL
     - 0 start_cold, 1 start_fast and 2 sleep act on a write of 1 and read 0. 3 dfe_hold
       makes the dfe step wait for a write of DFE.
   * - 0x004
     - STATUS
     - read only: 0 busy, 1 done, 2 error, 3 fast_wake_failed, 7:4 step (0 idle, 1 wake,
       2 offset, 3 dfe, 4 deskew, 5 align, 6 fast, 7 run, 8 fine), 8 any fine_timeout,
       9 any fine_saturated, 31:16 cycles of the last training or wake. error is set by
       any bit of CAL_TIMEOUT, FLAGS, FINE_TIMEOUT or FINE_SATURATED and by
       fast_wake_failed.
   * - 0x008
     - CAL_TIMEOUT
     - read only: bit 4d+k set when converter k of DQ d timed out
   * - 0x00C
     - FLAGS
     - read only: 7:0 deskew_timeout per DQ, 15:8 align_failed per DQ
   * - 0x010
     - DFE
     - 2:0 code of branch 0, 10:8 code of branch 1, reset 0 and cleared by a cold start.
       A write releases the dfe step's hold.
   * - 0x014
     - SETTLE
     - 7:0 wait before the gate opens, reset 16
   * - 0x018
     - FORCE
     - 1:0, 1 forces every select to branch 0, 2 to branch 1, 0 leaves them free. A write
       of 3 leaves 0. Reset 0 and cleared by a cold start. In the offset and fine steps the
       sequencer forces the branch under search, whatever FORCE holds.
   * - 0x020 + 4d
     - TRIM
     - phase k at bits 8k+4 to 8k, reset 16
   * - 0x040 + 4d
     - DESKEW
     - 5:0, reset 0
   * - 0x060 + 4d
     - SLIP
     - 4:0, bit slip over the 32-bit word, reset 0
   * - 0x080 + 4d
     - FINE, branch 0
     - phase k at bits 8k+4 to 8k, sign and magnitude as the lane's port, reset 0 and
       cleared by a cold start
   * - 0x0A0 + 4d
     - FINE, branch 1
     - as FINE, branch 0
   * - 0x0C0 + 4d
     - MOVE, branch 0
     - write only, reads 0: phase k at bits 8k+5 to 8k, two's complement -32 to 31. A word
       is taken only in the dfe step. It adds its four moves to the DQ's and branch's
       trained fine values, held to -15 to +15, sets or clears each slice's
       fine_saturated at once, and replaces any earlier word of the same DQ and branch. The
       lane and FINE keep the trained values until the hold is released, when the moved
       values are taken together with the DFE codes. A branch with fine_timeout keeps 0
       and is not flagged. A word written at any other time is dropped.
   * - 0x0E0 + 4d
     - MOVE, branch 1
     - as MOVE, branch 0
   * - 0x100, 0x104
     - FINE_TIMEOUT
     - read only: bit 8d+2k+b set when branch b of converter k of DQ d timed out in the
       fine step (DQs 0 to 3 in 0x100, DQs 4 to 7 in 0x104 at bit 8d+2k+b-32)
   * - 0x108, 0x10C
     - FINE_SATURATED
     - read only: as FINE_TIMEOUT, set when a move was held at the end of the range

Training sequence
~~~~~~~~~~~~~~~~~

A cold training is started by writing start_cold with dfe_hold set. The offset step trims
every converter with the select forced to branch 0, and the fine step then trims the fine
value of each branch with the select forced to that branch. At the dfe step the sequencer
holds. Software reads TRIM and both FINE words of every DQ, computes each branch's DFE
code and each slice's fine moves (DFE codes and moves, under Link model), writes one MOVE
word for each DQ and branch and then DFE, which releases the hold. The lane takes the DFE
codes and the moved fine values together at the release. The DFE codes are applied after
the offset and fine steps, so that the searches are not pulled to +-h1, and before the
deskew sweep, because the eye is closed without them. The steps run as follows.

.. list-table:: Training sequence (clk cycles of 2 ns)
   :header-rows: 1
   :widths: 12 60 14 14

   * - Step
     - Action
     - Cycles
     - Time-out
   * - wake
     - en is asserted, and the gate opens after the settle count.
     - 16
     - settle count
   * - offset
     - With DQ released to V_TT, every DFE code and fine value at 0 and the select forced
       to branch 0, each converter's 5-bit trim is found by a binary search on its
       decisions. A tracking check then counts 64 decisions at each of the two last codes.
       When the counts lie on either side of half, within an eighth of the decisions, the
       code whose count is nearer half is kept, and otherwise the pair walks one code
       towards half. A converter that never toggles keeps code 16, is flagged in
       CAL_TIMEOUT and gets no fine search.
     - 91 (107 with one walk)
     - 128
   * - fine, branch 0
     - With the select forced to branch 0, each branch 0's signed fine value is found by a
       binary search over -15 to +15 on its decisions at V_TT. A positive value raises the
       threshold, so the search starts at its first halving. The tracking check is that of
       the offset step over 32 decisions a value. A branch that never toggles keeps 0 and
       is flagged in FINE_TIMEOUT, and the rest of the training runs.
     - 82
     - 128 into the step
   * - fine, branch 1
     - The same with the select forced to branch 1.
     - 82
     - 256 into the step
   * - dfe
     - The sequencer holds while software reads 24 words and writes 17 (MOVE and DFE).
     - 45 (software's reads and writes back to back)
     - none
   * - deskew
     - Each code is written with the gate closed, and then the gate reopens. A coarse
       sweep of the 64 codes in steps of 2 on PRBS7 runs a self-synchronising checker over
       128 bits a code, then one fine test is made at each edge of the widest passing
       window, and its centre is kept. A DQ that delivers no word within 24 cycles fails
       that code, so a silent DQ cannot stall the byte. A DQ with no passing window is
       flagged in FLAGS.
     - 508 (988 with a silent DQ)
     - 1400
   * - align
     - The bit slip is found that puts the first bit of the burst's frame word
       (0x000000FF) at bit 0.
     - 11
     - 3 + 48
   * - fast wake
     - A wake with the retained codes is followed by one checked frame word. A failed
       check sets fast_wake_failed.
     - 26
     - 32

The Cycles column counts the byte's cold training and fast wake in the logic bench
(seed 7), on a provisional tt table made from the previous cells' table with branch 1
mirrored and a fine step of about 0.6 to 0.7 mV. It is not a table of the present cells.
A full training there takes 837 cycles (1674 ns) from the write of start_cold, two of them
before the wake step, and a fast wake 26 cycles (52 ns), against 4 us (stretch 2 us) and
100 ns. With every step at its time-out and the dfe hold at the software's 45 cycles, a
training takes 1899 cycles (3.80 us). Over byte seeds 1, 2, 3, 5, 7 and 11 the offset step
took 91 to 107 cycles and the fine step 164 to 176, and the slowest branch 0 took 94 of
its 128. The same cycles were counted after the logic's area was reduced (design notes,
Loop-unrolled DFE). The logic bench now runs on tb/blocks_tt.json, made from a design run
on the cells of commit 6617a5b, and its cycle counts on that table are not yet recorded.
doc/training_trace.png is still the closed-loop logic's trace from the CI run of commit
d1f6dfd.

Logic bench
~~~~~~~~~~~

tb/ closes the training around the link model in cocotb on Icarus. The model's ``Byte``
is the analog front end of eight DQs. DQ 0 carries the lane's own draw, and DQs 1 to 7
carry seeded extra converter offsets (8 mV rms) and strobe skews (within 20 ps). Each DQ's
ck1g runs only while en is high and the gate is open, after a strobe latency. With DQ at
V_TT each slice decides on the branch that the force port selects, or, with the select
free, on the branch that the previous decision selects. The model is built from tb/blocks_tt.json, a corner table written at tt by
scripts/blocks_table.py (its ``run`` field names the run, a design run of the lane bench on
the cells of commit 6617a5b). The bench (``python3 tb/logic_bench.py``, the signoff bench
logic) runs these cases and prints the failed ones as listed misses. A monitor checks on
every clk cycle of every case that the select is forced to the branch under search in the
offset and fine steps and free after the training, that the DFE codes are 0 while DQ rests
at V_TT, that every fine value is 0 in the offset step, and that the fine port does not
change in the dfe step.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Case
     - Passes when
   * - cold training
     - every trim and every trained fine value is within one code of the model's best,
       every fine value after the dfe step is the trained value plus the written move held
       to +-15, the DFE codes on the port and in DFE are as written, every branch's fine
       value moved in the fine step, no flag is raised, the training takes at most 4 us,
       and every deskew code lies within two codes (or half the window) of the centre of a
       window as wide as the widest, where the window is the run of codes at which each
       slice's model BER lets a 128-bit check pass at least half the time
   * - calibration time-out
     - a converter 200 mV beyond the trim range times out with its flag set, both its
       branches are flagged in FINE_TIMEOUT and keep 0, and the others train
   * - fine ends
     - two branches whose best fine values lie at 14 and -14 train without a fine time-out
   * - fine beyond range
     - a branch 40 mV beyond its fine range is the only one flagged in FINE_TIMEOUT, keeps
       0 through the dfe step, and the others train within 4 us
   * - fine saturated
     - moves past either end of the range set FINE_SATURATED and leave the value at the
       end, moves that land on an end do not, and the software's own MOVE word replaces an
       earlier word of the same DQ and branch
   * - fast wake
     - retained codes, fine values and DFE codes, the select free, one checked word,
       within 100 ns
   * - retraining
     - on a trained lane every DFE code stays 0 while DQ rests at V_TT and every fine value
       is 0 in the offset step, and no MOVE word of the first training is taken in the
       second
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
     - every register reads its reset value and then back what was written, MOVE reads 0
       and a MOVE word written while idle changes nothing, a write of 3 to FORCE leaves it
       0, and no DFE code reaches the port before a training

The deskew reference is the window that the logic's check can see, because at tt the
model's eye is closed at 1e-12 on some converters, which is the margin's shortfall and
not the logic's. A reset test in Icarus (tb/reset_tb.sv) drives every input, applies
reset and counts the output bits that are X or Z. Yosys synthesises rtl/ with read_slang
in ``make test``, which fails on a latch or on a warning that is not explained in
rtl/synth_waivers.txt.

Link model
----------

The link model (model/maywake) reads the corner table that the blocks bench writes at the
same corner (blocks.json, format maywake-blocks-2). It holds the pulse responses at the
track-and-hold output of the victim and both aggressors, and for each branch of each
converter its own curve (gap against held level at trim 16, DFE code 0 and fine value 0),
its threshold at every trim code found directly, its DFE shift at every code and its fine
shift at every value. It also holds the deskew table with its lost and shrunk codes, the
strobe path's per-phase sampling instants, insertion delay, duty-cycle and quadrature
errors, and the select's slack with the phase spacing at which it was measured. The
blocks bench adds a placed block, each branch's threshold found directly at the trained
codes. All of these are measured on the schematic with the lane's mismatch draw.

The pulse is the node of a track-and-hold held in track, read earlier by the aperture of
the lane's four track-and-holds. These switch on their own phases on a second copy of the
pad, each loaded by its converter, and each one's samples are fitted to the tracked node
for a shift and a gain. The shift is 1.0 to 1.7 ps on average over the four, and about
1 ps more on slice 2 (design runs on the cells of the CI run of commit ff2e409, every
corner); the table keeps each slice's figures. The slice deck also measures, for each
converter, the fraction of a step in its track phase that the converter misses, at four
times from 30 to 90 ps before the sample (about 2 to 3 % at every corner). The model
weights each response by those fractions, as the mean over the four converters, so that
its pulse is the one that the converters see.

Statistical eye
~~~~~~~~~~~~~~~

The eye of each converter is built at its sampling instant. The cursors are half the
single-bit response at that instant plus whole UIs, for symbols of plus and minus one. The
distribution of the held voltage for each sent bit is the convolution of the two-point
distributions of every other victim cursor and every aggressor cursor. A bit after a 0 is
read against branch 0's threshold and a bit after a 1 against branch 1's. Each branch's
threshold at its trim, DFE code and fine value is the held level at which its own curve
equals its gap at the trim's threshold less the DFE and fine shifts, each counted from its
own zero, so that a quantised code leaves a residual h1. Where the placed block holds a
branch's threshold at the same trim, DFE code and fine value, that measured threshold is
used instead. The BER at each instant is the mean over both bits of the probability of
crossing the threshold. The eye width at an estimated BER of 1e-12 is the width of the run
of instants around the trained sampling instant where the BER is below 1e-12, and
blocks.margin_ui is the least of the four slices. Each slice's offset
(blocks.offset_mv_k) is the midpoint of its two thresholds. The model rests on these
assumptions:

- Noise is Gaussian, 1 mV rms at the held node, and is convolved into the voltage
  distribution.
- Jitter is Gaussian, 1.5 ps rms, and the BER is convolved with it in time. The DFE tap
  does not follow the jittered instant, so its shift is held while the instant is
  swept.
- The DFE cancels h1 only where the select's slack at that corner is positive at the
  48 ps spacing. Where it is not, both DFE codes are taken as 0 and each branch keeps its
  own fine value, so the shift is lost but the right branch is still selected. A late
  select would really pick a branch from a stale bit, which matters only where the row
  dfe_loop_slack fails.
- Away from the placed codes each branch's threshold is read from its trim-16 curve,
  moved along the gap axis to the trained threshold. At tt this put branch 0's threshold at
  DFE code 5 1.3 to 1.8 mV below the one that the placement deck found, and branch 1's at
  code 6 within 0.7 mV (design run of the blocks bench, design notes, Loop-unrolled DFE).
  The margin at the trained codes is therefore read on the placed thresholds.
- The fraction of the input's motion that a converter misses is linear in the input,
  the same for all four converters (their mean), and nothing beyond 90 ps before the
  sample.
- A deskew code whose pulses were lost or shrunk (high time under 80 % of the half
  period) in the block measurement fails with a BER of 0.5.

A rate from the model is an estimate under these noise and jitter figures, and no low
error rate is measured on transistors. The eye was checked against 2e6 Monte Carlo draws
at one instant (8.14e-4 against 8.27e-4 with DFE code 0, 2.75e-5 against 3.21e-5 with code
4) and against a hand-computed width for a single-cursor pulse (30.693 against 30.692 ps).

DFE codes and moves
~~~~~~~~~~~~~~~~~~~

Software's DFE step places each slice's branch 0 threshold at -h1 and its branch 1
threshold at +h1, each slice with its own h1 at its sampling instant. For each branch and
each of the eight codes it finds, on every slice, the whole fine steps from the trained
value that bring the branch's threshold nearest its target. The moves are searched from
-31 to +31, with the fine shift carried on linearly past +-15 along the end step, so that
the sum that the sequencer holds to +-15 saturates where the model's does. The code shared
by the four slices is the one that saturates the fewest slices, then the one with the
smallest worst miss among those that saturate, then the one with the smallest moves.
Software then writes the moves as MOVE words and the codes as DFE. A branch beyond its
fine range pulls the shared code, because every code saturates it, and the other slices
then sit near an end of their range. The choice does not yet leave out the branches that
FINE_TIMEOUT flags.

The dfe step runs before deskew, so h1 is read at the deskew code whose slice 0 instant
lies nearest the pulse centre (33 on the provisional tt table), while deskew later keeps
another (31 there). h1 is 13.5 to 14.0 mV at code 33 and 14.1 to 14.6 mV at code 31, so
each branch lands 0.3 to 1.0 mV short of +-h1 at the trained instant. On that table the
model's margin is 0.158 UI with the moves found at code 33, 0.163 UI with moves found
again at code 31 and 0.119 UI with no moves (model, provisional table). A second pass of
the moves after deskew is not built.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane bench compares the model with the transistors over one burst. For every compared
bit, the model's gap is taken on the branch that the previous sent bit selects: that
branch's own curve at the held voltage from every bit of the victim and both aggressors,
less the curve at its threshold at the branch's codes. The comparison takes the DFE codes
when the select's slack, moved by the difference between the 48 ps spacing and the burst's
own phase spacing (one UI less the quadrature error, no jitter), is positive. The
transistor gap is taken from the rising edges at the inputs of the branch that the
previous slice's final bit selected, read from its q, in the evaluation that decided that
bit, and a missing edge counts as a failure. lane.margin_error_pct is the difference of
the two worst gaps over the transistor one.

Over all compared bits of the CI run of commit ff2e409, on the closed-loop design, the
model's gap lay 0.5 to 0.8 ps above the transistors' on average (1.5 ps at ss_cold). The
switched track-and-hold's aperture and the converter's missed fraction of the input's
motion, now both in the table, take that to +0.2 to +0.5 ps (+1.2 ps at ss_cold),
recomputed on that run's data with design runs of the new decks. The rest is not traced,
and the bias per slice and previous bit has not been measured on the unrolled DFE.

Results
-------

The tables of this section are the last CI run's, made on the closed-loop design (one
dfe_delay and one arbiter a slice), and the next sign-off run replaces them. All figures
below come from the sign-off run of ``.ci/run`` on commit d1f6dfd (2026-12-22) in a fresh
clone with an empty HOME. Each row names the
figure as its bench prints it, and its source. Transistors means the schematics in ngspice
with the lane's draw, model means the link model built from that run's block figures at
the same corner, RTL means the training logic in Icarus around that model, and layout
means the routed logic of the flow bench. A blank cell is a corner at which the row is not
held. The logic and flow benches have no corner, and their figures stand in the tt column.
The lane compares one burst of 256 to 272 bits, which proves no low error rate. In
this run the bits compared start 2.5 ns after the first bit of the burst. The lane bench
now counts them from the first bit.

.. csv-table::
   :header-rows: 1
   :widths: 28 12 10 10 10 10 10 10

   Figure, Source, tt, ss_hot, ss_cold, ff_cold, ff_hot, Limit
   **Lane at 16 Gb/s**, , , , , , , 
   PRBS7 errors (lane.errors), transistors, 0, 0, 0, 0, 0, 0
   bits compared (lane.bits), transistors, 272, 272, 272, 272, 272, at least 256
   "energy per bit, pJ (lane.energy_pj_per_bit)", transistors, 0.096, 0.079, 0.078, 0.120, 0.119, at most 0.6 at tt
   "worst gap at the phase detector, ps (lane.worst_gap_ps)", transistors, 5.51, 6.06, 4.82, 2.73, 5.21, 
   "worst gap of the model, ps (lane.model_worst_gap_ps)", model, 5.06, 5.25, 4.20, 4.16, 4.85, 
   "model agreement, % (lane.margin_error_pct)", model and transistors, 8.0, 13.3, 12.9, 52.2, 7.0, at most 20
   **Lane at 18 Gb/s**, , , , , , , 
   PRBS7 errors (lane18.errors), transistors, , , , , , 0 (stretch)
   bits compared (lane18.bits), transistors, , , , , , 
   "energy per bit, pJ (lane18.energy_pj_per_bit)", transistors, , , , , , 
   "worst gap at the phase detector, ps (lane18.worst_gap_ps)", transistors, , , , , , 
   "worst gap of the model, ps (lane18.model_worst_gap_ps)", model, , , , , , 
   "model agreement, % (lane18.margin_error_pct)", model and transistors, , , , , , 
   "timing margin at an estimated 1e-12, UI (lane18.margin_ui)", model, , , , , , 
   "loop slack at 41.0 ps spacing, ps (lane18.dfe_loop_slack_ps)", transistors, , , , , , 
   "DFE midpoint skew, mV (lane18.dfe_skew_mv)", transistors, , , , , , 
   "full training from cold, ns (lane18.training_ns)", RTL, , , , , , 
   "fast wake, ns (lane18.wake_ns)", RTL, , , , , , 
   **Model at DQ 0's trained codes**, , , , , , , 
   "timing margin at an estimated 1e-12, UI (blocks.margin_ui)", model, 0.085, 0.000, 0.000, 0.000, 0.136, at least 0.15
   "residual offset of converters 0 to 3, mV (blocks.offset_mv_0 to 3)", model, "0.8, 0.7, -0.1, 1.3", "1.2, 0.2, -0.2, -0.3", "0.1, -1.9, 1.7, 2.1", "-0.6, -1.4, 1.2, -1.9", "1.8, -0.9, -1.3, -0.7", 
   "h0 and h1 at the sampling instant, mV (blocks.h0_mv, blocks.h1_mv)", model of the schematic's pulse, "42.8, 13.9", "45.5, 14.4", "45.9, 15.5", "38.2, 12.5", "38.3, 12.3", 
   **Training**, , , , , , , 
   trims 0 to 3 (blocks.trim_0 to 3), RTL, 18 17 18 14, 19 18 19 15, 20 19 19 15, 17 17 17 14, 16 16 17 13, 
   DFE code (blocks.dfe_code), RTL and model, 6, 6, 6, 6, 4, 
   deskew code (blocks.deskew_code), RTL, 32, 1, 29, 46, 24, 
   "full training from cold, ns (blocks.training_ns)", RTL, 1284, 1268, 1254, 1284, 1284, at most 4000 (stretch 2000)
   "fast wake, ns (blocks.wake_ns)", RTL, 52, 52, 52, 52, 52, at most 100
   **Track-and-hold**, , , , , , , 
   "track bandwidth, GHz (track_hold.bandwidth_ghz)", transistors, 41.5, 24.7, 27.7, 75.1, 69.9, at least 16
   "main cursor h0 at the pulse centre, mV (cursor.h0_mv)", transistors, 43.07, 46.47, 46.43, 38.45, 38.43, at least 38
   **Converter**, , , , , , , 
   "latest edge, ps (blocks.vtc_latest_edge_ps)", transistors, 65.5, 81.8, 79.3, 53.9, 55.1, at most 100
   undecided levels (blocks.vtc_undecided_levels), transistors, 0, 0, 0, 0, 0, 0
   "least gain, ps/mV (blocks.vtc_gain_ps_per_mv)", transistors, 0.370, 0.399, 0.409, 0.314, 0.283, at least 0.4
   "largest trim step within +-30 mV, mV (blocks.vtc_trim_max_step_mv)", transistors, 4.19, 3.96, 4.49, 4.39, 4.04, at most 4
   trim reversals (blocks.vtc_trim_reversals), transistors, 0, 0, 0, 0, 0, 0
   "trim reach, mV (blocks.vtc_trim_range_mv)", transistors, 46.7, 41.7, 38.1, 49.0, 46.0, at least 50
   "DFE midpoint skew, worst converter, mV (blocks.dfe_skew_mv)", transistors, 1.40, 0.93, 4.82, 2.76, 0.44, at most 0.5
   "DFE midpoint skew of converters 0 to 3, mV (blocks.dfe_skew_mv_0 to 3)", transistors, "-0.07, 0.29, -1.40, 0.22", "0.93, 0.40, -0.42, 0.49", "-2.84, -0.73, -4.82, -1.22", "-0.55, -0.41, -2.76, -0.96", "0.35, 0.08, -0.11, 0.44", 
   **DFE delay**, , , , , , , 
   "range through the slice, ps (blocks.dfe_range_ps)", transistors, 8.07, 9.40, 9.54, 6.86, 7.06, at least 6
   "smallest step, ps (blocks.dfe_min_step_ps)", transistors, 0.71, 0.63, 0.58, 0.76, 0.78, at least 0
   "loop slack at 48 ps spacing, ps (blocks.dfe_loop_slack_ps)", transistors, 1.90, -6.90, -11.58, 8.88, 14.16, at least 0
   "select's slack at the switch gates, ps (blocks.dfe_loop_select_slack_ps)", transistors, -2.29, -13.07, -17.07, 6.06, 11.97, 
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
   "worst residual offset, mV (offset.residual_mv)", transistors, , 3.68, 4.05, , , at most 12
   **Logic**, , , , , , , 
   failed cases of the logic bench (logic.failures), RTL, 0, , , , , 0
   calibration time-out flagged (logic.timeout_flagged), RTL, 1, , , , , at least 1
   outputs unknown after reset (logic.unknown_outputs), RTL, 0, , , , , 0
   **Logic layout (routed)**, , , , , , , 
   "worst setup slack of slow and fast, ns (flow.setup_slack_ns)", layout, 0.0948, , , , , at least 0
   "worst hold slack of slow and fast, ns (flow.hold_slack_ns)", layout, 0.0228, , , , , at least 0
   routing violations (flow.violations), layout, 0, , , , , 0
   **CPU seconds**, , , , , , , 
   blocks bench, , 767, 750, 867, 775, 749, 
   lane bench, , 1269, 1195, 1373, 1309, 1269, 
   offset bench, , , 1285, 1336, , , 
   logic bench, , 36, , , , , 
   lane18 bench, , 750, , , , , 
   flow bench, , 6929, , , , , 
   strobe_wake bench, , , , 168, , 183, 

signoff's verdict on this run was SIGNOFF OPEN, with every failed row on the pending list
(Rows not met). The four planted faults were caught. With the PMOS switch of the
track-and-hold left at 2 fins the track bandwidth fell to 16.6, 7.7, 5.6, 41.6 and 43.2 GHz, and with the hold
capacitor entered as 30 fF the main cursor fell to 37.1, 34.0, 33.7, 36.4 and 36.0 mV (tt, ss_hot, ss_cold,
ff_cold and ff_hot). The logic fault keeps the DFE code through a retraining and fails the
retraining case. The layout fault enters the Gray pointer bound in ns, and the flow's
setup slack fell to -0.153 ns. The lane deck took 1.49 to 1.73 CPU s a bit at 2 ps at every
corner. signoff's spec checks took 3167 s and its faults 1364 s, and ``make check``
took 4572 s (76 minutes) on 8 cores.

Each corner's eye and bathtubs at DQ 0's trained codes (model) are in doc/eye_tt.png,
doc/eye_ss_hot.png, doc/eye_ss_cold.png, doc/eye_ff_cold.png and doc/eye_ff_hot.png, from
each corner's lane bench of the same run. doc/pulse_response.png, doc/vtc_transfer.png and
doc/training_trace.png come from its tt lane bench, and doc/channel_loss.png from the
channel model. The doubled wire loads and the crossed corners below were run on the cells
of commit e84b3c7 and were not run again on the present converter, DFE delay and phase
detector.

Offset trim over mismatch
-------------------------

The offset bench (bench/offset.py, rows offset_residual and offset_runs at ss_hot and
ss_cold) builds 64 converters, each a track-and-hold, vtc, both dfe_delay branches at DFE
code 0 and the phase detector with the deserializer's clock load, each with its own draw
of 15 mV sigma delvtrand on every device (seeds maywake-offset-0 to maywake-offset-63). It
trims each as the sequencer does, coarse and then fine. The trim search (code 0, then
five halvings of [low, high], low kept when the decision there is the first and the one
at high is not) runs on branch 0's decisions with the input at V_TT and every fine value
at 0. Each branch's fine search then runs over -15 to +15 at the kept code, both branches
in the same evaluations, since one branch's fine value moves the other's gap by at most
0.115 ps (DFE delay). Each branch's threshold after
the fine step is read from its gap at V_TT over its gain, taken on two held levels near
V_TT, and the coarse residual likewise from branch 0 at fine value 0. The bench prints the
worst residual after the fine step over all branches (offset.residual_mv), the coarse
residual, the largest fine value that a branch needs and the count of fine time-outs. A
converter that cannot be trimmed keeps code 16 and counts with its untrimmed offset, and a
branch whose fine search times out keeps 0 and is read over far levels.

Four converters at ss_cold on the cells of commit 6617a5b (design run, transistors,
schematic, the converters' own draws, 196.2 CPU s in nine decks) gave a worst residual
after the fine step of 1.14 mV (converter 2, branch 0), a coarse residual of 3.84 mV, a
largest fine value of 8 of 15, 0.71 mV rms and no time-out. The 64 converters have not
been run on these cells. With about 2.3 times the devices of the closed-loop converter a
converter-period costs 2.3 times as much, so the 64 would take about 3100 CPU s at ss_cold
(estimate from four converters on the stage-1 cells), against 1337 CPU s in the CI run of
commit d1f6dfd.

.. csv-table:: Design runs of commit 204a184, closed-loop converter (transistors, schematic)
   :header-rows: 1

   Corner, Converters trimmed, Kept codes, Worst residual (mV), Worst converter, RMS residual (mV), CPU s
   ss_hot, 64 of 64, 2 to 28, 3.60, 47, 2.18, 2556
   ss_cold, 64 of 64, 3 to 28, 4.76, 23, 2.37, 2664

On the closed-loop converter with 0.12 fF trim units the CI run of commit d1f6dfd trims
all 64 converters at both corners, within 3.68 mV at ss_hot and 4.05 mV at ss_cold, in
1285 and 1337 CPU s, and the CI runs of commits ea17ccf and ff2e409 gave the table's worst
residuals on the earlier converter, in 2530 and 2542 CPU s and in 1063 and 1108 CPU s.
The trim search keeps the lower of the two codes that straddle the threshold, so every
coarse residual lies on one side of zero, within one trim step. The limit is 12 mV.

Doubled wire loads
------------------

No analog block is drawn on this kit, so every local net carries the estimated 0.15 fF of
wire (times cscale). ``make wire-loads`` runs the blocks, lane and short track-and-hold
benches at tt, ss_hot and ss_cold with 0.3 fF, and scripts/wire_loads.py writes the full
table to doc/wire_loads.rst (Margins with doubled wire loads). The nominal figures are
those of the development sign-off run of commit e84b3c7, and the doubled ones come from
``make wire-loads`` on the same cells (commit 204a184 and its Makefile change). Both are
transistors, schematic, with the lane's draw, and their bits compared start 2.5 ns after
the first bit of the burst.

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
simulation steps in whole picoseconds. Errors count from the first bit, and the gaps
are read from 2.5 ns after it, past the pipeline. The burst is 305 bits, so that as many
word periods follow that wait as at 16 Gb/s.

In the CI run of commit d1f6dfd the bench lane18 stopped in the skew deck of slice 0,
whose step fell too small at 2 ps; the next commit repeats such a slice deck at 1 ps, as
the lane deck does, and that deck then runs (design run of the stopped deck at 1 ps). The
figures that follow come from the bench lane18 of the CI run of commit ff2e409, on the
earlier converter and phase detector (transistors and model as at 16 Gb/s); a development run of the same bench at tt on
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
With the offset search's wider counters the flow bench of the CI run of commit d1f6dfd
gives a worst setup slack of 0.095 ns, a worst hold slack of 0.023 ns and no routing
violation, in 6929 CPU s.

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

These routed figures are those of the closed-loop design's logic. The logic of the
loop-unrolled DFE (the fine step, the branch DFE codes, FORCE and MOVE) grew to 52,560
cells in Yosys (``read_slang; synth -top maywake_logic; stat``, the count that
tests/test_rtl_synth.py prints) against 27,431 before it, and was brought back to 33,744
cells with the same records in the logic bench (design notes, Loop-unrolled DFE). It has
not yet been through the routed flow.

Short flow bench
~~~~~~~~~~~~~~~~

The bench flow_early (``python3 flow/run.py --stop cts``) runs the same flow up to
clock-tree synthesis and times the design there on the placement's estimated parasitics,
at the slow and the fast Liberty corner. Its row flow_early_crossings takes the worst slack
of the clock-domain crossings' maximum-delay paths alone (OpenSTA's path group "path
delay"), at least 0 ns. The whole setup slack cannot be the row, because after clock-tree
synthesis a clk path (a FIFO read pair into the sequencer's count of ones) misses by
0.0137 ns at the slow corner, which the routed flow's repair closes (0.09 to 0.13 ns of
routed slack).

The layout fault (tests/faults/layout_gray_bound_ns.patch, a deliberate test bug applied
to a copy) enters the Gray pointer bound as 1, one ck1g period in ns, where the
constraints are in ps, and aims at flow_early_crossings. On the RTL of commit 7d4718c
(design run with ``NUM_CORES=2``) the short flow took 305 CPU s and gave crossing slacks of
+0.5435 ns (slow) and +0.9307 ns (fast), and the patched copy -0.1350 and -0.0602 ns, so
the fault is caught in about 310 CPU s against about 6300 for a routed flow. In the CI run
of commit d1f6dfd, before the short bench, the setup slack of the routed patched copy fell
to -152.3 ps at the slow corner and -67.7 ps at the fast one, and flow_setup caught it.

Departures from the specification and the plan
----------------------------------------------

Loop-unrolled DFE
   The specification's DFE is a 1-tap time-domain DFE, one 3-bit switched-load delay after
   each converter whose loads the previous slice's decision selects, so that decision must
   reach the next slice's loads within one phase spacing (a closed loop). Maywake unrolls
   the tap. Each converter drives two dfe_delay branches whose prev is tied, branch 0 with
   its code on the L path for a previous 0 and branch 1 with its code on the H path for a
   previous 1, and each branch has its own arbiter. A 2:1 select by the previous slice's
   final bit passes one of the two decisions, and a latch transparent in the slice's own
   track phase holds it. The codes are then static, and what must fit in time is the
   select's slack into the next slice's latch. The closed loop could not be made to fit at
   the slow corners. At ss_cold a bit 7.03 mV from its threshold reaches q 80 to 87 ps
   after its phase (60 ps for an 80 mV bit), against about 76 ps (the 48 ps spacing and the
   next slice's earliest edge) that a closed loop allows, after eight recorded attempts on
   the closed loop (faster arbiters, outputs off the arbiter nodes, a limit on the earliest
   edge, smaller reset devices), and the CI run of commit d1f6dfd gave -6.9 ps at ss_hot
   and -11.6 ps at ss_cold (Design review of the plan, Fourth round, R25; design notes,
   Rows still open, dfe_loop_slack). The unrolled form doubles the dfe_delay cells and
   arbiters, and the second branch and the fine loads make the latest edge about 8 ps
   later at ss_cold (DFE delay).

Fine trims on the DFE branches
   The specification's DFE delay has only its 3-bit code, and the converter only its 5-bit
   offset trim. Maywake adds to each dfe_delay a signed fine trim on time, a sign and four
   binary bits of gate load on the H or the L path (-15 to +15 steps). The sequencer
   searches it for each branch with the select forced to that branch, and software moves
   it at the dfe step. The 5-bit trim leaves up to about 2 mV (half its 3.5 to 4.5 mV
   step), and in the closed-loop design one DFE code shared by the four slices put the
   midpoint of a slice's two thresholds 0.4 to 4.8 mV off on a curve steeper on one side,
   while the margin at tt needs each slice within about 0.5 mV (Design review of the plan,
   Fourth round, R26 and R31). The fine trim brings with it the registers FORCE, FINE,
   MOVE, FINE_TIMEOUT and FINE_SATURATED and the fine step of the training.

Converter trim by switched capacitors
   The specification and "A time-domain receiver for V_TT-terminated signalling with
   relaxed impedance matching" (Section II.1) trim the converter's offset on inverter
   strength. Maywake trims it by switched capacitors on a sampled reference instead.
   VREF is sampled onto about 20 fF, and binary plates of 0.12, 0.24, 0.48, 0.96 and 1.92 fF
   (times cscale) beside a 1.92 fF centring plate shift it after the sampling window
   closes, so that code 16 leaves it where it was sampled. The input-referred step is
   then a ratio of capacitors times vdd, about 4.2 mV a code at tt, and the trim is
   monotonic by construction. A trim of switched widths, loads or currents on the
   converter's weak-inversion nodes moved the threshold in proportion to nkT/q, 1.6
   times more at 105 C than at -40 C, and its binary legs lost monotonicity under the
   lane's draw. The plan accepts this trim with a unit of at least 0.1 fF, code 16 as
   its zero and the sampled reference's kickback matched on the input side, which the
   cell as built meets (Converter under Redesign for the slow corners in the design
   notes).

Arbiters without a separate SR latch
   The specification's phase detector restores NRZ with an SR latch, which the plan
   places after each arbiter. In Maywake each arbiter's NAND pair holds its branch
   decision, because its nodes reset only when both inputs are low, and b0 and b1 are
   taken straight from its nodes. On the closed-loop cell a NAND latch with output
   inverters settled 40 ps after the winning edge, and outputs buffered through three or
   four stages cost 7 to 10 ps. The latch after the select belongs to the unrolled DFE and
   holds the final bit for the deserializer and the next slice's select.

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
   cycles, within the plan's 770.

Tracking check by counts, with a walk
   A tracking check that must see the decision toggle between adjacent codes fails when a
   converter's threshold lies within the noise of 0 mV at one of the two final codes,
   because the majority decisions at both codes then often agree (2 of 32 converters
   timed out on the first logic). The check counts 64 decisions at each of the two codes
   (32 in the fine step, whose steps lie closer than the noise), keeps the code whose count
   is nearer half when the two counts lie on either side of half within an eighth of the
   decisions, and otherwise walks the pair one code towards half. The offset step takes 91
   cycles (107 with one walk) and the fine step 164 in the logic bench on the provisional
   table (Training sequence).

Rows not met
------------

Each row below was on signoff/pending after the CI run of commit d1f6dfd, made on the
closed-loop design, with its figure from that run and at least three recorded attempts in
the design notes (Rows still open). Design runs of the loop-unrolled DFE give the figures
named in the reasons, and the next sign-off run replaces the table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 28 42

   * - Row
     - Limit
     - Figure (source)
     - Reason
   * - timing_margin
     - at least 0.15 UI
     - 0.085 at tt, 0.136 at ff_hot, 0 at the other corners (model)
     - At tt and ff_hot the effective offset decides (trimmed residual and the DFE
       midpoint's skew, up to 1.8 mV), against about 0.16 UI at tt and 0.21 UI at the fast
       corners with no offset. At ff_cold the four converters' eyes overlap only at deskew
       codes 10, 11, 47 and 48 (0.143 UI), and the training kept code 46. At ss_hot and
       ss_cold the loop slack is negative and the 60 ohm termination closes the eye even
       with an ideal tap. A design run of the blocks bench on the unrolled DFE at tt gave
       0.138 UI on the placed thresholds.
   * - dfe_loop_slack
     - at least 0 ps
     - -6.9 at ss_hot, -11.6 at ss_cold (transistors, closed loop)
     - With the first slice's bits 7.03 mV from its threshold, a small bit was decided
       87.8 ps after its phase at ss_cold, against the next slice's earliest edge 28.2 ps
       after its own. The loop-unrolled DFE replaces the closed loop, and the row is now
       the select's slack, 68.06 ps at ss_cold and 102.45 ps at tt in design runs of the
       loop deck (Select's slack).
   * - dfe_midpoint_skew
     - at most 0.5 mV
     - 1.40 at tt, 0.93 at ss_hot, 4.82 at ss_cold, 2.76 at ff_cold (transistors, closed
       loop)
     - The trim balances the edges' times behind the pairs, so the draw on the converter,
       dfe_delay and the phase detector leaves the trained threshold on the shoulder of a
       curve that is narrowest at the cold corners. With the fine trims the row is the
       midpoint of each slice's two placed branch thresholds, 0.98 mV at tt in a design run
       of the blocks bench, where the model's branch 0 threshold at its DFE code lay 1.3 to
       1.8 mV below the placed one.
   * - model_agreement
     - at most 20 %
     - 52.2 % at ff_cold (model and transistors)
     - On the run of commit 1b5ffce the worst bit was the same on both sides, and a slice
       deck held at the model's level gave the model's gap within 0.13 ps while the lane
       gave 1.1 to 1.3 ps less. The shortfall lies in the lane alone and is not traced.
   * - vtc_gain
     - at least 0.4 ps/mV
     - 0.283 to 0.399 (transistors)
     - The pair's ramp sets the gain and the clamp the latest edge. A slower ramp with a
       later clamp gave slice 0 0.396 ps/mV at ff_hot for a latest edge of 96.2 ps at
       ss_hot (design run).
   * - vtc_trim_step
     - at most 4 mV
     - 4.19 at tt, 4.49 at ss_cold, 4.39 at ff_cold, 4.04 at ff_hot (transistors)
     - Every code is measured directly. The steps are largest where the threshold lies
       below 0 mV and the gain falls, and 3.5 to 4.2 mV next to the zero.
   * - vtc_trim_range
     - at least 50 mV
     - 46.7, 41.7, 38.1, 49.0 and 46.0 at tt, ss_hot, ss_cold, ff_cold and ff_hot
       (transistors)
     - The row counts the converter's own offset, and larger units fold the transfer at
       the far codes at ss_cold.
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

Of the rows that came with the unrolled DFE, fine_range (at least 12 mV) is missed in
every design run: 9.13 mV at tt in the design run of the blocks bench (the lane's draw),
and 10.1 and 10.2 mV at ss_hot and ss_cold at the converter's gain in the design deck of
one slice (nominal devices). The fine step in picoseconds varies little over the corners,
while the converter's gain at its threshold falls from 0.546 ps/mV at ss_cold to 0.402 at
ff_hot, and the unit is sized for at most 1 mV at ff_hot (DFE delay). fine_step (0.956 mV) and fine_monotonic (no reversal) are met in the
same run at tt.

Not built or not run
--------------------

- The loop-unrolled DFE has not been through a sign-off run. Its figures come from design
  runs: the blocks and lane benches at tt, the loop deck at tt and ss_cold, the offset
  bench on four converters at ss_cold and a design deck of one slice at the five corners.
  The lane bench at tt on its cells carried 272 bits without error (the design run
  recorded in tb/blocks_tt.json).
- The calibrated termination and its zq step are not built, so the termination is 50 ohm
  times rscale, 60 ohm at the slow corners. A zq step with its 64-cycle time-out would
  take the training with every time-out to 1964 cycles (3.93 us).
- The deskew step still centres each DQ's widest passing window. The hold after the window
  in which software picks the code where the narrowest slice's eye is widest (Design
  review of the plan, Fourth round, R32) is not built, nor is a second pass of the fine
  moves after deskew.
- With the fine trim at the end of its range the latest edge reaches 103.0 ps at ss_hot in
  the design deck of one slice, and the row vtc_latest_edge does not hold fine values
  other than 0.

- No LVS or DRC was run on the routed logic: the flow's ``make lvs`` fails as installed,
  and its KLayout DRC was not run. The routing violations are the detailed router's own
  count.
- At 18 Gb/s the model's eye is closed, and on the 18 Gb/s model the training flags DQ 1's
  word alignment and the fast wake (Lane at 18 Gb/s). Its row is a stretch row.
- Block characterisation takes 749 to 867 CPU s a corner in the CI run of commit d1f6dfd
  (394 to 413 in that of commit ff2e409, before every trim code was measured directly)
  against the plan's 300. The slice, deskew and
  strobe decks cannot be shortened further without moving a figure.
- The lane deck takes 1.49 to 1.73 CPU s a bit at 2 ps at every corner in the CI run of
  commit d1f6dfd against an aim of 1. A 3 ps step also runs, but moves the gaps by up to 0.8 ps.
- The offset bench takes 1063 and 1108 CPU s at the slow corners against an aim of a few
  CPU minutes, because each converter's seven decks start unpowered and spend most of
  their periods on warm-up and tail.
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
