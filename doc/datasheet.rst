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
     - N-type and P-type dynamic amplifiers on the held input and on VREF, output inverters
       with binary-weighted trim legs on the slow ramps, and a NAND aligner that makes both
       outputs rise on the first arrival
   * - dfe_delay
     - two inverters a path; the first node carries 1, 2 and 4 units of NMOS-gate load,
       each behind a transmission gate on the code bit and one on prev (H path) or prevb
       (L path)
   * - phase_detector
     - cross-coupled NAND arbiter whose nodes reset only when both inputs are low, driving
       q and qb directly, with a weak keeper
   * - deserializer
     - four TSPC flops shifting on phb[k] and four TSPC flops loading on a buffered ck1g,
       with keepers on the dynamic nodes
   * - strobe_receiver
     - five pseudo-differential inverter stages with cross-coupling, per-leg sleep
       switches, and a gate latch transparent while the strobe is low
   * - deskew_delay
     - two cross-coupled lines of 18 inverters with switched NMOS-gate loads, binary for
       the low four bits and three thermometer units for the top two
   * - phase_divider
     - two-latch Johnson counter on clk_p and clk_n, a two-flop reset release on falling
       clk_p, divide-by-four to ck1g, and the phase buffers

Training logic and link model
-----------------------------

Neither is built yet. They must keep these rules, each of which answers a case of the
design review:

* The sequencer, the registers, en and gate run on a free-running 500 MHz clk, never on a
  clock derived from ck1g.
* Each DQ's 16 bits cross from its own ck1g into clk through an eight-entry FIFO with
  synchronised Gray pointers, held in reset while the gate is closed, and the eight DQs
  are read together once each holds a full word. The logic bench sweeps the strobe
  latency and the ck1g phase over one clk period.
* Every gate opening, a fast wake included, happens during a static strobe preamble, and
  the number of strobe cycles before the first bit is fixed. The logic bench sweeps the
  gate edge over one strobe period with SLIP retained.
* The deskew code changes only while the gate is closed, and the gate stays closed for
  2 ns after each write.
* Every DFE code is 0 during the offset search and is written after it.
* The model cancels h1 only for a decision that reaches the next slice's loads in time,
  with the loop delay measured at the same corner.
