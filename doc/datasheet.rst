Maywake receive lane
====================

Maywake receives one single-ended DQ at 16 Gb/s beside a forwarded 8 GHz differential
strobe on a V_TT-terminated line, and delivers 16 bits on a 1 GHz clock. The lane is a
quarter-rate time-domain receiver. Four track-and-holds sample the line, and each held
voltage is converted to the time gap between two rising edges by a voltage-to-time
converter (VTC) with N- and P-type dynamic amplifiers and a 5-bit offset trim. A 1-tap DFE
acts on that gap by loading one edge's path, selected by the previous slice's decision,
and a phase detector with an SR latch turns the earlier edge into an NRZ bit. The
technique follows the letter "A time-domain receiver for V_TT-terminated signalling with
relaxed impedance matching" (Section II), with the track-and-hold ahead of the VTC as in
its Section II.3.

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
     - received data, terminated inside by 50 ohm to vtt and loaded by the 150 fF pad
   * - dqs_p, dqs_n
     - in
     - forwarded strobe, 8 GHz, each leg terminated like dq
   * - vref, vtt
     - supply
     - 0.35 V reference of the converters, and the termination supply
   * - en
     - in
     - strobe path enabled; low puts the strobe receiver to sleep
   * - gate
     - in
     - strobe gate; while low the clocks are held and the divider is in reset
   * - trim0_4 .. trim3_0
     - in
     - offset trim of each slice's VTC, offset binary, 16 is zero
   * - dfe2 .. dfe0
     - in
     - DFE code, shared by the four slices
   * - deskew5 .. deskew0
     - in
     - deskew code; change it only while gate is low
   * - data15 .. data0
     - out
     - 16 bits, data0 the oldest, valid from about 50 ps after the rising edge of ck1g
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
track-and-hold tracks while ph[k] is high and samples on the falling edge. Its VTC
evaluates while phb[k] is high, its DFE loads follow the decision of slice k-1, and its
deserializer captures the decision on the next rising edge of phb[k] and presents four
bits on each rising edge of ck1g. ck1g rises about half a UI after ph1, so that at each
of its edges the four deserializers hold bits of one group.

The divider leaves reset on the second falling edge of the gated, deskewed clock after
the gate opens. The gate must open while the strobe is static (a driven preamble, p low
and n high), so that the word boundary is the same for every burst at a given deskew
code. The strobe then toggles for eight cycles before the first bit.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Circuit
   * - track_hold
     - CMOS transmission gate of 12 + 12 fins and 3 fF, plus the VTC input gates
   * - vtc
     - an N pair in weak inversion whose 3-fin tail limits its current and sets the ramp,
       a P pair that sets the earlier edge at large negative inputs, a clocked stacked
       discharge that bounds the late edge, and a NAND aligner that makes both outputs rise
       on the first arrival; the reference side takes VREF sampled onto about 5 fF, which
       the 5-bit trim shifts by switched capacitors (about 3.5 mV a code)
   * - dfe_delay
     - two inverters a path; the first node carries 1, 2 and 4 units of NMOS-gate load,
       each behind one PMOS switch whose gate takes prevb (H path) or prev (L path)
       through a transmission gate while its code bit is on, so that the code adds no load
       to the path that prev does not select
   * - phase_detector
     - cross-coupled NAND arbiter whose nodes reset only when both inputs are low, driving
       q and qb directly, with a weak keeper
   * - deserializer
     - four TSPC flops shifting on phb[k] and four TSPC flops loading on a buffered ck1g,
       with keepers on the dynamic nodes
   * - strobe_receiver
     - a passive input equaliser, five pseudo-differential inverter stages with
       cross-coupling, per-leg sleep switches, and a gate latch transparent while the
       strobe is low
   * - deskew_delay
     - two cross-coupled inverter lines whose NMOS loads have their gates on the line nodes
       and their drains and sources on plates that the code drives (switched-plate loads),
       binary for the low three bits and seven thermometer units of four nodes for the top
       three
   * - phase_divider
     - two-latch Johnson counter with cross-coupled clock inputs, a reset release on the
       second falling clk_p edge, divide-by-four to ck1g, and one output inverter a phase;
       in reset ph2, ph3, phb0 and phb1 are high and the other phases low

Offset trim over mismatch
-------------------------

The offset bench (bench/offset.py, rows offset_residual and offset_runs at ss_hot and
ss_cold) builds 64 converters, each a track-and-hold, vtc, dfe_delay at code 0 and phase
detector with the deserializer's clock load, each with its own draw of 15 mV sigma
delvtrand on every device (seeds maywake-offset-0 to maywake-offset-63). It trims each by
the sequencer's own search (code 0, then five halvings of [low, high], low kept when the
decision there is the first and the one at high is not) on the transistors' own
decisions with the input at V_TT, then finds the input-referred threshold at the kept code
on held levels. A converter that cannot be trimmed keeps code 16 and counts with its
untrimmed offset.

.. list-table:: Design runs of commit 204a184 (transistors, schematic)
   :header-rows: 1

   * - Corner
     - Converters trimmed
     - Kept codes
     - Worst residual (mV)
     - RMS residual (mV)
     - CPU s
   * - ss_hot
     - 64 of 64
     - 2 to 28
     - 3.60
     - 2.18
     - 2556
   * - ss_cold
     - 64 of 64
     - 3 to 28
     - 4.76
     - 2.37
     - 2664

The search keeps the lower of the two codes that straddle the threshold, so every residual
lies on one side of zero, within one trim step; the limit is 12 mV.

Doubled wire loads
------------------

No analog block is drawn on this kit, so every local net carries an estimated 0.15 fF of
wire (times cscale). `make wire-loads` runs the blocks, lane and short track-and-hold
benches at tt, ss_hot and ss_cold with 0.3 fF and writes how each margin moves to
doc/wire_loads.rst (Margins with doubled wire loads), generated by scripts/wire_loads.py.
The nominal figures are those of the development sign-off run of commit e84b3c7, and the
doubled ones come from `make wire-loads` on the same cells (commit 204a184 and its
Makefile change; transistors, schematic, the lane's draw).

- tt and ss_hot: the lane still carries the burst without error (0 in 272 and 0 in 256
  bits). The converter's latest edge moves from 64.5 to 71.8 ps and from 80.7 to 92.0 ps,
  its gain from 0.364 to 0.390 and from 0.399 to 0.449 ps/mV, the DFE range from 8.2 to
  9.1 and from 9.7 to 10.1 ps, and the deskew range and step by under 0.3 ps. The loop
  slack at 48 ps falls from +6.6 to -0.3 ps at tt and from -4.4 to -13.0 ps at ss_hot, so
  at tt the model's eye goes without the DFE and its margin falls from 0.095 to 0 UI. The
  track bandwidth falls by about 6 % and h0 by under 0.1 mV.
- ss_cold: the run failed. Slice 0's transfer curve folds by 0.5 ps between -80 and
  -70 mV and slice 1's is flat there, which the blocks bench refuses as not monotonic, so
  there is no corner table, no training and no lane run. The deskew range (109.9 ps),
  step (2.0 ps), track bandwidth (25.9 GHz) and h0 (46.3 mV) were measured.
- The phases' quadrature error at tt is 2.09 ps and the deskew output's duty-cycle error
  reaches 5.4 ps at ss_hot, against 2.06 and 4.64 ps with the nominal loads.

Training logic
--------------

The logic (rtl/, top ``maywake_logic``) serves eight DQs from one strobe. The sequencer,
the register block, en and gate run on clk, a free-running 500 MHz word clock, and never
on a clock derived from ck1g. Each DQ's 16 bits cross from its own ck1g into clk through an
eight-entry FIFO of 16-bit entries with synchronised Gray pointers, held in reset while
the gate is closed. The eight DQs are read together, two entries at a time, once each holds
a full 32-bit word. Reset (rst_n) is asynchronous and active low.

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
     - 0 start_cold, 1 start_fast, 2 sleep (write 1 to act, read 0); 3 dfe_hold (the dfe
       step waits for a write of DFE)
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

A cold training is started by writing start_cold with dfe_hold set. Software reads the
trained trims when STATUS shows the dfe step, computes the DFE code from the model's pulse
response on those trims (the link model's rule below), and writes DFE, which releases the
sequence. The steps run as follows.

.. list-table:: Training sequence (clk cycles of 2 ns)
   :header-rows: 1
   :widths: 12 62 13 13

   * - Step
     - Action
     - Budget
     - At tt
   * - wake
     - assert en, wait the settle count, open the gate
     - 16
     - 16
   * - offset
     - every DFE code held at 0, DQ released to V_TT; per converter a binary search of the
       5-bit trim on the decisions, then a tracking check over 32 decisions at each of the
       two last codes, keeping the code whose count of ones is nearest half; a converter
       that never toggles times out (128 cycles) and is flagged in CAL_TIMEOUT
     - 80
     - 92
   * - dfe
     - software writes the DFE code
     - 2
     - 5 (software read and write)
   * - deskew
     - close the gate, write the code, reopen, for every code; coarse sweep of the 64
       codes in steps of 2 on PRBS7 with a self-synchronising checker of 128 bits a code,
       one fine test at each edge of the widest passing window, then its centre; a DQ
       that delivers no word within 24 cycles fails that code, so a silent DQ cannot stall
       the byte, and a DQ with no passing window is flagged in FLAGS
     - 770, time-out 1600
     - 508
   * - align
     - find the bit slip that puts the first bit of the burst's frame word (0x000000FF)
       at bit 0
     - 32
     - 11
   * - fast wake
     - wake with the retained codes, then one checked frame word; a failed check sets
       fast_wake_failed
     - 40
     - 26

The "At tt" column is DQ 0's trace of the cold training and fast wake on the tt model of
the sign-off run of commit 90f4274 (doc/training_trace.png). A full training takes 634
cycles (1268 ns) from the write of start_cold and a fast wake 26 cycles (52 ns), against
4 us and 100 ns. The offset step takes 92 cycles against its budget of 80 because of the
tracking check's 32 decisions at each of the two last codes, and stays inside its
128-cycle time-out. The coarse step is 2 codes rather than 4, because with steps of 4 an open eye passed every
coarse point on some DQs and the windows one UI apart merged. Every gate opening, a fast
wake included, falls in a static strobe preamble (p low, n high), and the strobe toggles a
fixed number of cycles before the first bit, so the divider's reset release and the word
boundary repeat whatever the phase of clk to the strobe. The deskew code changes only
while the gate is closed.

Logic bench
~~~~~~~~~~~

tb/ closes the training around the link model in cocotb on Icarus. The model's ``Byte``
is the analog front end of eight DQs: DQ 0 carries the lane's own draw, and DQs 1 to 7
carry seeded extra converter offsets (8 mV rms) and strobe skews (within 20 ps). Each DQ's
ck1g runs only while en is high and the gate is open, after a strobe latency. The model
is built from tb/blocks_tt.json, the corner table that the blocks bench wrote at tt (its
``run`` field names the run). The bench (``python3 tb/logic_bench.py``, the signoff bench
logic) runs these cases and prints the failed ones as listed misses:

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

The deskew reference is the window that the logic's own check can see, because at tt the
model's eye is closed at 1e-12 on some converters (see Results), which is the margin's
shortfall, not the logic's. A reset test in Icarus (tb/reset_tb.sv) drives every input,
applies reset and counts the output bits that are X or Z. Yosys synthesises rtl/ with
read_slang in ``make test``, which fails on a latch or on a warning that is not explained
in rtl/synth_waivers.txt.

Link model
----------

The link model (model/maywake) reads the corner table that the blocks bench writes at the
same corner (blocks.json). It holds the pulse responses at the track-and-hold output of
the victim and both aggressors, each converter's transfer curve at trim 16 and its
threshold at every trim code, the DFE shift of each converter at every code, the deskew
table with its lost and shrunk codes, the strobe path's per-phase sampling instants,
insertion delay, duty-cycle and quadrature errors, and the DFE loop slack. All of these
are measured on the schematic with the lane's mismatch draw.

The statistical eye of each converter is built at its sampling instant. The cursors are
half the single-bit response at that instant plus whole UIs, for symbols of plus and minus
one. The distribution of the held voltage for each sent bit is the convolution of the
two-point distributions of every other victim cursor and every aggressor cursor, with
1 mV rms Gaussian noise. The threshold is the converter's residual offset at its trim
code. The DFE moves the threshold by its measured shift, taken back to the input through
the converter's own curve, so a quantised code leaves a residual h1, and only where the
loop slack at that corner is positive. The BER at each instant is the mean over both bits
of the probability of crossing the threshold, and is convolved in time with 1.5 ps rms
Gaussian jitter. The eye width at an estimated BER of 1e-12 is the width of the run of
instants around the trained sampling instant where the BER is below 1e-12, and
blocks.margin_ui is the least of the four converters. A rate from the model is an
estimate, under these noise and jitter figures.

The DFE code that software writes is found from each converter's measured curve. At each
code, the converter's thresholds after a 0 and after a 1 are its trained threshold moved by
the code's measured shift, taken back to the input through its own curve, and half their
distance is the h1 that the code cancels on that converter. The four slices share one code,
so the code chosen is the one that leaves the least residual h1 on the worst converter. A deskew code whose pulses were lost or
shrunk (high time under 80 % of the half period) in the block measurement fails in the
model with a BER of 0.5.

The lane bench compares the model with the transistors over one burst. For every compared
bit, the model's gap at the phase detector's inputs is the converter's curve at the held
voltage from every bit of the victim and both aggressors, less the curve at its trimmed
threshold, with the DFE shift by the previous bit. The transistor gap is taken from the
rising edges at the phase detector's inputs in the evaluation that decided that bit, and a
missing edge counts as a failure. lane.margin_error_pct is the difference of the two worst
gaps over the transistor one.
