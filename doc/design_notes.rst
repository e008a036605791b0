Design notes
============

Failures met while closing the lane, each with its cause and fix.

Channel
-------

Coupled victim against a single-line reference
   The victim's pulse missed a single uncoupled line's inverse FFT by 1.4 % RMS, because
   the coupled lines split the pulse into two modes. The symmetric three-line system
   decouples into modes that scikit-rf computes exactly, so the reference is now built from
   them and the error is 0.46 % of the peak.

Evenly spaced skin and dielectric branches
   Branch corners spaced evenly in frequency fitted the skin and dielectric laws to about
   10 %. The corners were chosen once by a nonlinear fit and are fixed in
   scripts/channel.py; the branch values are solved by non-negative least squares, which
   gives the same ladder on every run.

Lumped losses above 12 GHz
   Losses are lumped on every sixth section to keep the element count down, which leaves
   the ladder 1.3 dB below the reference at 20 GHz. The pulse check and the 8 GHz figures
   hold, so it was kept.

Track-and-hold
--------------

Clock skew in the first bench
   The first track_hold bench made clkb from clk through one more inverter. The late PMOS
   turn-off doubled the pedestal (13 mV at 0.44 V). Driving clk and clkb from complementary
   sources through equal drivers, as the phase buffers do, brought it to 7 mV.

Pulse stimulus that never returned low
   The pulse deck's first stimulus held the line high after its one bit, so every cursor
   read the step's height. The stimulus is now a one followed by a zero.

VTC
---

Trim after a sharp edge
   Trim legs on a NAND that followed the P path through an inverter moved the gap by about
   11 ps (35 mV). The trim legs now sit directly on the slow ramp of every amplifier node,
   against a fixed opposing device, and the output NAND is trimmed as well.

Unequal trim ranges
   With the centring unit in both stages, codes 0 and 31 left the weak side with B and B+1
   legs, so the two ends of the range differed. The centring unit is now in the first
   stage only.

Late edges at the slow corner
   With 1-fin output legs out_h never rose within the evaluation at code 0, and at ss_cold
   the P path put out_h at -60 mV into the next cycle. The output legs are 3 fins and the
   P pair and tail were enlarged.

Operating point at -40 C
   The operating point does not converge at -40 C when the converter starts in reset. The
   block bench starts the clock in evaluation; the lane deck ramps the supply from zero.

DFE delay
---------

Floating loads
   The operating point failed at ff_cold with the load nodes behind open switches. A 1-fin
   PMOS now holds every idle load at vdd, which also makes a change of prev in mid-cycle
   deterministic.

LSB switch
   With 2-fin switches the 1-unit load gave about as much as the 2-unit one. The switches
   now scale 1, 2 and 4 with the loads.

Base delay against range
   A 3-fin first inverter cut the base delay to 12 ps but left 5.5 ps of range at ff_cold.
   It was reverted, and the output PMOS went from 3 to 4 fins instead.

Phase detector
--------------

Grant lost in reset
   A plain NAND mutex hands the grant to the loser when the winner's input falls first,
   which flipped q during reset. Each node's reset pull-up is now two PMOS in series, so it
   needs both inputs low.

Slow output
   A NAND latch followed by output inverters settled 40 ps after the winning edge. q and
   qb are now driven directly from the arbiter nodes, with a weak keeper (18.5 ps).

Offset that follows the last decision
   At ss_hot the offset moves between +0.23 and -0.54 ps with the previous decision,
   because the output devices load the arbiter nodes differently in each state. A 0.25 ps
   gap after a large opposite decision is decided wrongly there. Stronger cross-coupled
   devices made it worse, and it is still open.

Deserializer
------------

Floating TSPC nodes
   The operating point came out as NaN whenever clk was low, because the third-stage node
   of each shift flop floats and the floating nodes chain through the register. Stacked
   1-fin keepers on every such node fixed it, and they hold the state through the 500 ps
   low phase of ck1g.

Setup of the output register
   With ck1g 31 ps after the clock edge the shift stage left 3 ps of setup. Its second
   and third stages and output inverter were enlarged, and the output flops' input stage
   went to 2 and 4 fins. The group boundary still sits between 0 and +15 ps of ck1g
   offset at tt, inside the window of the five-offset bench.

Strobe receiver
---------------

Sleep current
   With both input legs parked at one level, every cross-coupled stage fought itself
   (365 uW asleep). The legs are now parked at opposite levels, with one sleep header and
   footer for each leg so that no path runs through the other leg's input device.

Delay of the first stage
   An inverter biased at mid-rail has its pole below 8 GHz, and stage 1 alone took 40 ps.
   A diode-connected load on it brought the receiver to 72 ps at tt and 96 ps at ss.

Short first pulse
   Gate edges near the latch's closing gave a shortened first pulse. The latch is clocked
   from stage 2, g and gb are taken one gate from the latch nodes, and a light
   regeneration loop was added. A gate edge within about 0.1 ps of the boundary still
   delays the first edge by up to 10 ps, with a full-swing pulse.

Duty-cycle error from the channel's slow tail
   Through the channel model, the strobe's first nanoseconds had a 10 ps duty-cycle error
   at the receiver, although the receiver alone has 0.1 ps. The skin-effect branches of
   the line settle over about 10 ns, so a strobe driven low for the whole preamble
   arrives with a 24 mV differential offset that decays slowly. The lane bench now keeps
   the strobe released (both legs at V_TT) until a short static preamble of 0.5 ns,
   followed by eight toggling cycles before the first bit. The dq driver is likewise
   released before the burst, as on an idle terminated bus.

Deskew delay
------------

Floating MOS-gate loads
   The operating point failed with the load gates floating behind open switches. A
   hold-down NMOS per load, gated by the complement of its select, fixed it.

Bit weights
   The measured weights were 1 : 2.15 : 4.3 : 8.65, because every load carries a fixed
   part of about one fin. A bit worth w half-steps now uses 2w-1 fins.

Overloaded nodes
   With 8 loaded nodes of 2-fin stages the step was 3.2 ps at tt and pulses collapsed
   above code 47. The loads are now spread over 16 nodes of 3-fin stages, with
   cross-coupling at five nodes.

Third coarse unit
   The third thermometer unit switched in beside already loaded nodes and was worth more
   than the others (5.8 ps at code 47 to 48). It was trimmed to 14 fins. At ss_hot the
   step from code 56 to 57 is still 4.5 ps, against the 4 ps limit.

Phase divider
-------------

Reset sampling point
   The first release latch sampled rst more than 5 ps before the clock edge. rst now
   drives a 3-fin device next to the output, and the sampling clock is delayed by one
   2-fin inverter.

Late ck1g
   ck1g came 75 ps after ph1, past ph2. The 2 GHz stage is now clocked from the counter's
   b outputs directly, with dummy loads on a to keep quadrature.

Open at ss_hot
   At ss_hot one phase has a 26 ps high time in the measured cycle and the release waits
   one more cycle. The cause is not found yet.

Lane bench
----------

Operating point of the whole lane
   With dq released at V_TT, every converter's input equals VREF at time zero, and
   neither gmin nor source stepping nor the transient operating point converged. The
   lane deck ramps vdd (and the code levels) from zero over 100 ps, so that the
   operating point is the unpowered one and the lane powers up in the transient.

Receiver state before the preamble
   With both strobe legs released at exactly V_TT the receiver's output is undefined
   until the static preamble. The released legs now rest 10 mV each side of V_TT at the
   driver, which leaves the receiver low and adds only a small slow offset to the channel.

Loop slack paired across the supply ramp
   The first loop-slack figure at ff_cold was -240 ps. A clock driver whose source starts
   high gave an extra rising edge during the supply ramp, so the two slices' evaluations
   were paired by index one period apart. Clock edges before the end of the ramp are now
   ignored, and each evaluation of the second slice is paired by time with the first
   slice's.

Converters that give no decision
   At ss_hot and ss_cold some trim codes and input levels leave one converter edge outside
   the hold, and the slice measurement stopped there. Such an evaluation now has no gap:
   a trim code without a decision has no threshold, undecided levels within 60 mV are
   counted in the row vtc_decides, and the bench gives up only when the curve within
   30 mV is incomplete.

Time step
   A 0.25 ps step cost about 210 s of CPU a nanosecond of lane. With the cells frozen,
   1 ps and 0.5 ps gave the same thresholds within 0.05 mV and the same DFE shifts within
   0.01 ps, and 2 ps moved them by 0.5 mV, so the decks use 1 ps.

Open at the slow corners
------------------------

These were met in the first runs of the block benches at every corner, with the lane's
draw, and are listed in signoff/pending.

Converters at ss_cold
   With the track-and-hold ahead and the lane's draw, the converters give no decision
   within the 125 ps hold for inputs beyond about 30 mV, so no threshold table and no
   code can be measured there. The P-type path is the slow one.

DFE shift at ss_hot
   Through the whole slice the DFE shift reaches only 3.4 ps at code 7 and falls between
   some codes, although dfe_delay alone gives 12.7 ps at ss_hot. The cause is not found
   yet. The slow VTC edges at ss_hot, which change the first node's slew, are the first
   suspect; no run has isolated it.

Strobe path at ss_hot
   The divider's reset release waits one more cycle and one phase has a short high time,
   which gives 154 ps of quadrature error through the whole strobe path. The deskew line
   at ss_hot, with the lane's draw, loses its pulses above code 47, where its range
   already exceeds 130 ps.

Slice thresholds with mismatch
   With 15 mV per device the thresholds of the four slices at code 16 lie at -34.9,
   -15.6, +1.3 and -14.9 mV at tt, and their gains at 0.27, 0.33, 0.57 and 0.39 ps/mV,
   against the review's gain target of 0.4 ps/mV. The trim brings every threshold within
   4.2 mV, but its steps are coarse at the ends of the code range, and code 0 puts every
   threshold beyond the +80 mV that the curve spans. The systematic part of the offset (the track-and-hold pedestal
   and the converter's own imbalance) is negative, which uses up most of one side of the
   trim range.
