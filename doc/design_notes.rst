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

Bandwidth bench at -40 C
   An AC sweep of the track-and-hold in track, loaded by a converter in reset, found no
   operating point at ss_cold or ff_cold. The short bench now steps the input by 20 mV in
   a transient that ramps the supply from zero and takes the bandwidth as 1/(2 pi) over
   the Elmore time constant from the input pin to the held node, which agreed with the
   AC sweep within 2.5 % at tt (43.0 against 42.1 GHz) and costs 6 to 9 CPU s a corner.

A fault that leaves a run without a figure
   The first planted block fault, the switch PMOS's gate labelled clk, left the held node
   31 mV from the input before the step at ss_cold, so the bench gave no figure there and
   the fault did not count as caught. The planted fault is now the PMOS left at its
   symbol's default of 2 fins, which gives a figure at every corner and 8.0 GHz at ss_hot.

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
   followed by toggling cycles before the first bit (First bit of a burst, under Lane
   bench). The dq driver is likewise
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
   For cost, the slice, loop, deskew and lane decks later moved to 2 ps, where the
   thresholds move by up to 0.8 mV (Block characterisation, below).

Lane deck time step
   The lane deck's cost is device evaluation at every time point. At tran 1p a 100-bit
   run took 9189 points, every one at the 1 ps limit with none rejected, at 3.1 Newton
   iterations each, and loading the devices took 89 % of the CPU time, so the error
   tolerances (trtol, chgtol, reltol) changed nothing. Trapezoidal steps of 2.5 and 3 ps
   stopped at 3.13 ns on a time step too small at channel nodes near the far end of the
   victim line, and Gear with a 2 ps step stopped at 4.13 ns. A 2 ps trapezoidal step ran
   300 bits with the same errors, the worst gap 0.09 ps away and no gap more than 0.51 ps
   away, while every clock edge moved by about 0.9 ps together. The lane deck steps at
   2 ps and repeats a run at 1 ps if it stops on a time step too small: 3.54 CPU s a bit
   at tt against 5.63 before. The channel ladder costs under 6 % of a run. At ff_cold in
   the sign-off run the 2 ps step stopped on a time step too small and the run was
   repeated at 1 ps, which took 7.0 CPU s a bit and made that lane bench the longest of
   CI (3220 CPU s).

Lane deck stop at ff_cold
   At ff_cold the 2 ps step stopped at 2.549 ns on a time step too small, and the run was
   repeated at 1 ps. Ngspice named xch.v_114, a plain LC node of the victim line six
   sections from the far end, but the step fell to 2.5e-24 s without another accepted
   point, with 40 Newton iterations a point (itl4=40) and with SPARSE 1.3 in place of KLU
   alike. The point is the first falling edge of ck1g (0.55 to 0.21 V between 2547 and
   2549 ps), 500 ps after the divider released it. With every node saved from 2.40 ns, the
   largest move into that point was not in the lane but at the output of the deck's own
   load on ck1g (xlck.y in bench/lane.sp), which rose from -0.04 to 0.44 V in the one
   step. That output had no capacitor, and the load's two devices carry no junction areas,
   so only the devices' own charge held the node and no smaller step steadied it. The
   channel node is named only because ngspice reports the first node in its order that
   has not converged, and the channel's nodes come first.

   Every logic input's output in the lane deck now carries 1 fF, like its input. With
   1 fF on xlck.y alone the 2 ps step passed the 60-bit burst that had stopped (0 errors
   in 32 compared bits, worst gap 4.16 ps, 0.1063 pJ a bit), and 1 fF on all 17 outputs
   gave the same 3489 time points and gaps within 1e-5 ps (design runs of the lane deck on
   a 60-bit burst at ff_cold on the cells of commit da641c1, cost-lane-deck under Rows
   still open). On the whole burst it gives the decisions of the 1 ps run. A conductance
   of 1e-12 S from every node to ground (rshunt=1e12) had also let the 2 ps step pass, and
   is not needed.

Empty measure windows
   In ngspice 45 ``meas ... avg`` over a window that ends before it starts returns 0 with
   no error. The lane bench refuses a zero energy or window power, and a burst too short
   to reach the first compared word.

Deserializer current with the phases stopped
   With the divider in reset (phb held high) the deserializers draw 0.10 mW with the gate
   open and 0.13 mW with it closed, more than their 0.09 mW while running. The current
   flows in the third TSPC stage through the 4-fin pull-ups, whose gate is a dynamic node
   that floats while the clock is high. Not fixed. A keeper on that node, or phb held low
   in reset, would remove it.

Lane error at ss_hot
   In the sign-off run of commit 751e7f5 the lane made one error in 272 bits at ss_hot
   (DFE code 6, deskew code 4, trims 14, 14, 14 and 15). A rerun of that commit's lane
   deck with slice 0's internal nodes saved gave the same error (1 in 272 bits, 1750 CPU
   s): bit 161, the fourth 1 of 011110, decided 0 by slice 0. The held input was +61 mV
   and the converter's H edge led by 17.9 ps, so neither the input nor the residual
   offset of trim 14 (+1.3 mV) was the cause, and the later edge reached the phase
   detector 11.3 ps before the hold ended. Slice 3's decision changed the DFE select from
   0 to 1 at 78.7 ps after the evaluation edge, 15 ps after the converter's H edge, so
   the loads held at vdd were switched onto a first node that was already falling. Over
   the burst a changed select shifted the edges by about 11.3 ps, against 5.0 ps for a
   repeated one and 6.3 ps in the slice deck, whose select settles in the reset phase.
   This one left 4.4 ps at the phase detector. The arbiter node that fell in the
   previous decision had recovered only to 0.54 V against 0.66 V when the first input
   arrived, because the inputs return low only 27 ps into the evaluation and the
   arbiter is restored through two 1-fin PMOS in series. That memory favoured the
   previous decision by about 5 ps on slice 0, and the 4.4 ps change went the wrong way
   (a 5.1 ps change on another bit resolved 55 ps after the hold ended). The loop slack
   must therefore be taken to the second slice's earlier converter edge rather than to
   the falling first node, and the phase detector must return to rest within the reset
   phase.

First bit of a burst
   The lane bench compared words only from 2.5 ns after the first bit, so the first bits
   of a burst were never compared. After the static preamble the strobe receiver drops a
   toggle at the slow corners before it runs, and the divider leaves reset a strobe
   period late. Read again from the first bit, the loop-unrolled lane deck with eight
   toggling cycles decided bit 0 wrong at ss_hot (1 error in 270 bits, trims 18 20 20 14,
   DFE codes 6 and 6, deskew code 27, the lane's draw), and every later bit right. There
   the phases started at 2.406 ns, and bit 0 met the first evaluation of slice 2 after
   reset. At ss_cold they started 190 ps earlier, bit 0 met the fifth evaluation, and no
   bit was wrong from the first (283 bits). With nine or more cycles bit 0 comes later
   against the phases: design runs of that lane deck on a 96-bit burst gave no error from
   the first bit at ss_hot with 9, 10, 11 and 12 cycles and at ss_cold with 9 and 10
   (70 to 76 bits compared, about 290 CPU s each). The lane deck now toggles nine cycles,
   the least that passes, and counts errors and bits from the first bit. A sent bit that
   no evaluation decided counts as an error, and the alignment, the gaps and the burst's
   energy are still read from 2.5 ns after the first bit. The block decks keep eight
   cycles, because they judge no bit of a burst. In design runs on nominal devices (no
   draw) a 150 ohm strobe source lost two toggles at the slow corners against one with
   50 ohm: with nine cycles bit 0 was decided wrong at ss_cold and ss_hot (1 error in 93
   and in 94 bits compared, every later bit right), and with sixteen every bit from the
   first was right there. Nine cycles hold for the 50 ohm source of the benches only, and
   the datasheet's gate rules say so.

Block characterisation
----------------------

Cost a corner
   The block decks cost about 1280 CPU s a corner at tt and ss_hot (slices 717, deskew
   418, strobe path 115, pulse 33), and the DFE loop deck 80 more. The slice and loop
   decks time edges of the same converters against each other, and their figures hold
   within 0.25 ps at a 2 ps step (0.4 ps of scatter at 4 ps), so they run at 2 ps: the
   slices take 443 s at tt. The deskew deck at 2 ps moves each code's delay by up to
   0.6 ps and its steps by under 0.05 ps at tt, and keeps its lost and shrunk codes at
   ss_hot, for 291 s instead of 418. The decks through the channel and the clock path
   keep 1 ps, because at 3 ps the sampling phases moved by 2.5 ps and the pulse by up to
   2.9 mV at 4 ps. The characterisation now takes about 920 CPU s a corner, against the
   aim of 300. The rest is BSIM-CMG evaluation at 1 to 2 ps steps on decks that cannot
   be shortened further without moving a figure (below), so the aim needs fewer devices
   or evaluations, which are circuit decisions.

Cost per part at tt
   Each part was run alone at tt with `python3 bench/devblock.py PART --corner tt` (cells
   of commit a4d97a1, transistors, the lane's draw). Every slice deck runs 9463 time
   points.

   ===================  =====
   Part                 CPU s
   ===================  =====
   Slice 0              89.8
   Slice 1              76.7
   Slice 2              67.5
   Slice 3              74.4
   Deskew line          295.9
   Strobe path          123.8
   DFE loop             47.9
   Pulse                17.2
   All parts            793.2
   ===================  =====

   The slices take 39 % and the deskew line 37 %. The blocks bench took 994 CPU s at tt in
   the CI run of commit ea17ccf, and the rest of that figure (the training on the model
   and the link model) was not timed.

Pulse from the switching track-and-holds
   The pulse deck drives two copies of drivers, channel and receive ends from the same
   sources. On the first, one track-and-hold held in track gives the pulse's shape. On the
   second, the lane's four track-and-holds hang on the pad, each loaded by its converter at
   trim 16 and clocked on its own phase, one UI apart. Each switched node is read 5 ps
   after its phase crosses half the supply, and a shift, gain and pedestal are fitted per
   slice between these samples and the tracked node (characterise.aperture_fit). Two more
   victim bits, a quarter and three quarters of a UI off the first bit's grid, put samples
   on both edges of the pulse. The table's pulse is the tracked node read the mean shift
   earlier, and the pulse section keeps each slice's shift, gain and fit residual.

   Design runs on the cells of the CI run of commit ff2e409 (schematic, the lane's draw, a
   design script calling characterise.pulse_response with that run's header and netlists)
   gave the figures below. The mean shift agrees with the 1.0 to 1.65 ps read from the
   earlier four-slice deck (Sampling instant of a switched track-and-hold), and the gains
   with its dc gains of 1.05 to 1.09. Slice 2's shift is about 1 ps more than the others'
   at every corner but ff_hot.

   ========  ========================  ===========  ==============  =====
   Corner    Shift by slice (ps)       Mean shift   Gain, fit rms   CPU s
                                       (ps)         (mV)
   ========  ========================  ===========  ==============  =====
   tt        1.10, 1.25, 2.30, 1.30    1.49         1.047 to        88.8
                                                    1.076, 0.05
   ss_hot    1.35, 1.40, 2.25, 1.60    1.65         1.049 to        97.1
                                                    1.057, 0.01
   ss_cold   1.20, 1.15, 2.45, 1.35    1.54         1.039 to        111.7
                                                    1.052, 0.03
   ff_cold   0.75, 1.15, 2.90, 1.30    1.53         1.030 to        95.6
                                                    1.094, 0.15
   ff_hot    1.10, 1.05, 1.00, 1.00    1.04         1.089 to        96.9
                                                    1.102, 0.06
   ========  ========================  ===========  ==============  =====

   The deck takes 89 to 112 CPU s a corner (two decks at a time on the shared machine),
   against 33 for the tracked deck alone, because the converters run, the channel is
   simulated twice and the deck is 1.2 ns longer. That is 55 to 80 CPU s more a corner,
   about 15 % of the blocks bench, and the lane bench repeats it.

Steps in the track phase
   Each slice deck ends with eleven evaluations at trim 16 and DFE code 0: -30 mV, then
   +30 and -30 mV settled in the hold before (150 ps into the period before), then +30 and
   -30 mV reached by a step of 60 mV made 30, 50, 70 and 90 ps before the buffered phase's
   fall, inside the track phase. The held node is the same 5 ps after the fall either way
   (within 0.06 % of the step at tt), but the converter's gap is not. Each gap is taken back
   to the input through the slice's curve and set against its settled reference, which
   follows the same levels, so the converter's memory of the previous level cancels. The
   table keeps, per converter, the fraction of the step that it misses at each step time
   (motion_before_ps, motion_fraction). The eleven evaluations add about 17 % to each
   slice deck, about 12 CPU s a slice at tt.

   Design runs of these evaluations alone on the cells of the CI run of commit ff2e409
   (schematic, the lane's draw, a design script calling characterise.slice_deck with that
   run's header and netlists, 9 to 24 CPU s a slice) gave the fractions below, as the mean
   over the four converters, with the least and largest.

   ========  =====================  =====================  =====================  =====================
   Corner    30 ps (%)              50 ps (%)              70 ps (%)              90 ps (%)
   ========  =====================  =====================  =====================  =====================
   tt        2.47 (2.03 to 2.85)    2.57 (2.19 to 2.89)    2.14 (1.83 to 2.51)    0.65 (0.32 to 0.94)
   ss_hot    3.05 (2.73 to 3.44)    1.85 (1.64 to 2.10)    0.87 (0.57 to 1.13)    0.08 (-0.18 to 0.23)
   ss_cold   2.77 (1.44 to 3.89)    1.73 (0.50 to 2.29)    0.98 (-0.10 to 1.51)   -0.02 (-0.89 to 0.47)
   ff_cold   1.95 (1.57 to 2.54)    2.47 (2.10 to 3.00)    2.77 (2.40 to 3.21)    1.79 (1.60 to 2.06)
   ff_hot    1.84 (1.44 to 2.03)    2.22 (1.93 to 2.38)    2.42 (2.20 to 2.53)    1.07 (0.90 to 1.20)
   ========  =====================  =====================  =====================  =====================

   The whole slice deck for slice 0 at tt (`python3 bench/devblock.py slice0 --corner tt`
   on the cells of this change, which are those of the CI run, 62.9 CPU s) gives 2.71,
   2.80, 2.25 and 0.80 %, and its curve and thresholds equal the CI run's, with the DFE
   shifts within 0.0015 ps. A first reading with random levels and the curve's own
   evaluations as references gave the same figures at tt on slice 0, but scattered from 0
   to 5 % at ss_cold on slice 2, because there the gap depends on the previous level as
   well.

Kickback ripple in the tracked pulse
   The first version of the deck hung the tracked track-and-hold on the same pad as the
   four switching ones. Their kickback put a ripple of 0.22 to 0.35 mV peak to peak, with
   the phases' period, on the tracked node, against 0.01 to 0.03 mV in the tracked deck
   alone, and the ripple entered every cursor of the table's pulse with the same sign. On
   the CI run's ff_hot table the model's margin at the trained codes fell from 0.138 to
   0.033 UI. In the lane the ripple is an offset of each slice, which the trim calibrates.
   The tracked track-and-hold now has its own copy of the channel, and the margin at
   ff_hot is 0.138 UI again. Without the two extra victim bits the victim was sampled at
   one point of the bit, gain and shift traded against each other, and the four slices'
   shifts at tt spread from -3.6 to +2.75 ps.

Four slices in one deck
   One deck with all four slices cost more than four decks: 522 against 443 CPU s at
   2 ps. With the lane's draw each slice's edges fall at different times, and every slice
   then takes the time points of all the others' edges. The slices stay in four decks.

The deserializer in the slice deck
   Replacing each slice's deserializer by its gate loads moved the gap near 0 mV by up to
   0.7 ps (3.5 mV on a threshold of slice 0 at tt). When both converter edges arrive close
   together, the latch output switches while the later edge is still rising, and the
   deserializer's clocked input loads it differently from a plain gate. The slice deck
   keeps the real deserializer.

Deskew window per code
   Fewer strobe cycles per deskew code gave wrong delays: with 3 cycles codes above 32
   read up to 3.7 ps off at tt, with 4 cycles ss_hot codes from 44 up moved by 2.5 to
   16 ps, and with 5 cycles codes 45 to 47 still moved by 0.5 ps. The measured edge must
   leave the input after the code has changed, with settled edges ahead of it, so the
   window must cover the longest delay (about 370 ps at ss_hot) and two cycles more. The
   deck keeps 6 cycles a code.

Shrunk deskew codes depend on history
   At ss_hot the delays of the shrunk codes (48 to 61) differ by up to 27 ps between
   windows of 5 and 6 cycles, and whether code 59 counts as shrunk also depends on the
   window. Above code 47 at ss_hot the output depends on how long the code has been held,
   so the model fails every shrunk code.

Converter memory
   With each slice evaluation run only once, the DFE shift at code 0 moved by up to
   0.4 ps, because the reference evaluation then followed another input level. The
   schedule keeps its repeated reference evaluations in their order.

Strobe start-up at ss_hot
   At ss_hot the phases were still starting when the burst began: ph3 gave a 32 ps pulse
   0.37 ns after the first bit, so the duty and quadrature errors taken from the first bit
   read 92.7 and 154.4 ps. The strobe-path deck now counts the strobe cycles from the gate
   opening until every phase pulse is at full width (12 at tt, 15 at ss_hot) and takes the
   errors over the running phases, 7.5 and 8.4 ps at ss_hot.

Latest converter edge
   The later edge at the phase detector's inputs arrives 114 to 121 ps after the
   evaluation edge at tt and 124 ps at ss_hot, within 1 to 11 ps of the end of the 125 ps
   hold and beyond the 100 ps aim. It is printed as vtc_latest_edge_ps for the converter
   redesign.

Trim thresholds measured directly
   The direct deck (direct_thresholds in bench/characterise.py, part directN of
   bench/devblock.py) runs the slice deck again with each trim code held at three input
   levels, from 3 mV below the lower to 3 mV above the higher of two estimates of its
   threshold. One estimate is the curve rule's own reading, and the other is a line
   through the rule's thresholds at codes 12 to 20, anchored at code 16. The threshold is
   where the gap crosses zero between the levels. Levels placed about the line alone, 5 mV
   each side, missed codes 29 to 31 at ff_hot and 27 to 31 at tt on slice 0, so a code
   whose levels miss its threshold is now held again in a second deck, at three levels
   4 mV apart about the crossing that its own two outermost gaps point to. On the
   product's slice 0, codes 27 to 31 were found in the second deck at tt, and 17 codes at
   ff_cold. The first deck has 96 evaluations and the second three for each code held
   again. The two take about 100 to 240 CPU s a slice and corner, so a direct reading of
   all four slices would add about 400 to 1000 CPU s a corner to the blocks bench.

Direct thresholds in the blocks bench
   The blocks bench now reads every code's threshold directly, after each slice's deck.
   The slice deck keeps the curve at code 16 and the DFE shifts, and holds only codes 8
   and 24 at 0 mV instead of all 32 codes. The curve's own threshold and those two codes,
   read by the curve rule, set a straight line of estimates, and the direct deck holds
   each code at two levels 4 mV either side of its estimate (64 evaluations), with the
   second deck for a missed code as before. With the capacitor trim the line misses
   0 to 6 codes a slice (design runs on the cells of commit 28e8f30). The part sliceN of
   bench/devblock.py now runs both decks, and the part directN is gone. The four slices'
   decks take 83.8, 85.3, 85.2 and 96.2 CPU s at tt (`python3 bench/devblock.py sliceN
   --corner tt`), against 40.5, 39.3, 40.4 and 39.8 CPU s for the former slice deck on
   the cells of commit da641c1.

Cursor bench on the pulse deck
   Once the pulse deck carried a second link with the lane's four switching
   track-and-holds on their own phases, the cursor bench, which reused it, stopped with
   ngspice unable to include phases.spice, so cursor_h0 was not measured at any corner.
   The cursor bench now runs its own deck (bench/cursor.sp) with one link and the
   track-and-hold held in track, which is all its row needs, and gave 38.45 mV at ff_cold
   and 38.43 mV at ff_hot in design runs on the cells of commit 917c726, as before.

Offset bench
------------

Search in rounds
   The first bench stepped every converter through all 32 codes at V_TT, each code held
   for two evaluations, then held each at its kept code over eleven levels: about 93 CPU s
   a converter at tt. The bench now runs the sequencer's own search (code 0, then the
   middles of [low, high]) one deck a round, each converter on its own trim and dq nets at
   the code it asks for, and then one deck of six levels at the kept code. At tt two
   converters kept the same codes (17 and 7) as the full sweep and gave residuals of 2.32
   and 1.47 mV against 2.33 and 1.40, for 63 CPU s against 186.

Converter state after the supply ramp
   Every deck starts unpowered, and one converter's gap at a fixed code read -7.6, 0.03,
   0.94, 1.04 and 1.05 ps over its first evaluations at tt. The first two evaluations of
   every deck are therefore a warm-up and not counted; the third is within 0.1 ps.

Operating point of eight unpowered converters at -40 C
   At ss_cold the first deck of eight converters found no operating point (a singular
   matrix at an internal node of one dfe_delay with the supply at 0 V) and then stopped on
   a time step too small. The decks start from every node at zero (uic), which is the
   unpowered state that the supply ramp begins from.

Cost
   Eight converters at ss_cold took 339 CPU s, so the 64 take about 2600 CPU s a corner
   (2556 at ss_hot and 2664 at ss_cold in the design runs below), against the aim of a
   few CPU minutes. A deck's device count sets its cost at a 2 ps largest step, and a 5 ps
   step moved the gaps by up to 1 ps (2.5 mV). Each of a converter's seven decks (six
   search rounds and the levels) runs two warm-up evaluations and a tail of 1.25 periods
   (WARM_UP and TAIL_PERIODS in bench/offset.py), so about 23 of the 35 periods that a
   converter simulates are warm-up and tail. Search decks that look ahead (below) need
   three search decks instead of six, and in design runs they cut the searches' time
   points by 22 % at both slow corners. A search that runs in one deck (the trim set from
   the decisions inside ngspice) would save most of the warm-up and tail. It is not
   built. Its rows hold at ss_hot and ss_cold only, and signoff runs the bench at those
   two corners alone.

Search decks that look ahead
   A search deck can carry, after the warm-up at its first code, one evaluation at each
   code that the sequencer's search may ask for in its next two rounds on either decision
   (codes 0 and 15, then three codes, then three). A converter then takes three search
   decks instead of six and simulates about 27 periods instead of 35, and a counted
   evaluation follows one at another code rather than two at its own. Against the deck of
   one code this moved the gaps at the codes that both searches took by at most 0.11 ps
   on 16 converters at ss_hot and by up to 0.27 ps on 8 at ss_cold, and once by 1.43 ps
   (converter 1 at code 8 at ss_cold, 0.82 against 2.25 ps, after an evaluation at code
   10), with no decision changed there. Over the 64 converters at ss_hot it changed one
   decision. Converter 47's gap at code 15 went from +0.004 to -0.033 ps, so it kept code
   15 (0.006 mV) instead of 14 (3.60 mV). The CPU time fell by 26 % at ss_hot and by 40 %
   at ss_cold on the same eight converters. A converter whose threshold lies this close to
   V_TT at some code keeps one of two codes by numerical detail, so no change to the decks
   can promise the same codes on all 64. The change is not committed (cost-offset-bench
   under Rows still open).

History of the counted evaluation
   A deck's counted evaluation has not settled. Over the 64 converters at ss_hot the gap
   at the first level of the level decks moved by a median of 0.05 ps, and by up to
   0.60 ps, from the second evaluation after the supply ramp to the third (design run on
   the cells of commit da641c1, the fifth attempt under cost-offset-bench in Rows still
   open). In the same run converter 47's gap at code 15 is +0.004 ps, so a shorter
   warm-up, a state carried from a deck at another code, or search rounds grouped in one
   run can each turn its code over. Only a change that leaves each deck's own arithmetic
   alone keeps the codes of all 64. KLU in place of SPARSE 1.3 is one. It gave the same
   codes, residuals within 0.0001 mV and level gaps within 0.0003 ps, but no saving that
   stands out of the spread of repeated runs on this machine, so the decks keep the
   default solver. Stopping a search deck once every converter in it has decided is
   another, and keeps every decision. At ss_hot the last converter's first edge came 48 to
   70 ps after the counted evaluation began, against a stop 167 ps after it, so that would
   save about 10 % of the search decks' time points and 7 % of the bench. One search deck
   of eight converters at ss_hot, halted by ngspice's stop command and resumed from the
   control script until every converter had an edge, ended at 948 ps instead of 1062 ps
   with the same decisions and first edges within 1e-7 ps. A halted run must end with
   quit, because ngspice otherwise finishes the analysis on leaving the script. The saving
   did not stand out of the spread of repeated runs either, so it is not used.

Figures
   Design runs of commit 204a184 (`python3 bench/offset.py --corner C --workers 2`,
   transistors, schematic, 15 mV sigma delvtrand on every device of each converter's
   track-and-hold, vtc, dfe_delay and phase detector, seeds maywake-offset-0 to -63): at
   ss_hot every converter was trimmed (codes 2 to 28), and the worst residual is 3.60 mV
   (converter 47), 2.18 mV rms; at ss_cold every converter was trimmed (codes 3 to 28),
   worst 4.76 mV (converter 23), 2.37 mV rms. The search keeps the lower of the two codes
   that straddle the threshold, so every residual lies on one side, within one step.

Link model
----------

Shared DFE code against unequal converter gains
   At tt with the lane's draw the four converters' gains at their trained thresholds
   differ by about four to one. Converter 0 trims from -35 mV at code 16 to -4 mV, where
   its curve has flattened to about 0.2 ps/mV, and converter 2 sits near 0 mV at about
   0.8 ps/mV. To cancel h1 of 13.5 mV they need 2.7, 4.5, 10.8 and 6.0 ps, and even code
   7 gives converter 2 only 9.6 ps. The shared code 4 over-cancels converter 0 by about
   11 mV and under-cancels converter 2 by about 7 mV, and both eyes close at 1e-12, so the
   model's margin at tt is 0 UI against 0.15. Each converter at its own best code would
   give 0.11 to 0.17 UI, but the seeded converters of the other DQs still close on some
   phases, because the inner eye left after the other cursors (26.6 mV of residual ISI
   and 12.3 mV of crosstalk against h0 of 43 mV) is only a few millivolts. The margin
   stays open for the converter redesign (gain of at least 0.4 ps/mV over 60 mV, even
   trim steps), which flattens the gain spread and the residual offset together.

Shared DFE code chosen by its summed error
   The first rule took the code whose shifts were nearest each converter's need in ps,
   summed over the four converters. At tt it gave code 4, which over-cancels the
   low-gain converter 0 by about 11 mV. With the trims that the RTL trained (converter 0
   at code 9, 6.7 mV above zero, because its trim steps 11.6 mV there), the lane made one
   error in 272 bits, a 1 after 0001 on slice 0, with a worst gap of 0.71 ps at the phase
   detector's inputs (the model gave 0.61 ps). A sum in ps weights the steep converters
   most, while what each converter sees is its residual h1 at the input. The rule now
   takes the code that leaves the least input-referred residual on the worst converter,
   which is code 3 at tt, and the model's worst gap over the same burst rises to 2.1 ps.

Timing margin against residual offset and h1
   On the tt table of tb/blocks_tt.json the statistical eye was read with the DFE taken
   as exact and the residual offset set by hand (model, 1 mV rms noise and 1.5 ps rms
   jitter, best sampling instant 4.5 ps before the pulse centre). With no offset and h1
   cancelled exactly the width at an estimated 1e-12 is 0.170 UI; 1 mV of offset leaves
   0.146 UI, 2 mV 0.111 UI, 3 mV 0.070 UI, and from 4 mV the eye is closed. At no offset,
   h1 left over by 1, 2 and 3 mV gives 0.165, 0.154 and 0.113 UI. The channel's residual
   ISI (26.6 mV) and crosstalk (12.3 mV) against h0 of 43 mV leave so little that 0.15 UI
   needs both the trained offset within about 0.5 mV and h1 within 2 mV on every
   converter. A 5-bit trim that covers +-50 mV has steps of about 3.2 mV at best, and a
   converter left half a step from zero misses the row, so timing_margin is out of reach
   with one DFE tap on this channel. The plan's remedies are the far-end pre-emphasis of
   later work or a second tap.

DFE in the burst comparison
   In the development sign-off run of commit e84b3c7 the model's worst gap over the burst
   was 2.42 ps at ss_hot against 7.78 ps on the transistors (69 %), and 3.03 against
   3.95 ps at ss_cold (23 %). The loop slack there is negative at the 48 ps spacing of the
   loop deck, so the model took the DFE as late on every bit, while the burst runs at the
   strobe path's own spacing (one UI less its quadrature error, no jitter), where the slack
   is about 10 ps. The comparison now takes the DFE when the slack, moved by the
   difference of the two spacings, is positive; the eye and the margin keep the 48 ps
   rule. Recomputed from that run's waveforms and tables, the model gives 6.36 ps at
   ss_hot (18.3 %) and 4.60 ps at ss_cold (16.4 %), and the same 4.66 ps at tt (0.9 %) and
   4.30 ps at ff_hot (7.7 %), where the slack is positive at 48 ps already.

Sampling instant of a switched track-and-hold
   The pulse deck holds one track-and-hold in track and reads its held node at the
   phase's half-supply crossing, while in the lane four switch on their own phases, two
   tracking at once. With the four on the pad (bench/pulse_lane.sp, design runs at tt,
   ff_cold and ss_hot, transistors, the lane's draw), the pad's own response moved by
   under 0.2 mV rms at tt, so loading and kickback change little. Referred to the pad
   through their dc gain (1.05 to 1.09 at 5 ps after the phase, from a dc level stepped at
   the pad in bench/pulse_dc.sp), the held samples match the pulse deck's pulse read 1.2
   to 1.4 ps earlier at tt, 1.0 to 1.25 ps earlier at ff_cold and 1.35 to 1.65 ps earlier
   at ss_hot, with 0.04 to 0.11 mV rms left against 0.14 to 0.37 mV unshifted. The switch
   therefore stops tracking about 1.3 ps before its phase crosses half the supply, and
   the model samples that much late. At every slice h1 rises by 0.24 to 0.47 mV, h-1 falls
   by 0.12 to 1.0 mV, and h0 moves by under 0.45 mV.

   The phases of the switched deck were placed with an assumed driver delay and fell
   2.7 ps late at tt, 0.8 ps early at ff_cold and 1.6 ps late at ss_hot, so each cursor is
   the pulse deck's value at the model's instant plus the difference between the switched
   sample and the pulse deck's pulse at the sample's own instant. The first stimulus left
   the second aggressor high after its last launch, and that launch's samples were left
   out (``--drop 11``). The stimulus now ends every line low, and a rerun at ss_hot gave a
   worst gap of 6.607 ps against 6.608 ps with the launch left out.

   The model with its sampling instants moved 1.3 ps earlier and the pulse deck kept gives
   worst gaps over the burst of 4.58, 3.30 and 6.60 ps at tt, ff_cold and ss_hot, within
   0.03 ps of the switched pulse's. That is the cheaper fix. The aperture would be read
   once a corner from a short deck and taken off the sampling phases, where the pulse
   deck with four slices takes 430 to 620 CPU s a corner against 33. The correction moves
   the trained codes as well. At tt with the instants 1.3 ps earlier, deskew code 29
   leaves converter 2's instant just outside its 0.095 UI region (0 UI), and the model's
   best code becomes 31, where the margin is again 0.095 UI. On the model, the lane at
   code 29 therefore samples converter 2 at the edge of its eye, and the fix lands
   together with a training rerun at every corner.

DFE midpoint against the trim
   At the trained codes the effective offsets at tt (model, blocks run that reproduces the
   CI run of commit ea17ccf) are -1.30, +0.34, -2.48 and +1.12 mV, while the trimmed
   residuals are only -0.06, -0.49, -0.67 and +0.27 mV. The rest is the skew of the
   midpoint of the thresholds after a 0 and after a 1, -1.24, +0.83, -1.81 and +0.85 mV,
   which a curve steeper on one side of the threshold gives when the DFE shift is taken
   back to the input. At ff_cold the skew is -3.23, +0.41, -3.21 and -0.16 mV. On the tt
   table every converter's width falls from 0.172 UI at zero effective offset to 0.164 at
   0.5 mV, 0.148 at 1 mV, 0.132 at 1.5 mV and 0.114 at 2 mV, of either sign. The trim step
   near the trained codes reads 3.2 to 3.8 mV at tt, so a trim chosen on the midpoint
   leaves up to about 2 mV.

   =================  ====  ========  ==============  ===========  ===========  ===========  ================
   Corner, converter  Trim  Residual  After a 0,      Effective    Width (UI)   Width at     Midpoint trim,
                            (mV)      after a 1 (mV)  offset (mV)               zero         its effective
                                                                                offset (UI)  offset (mV),
                                                                                             width (UI)
   =================  ====  ========  ==============  ===========  ===========  ===========  ================
   tt, 0              18    -0.06     -15.51, +12.91  -1.30        0.139        0.173        18, -1.30, 0.139
   tt, 1              17    -0.49     -13.41, +14.09  +0.34        0.167        0.172        17, +0.34, 0.167
   tt, 2              18    -0.67     -16.42, +11.46  -2.48        0.095        0.172        17, +1.93, 0.111
   tt, 3              14    +0.27     -12.85, +15.10  +1.12        0.144        0.172        14, +1.12, 0.144
   ff_cold, 0         19    -0.36     -18.62, +11.43  -3.60        0 (0.075 at  0.221        18, -0.43, 0.216
                                                                   its best
                                                                   instant)
   ff_cold, 1         18    -0.26     -11.20, +11.50  +0.15        0.216        0.217        18, +0.15, 0.216
   ff_cold, 2         19    +1.17     -17.19, +13.10  -2.04        0.153        0.220        18, +0.69, 0.208
   ff_cold, 3         14    +1.21     -11.12, +13.21  +1.05        0.194        0.220        14, +1.05, 0.194
   =================  ====  ========  ==============  ===========  ===========  ===========  ================

   The plan bounds the midpoint's skew to 0.5 mV at the trained code (Maywake
   architecture, Blocks). Until the curve is symmetric, a trim written from the model's
   midpoint recovers most of the margin at ff_cold, and at tt the row needs a trim step of
   about 1.9 mV as well. The trim cannot be found from decisions at V_TT with the select
   forced each way and the two codes averaged, because the trim steps are unequal over the
   8 to 14 codes between the two crossings, and that average left converters 0 and 2 at
   ff_cold 6.6 and 7.0 mV off.

Trim taken as a shift of the gap
   The model reads a converter at its trained trim as the trim-16 curve moved along the
   gap axis, so that the gap of a held level is c16(v) less c16 at the trimmed threshold.
   The trim moves the sampled reference, which shifts the curve along the input axis
   instead, and the two differ wherever the curve bends. Slice decks on the cells of the CI
   run of commit ff2e409 at tt and ff_cold, with every converter's curve taken again at its
   trained trim and at the trained DFE code after a 0 and after a 1 (design script on
   characterise.slice_deck, 68 evaluations, 40 to 43 CPU s a slice), show the error. At tt
   the model's gap at -40 mV is 1.6 ps too large on converter 0, and its DFE midpoints are
   -1.30, +0.34, -2.48 and +1.12 mV where the curves at the trained codes give -0.01,
   -0.02, -2.20 and +0.50 mV. At ff_cold the model gives -3.60, +0.15, -2.04 and +1.05 mV
   against -2.34, +0.05, -2.08 and +0.38 mV. The trimmed thresholds themselves agree within
   0.13 mV, and the static DFE shift within 0.1 ps. The curve at the trained trim removes
   much of the scatter of the burst comparison (per-bit rms 1.54 to 0.87 ps at tt, 1.24 to
   0.79 ps at ff_cold) but not its mean, and its worst gap then lies 28.2 % and 59.9 %
   from the transistors' at tt and ff_cold, against 0.9 % and 20.2 % (Bias of the burst
   comparison). With the switched pulse and the missed fraction of the input's motion in
   the model as well, the curves at the trained codes leave a per-bit rms of 0.43 to
   0.60 ps at tt and 0.77 to 0.82 ps at ff_cold, but the worst gap still lies 12.2 to
   20.3 % and 42.0 to 47.3 % off, because the worst bit at ff_cold (a 0 after 1100 on
   slice 2) is 1.2 ps below every model. The model keeps the trim-16 curve until the
   blocks bench measures the curves at the trained codes, so the midpoint skews of the
   margin analysis are the model's and overstate converter 0 at both corners by up to
   1.3 mV.

Converter that misses part of a step in its track
   The model read each bit's gap from the static curve at the held level. The converter's
   gap also depends on how the input moved during its track phase: it misses 2 to 3 % of a
   step made 30 to 70 ps before the sample, and less of an earlier one (Steps in the track
   phase). In the burst the pad moves through the whole track phase, so the lane gave
   0.92 to 0.95 of the static curve's gap for the held sample (Bias of the burst
   comparison). The model now reads the pulse as the converters see it: where the table
   holds the missed fractions, the mean over the four converters weights the responses
   earlier by the differences of the fractions (maywake.pulse.moving_input), and the eye
   and the burst comparison both take that pulse. A table without them keeps its pulse.
   On the CI run's tables with the new pulse deck's pulse, h0 of slice 0 falls by about
   1 mV at every corner (41.5 against 42.5 mV at tt), and the model's eye with an ideal
   tap and no offset reads 0.135 UI at tt and 0.190 and 0.194 UI at ff_cold and ff_hot,
   against 0.174, 0.222 and 0.222 UI.

Bias of the burst comparison
   The per-bit gaps of the CI run of commit ff2e409 (lane.txt at every corner, gaps read as
   the lane bench reads them) were set against the model's at the same codes and fitted per
   slice. The transistors' gap before the DFE is 0.90 to 0.98 of the model's, and the fit's
   DFE term 0.85 to 0.95 of the slice deck's shift, which the loop deck below does not
   confirm. Against the curves at the trained codes (Trim taken as a shift of the gap) the
   transistors' gap refers to an input of 0.92 to 0.95 times the model's held level plus
   0.04 to 0.06 times the previous bit's, with no term from the slice's own sample four
   bits back. The mean bias (+0.5 to +0.8 ps, +1.5 ps at ss_cold) is this shortfall of
   gain.

   Two parts of it are traced. The switched track-and-hold samples 1.0 to 2.9 ps before
   its phase crosses half the supply (Pulse from the switching track-and-holds), and the
   converter misses 2 to 3 % of the input's motion in its track phase (Converter that
   misses part of a step in its track). With both in the model the mean bias is +0.37,
   +0.17, +1.17, +0.49 and +0.27 ps at tt, ss_hot, ss_cold, ff_cold and ff_hot. Two causes
   were ruled out. Sampling instants moved earlier by up to 6 ps do not remove the bias.
   The DFE loop deck run at the burst's spacing of 60.4 ps at tt (slices 0 and 1 at their
   trained trims and code 6, design script on a copy of bench/dfe_loop.sp, 53.5 CPU s)
   gives the second slice the static shift within 0.1 ps after a decisive first bit (first
   slice 60 mV from its threshold), and a decision 4.5 to 9.5 mV from the threshold moves
   the second slice's gap by +0.26 to +0.37 ps of either sign of the previous bit. The
   rest, largest at ss_cold, is not traced.

   The model's good agreement at tt came from two errors that cancel on the worst bits,
   which are all a 0 after 1100: the trim-16 curve is too steep on the negative side at
   the trained trim, and the lane gives less gap than the static curves.

Model checks
   The statistical eye was checked against 2e6 Monte Carlo draws at one instant
   (8.14e-4 against 8.27e-4 with DFE 0, 2.75e-5 against 3.21e-5 with DFE 4) and against a
   hand-computed width for a single-cursor pulse (30.693 ps against 30.692 ps).

Training logic
--------------

Deskew windows merged on an open eye
   With a coarse step of 4 codes and 64 checked bits, a wide-open eye passed every coarse
   point on some DQs, the windows one UI apart merged into one run, and the centre fell
   between them. The coarse sweep now steps by 2 codes, checks 128 PRBS7 bits a code, and
   makes one fine test at each window edge. Deskew takes about 470 cycles, within 770.

A silent DQ stalled the offset step
   Every measurement waited its 20-cycle time-out for the silent DQ, so the 128-cycle
   offset time-out expired first, every converter was flagged and every deskew code then
   failed. A DQ that gives no word in the first measurement is not waited for again.

Tracking check near the threshold
   When a converter's threshold lies within the noise of 0 mV at one of the two final
   codes, majority decisions at both codes often agree, and 2 of 32 converters timed out
   on the first run. The check now compares the count of ones over 32 decisions at each
   code and keeps the code whose count is nearest half.

A latch from a constant FIFO bit
   The read pointer advanced by two, so its low bit was a constant flop, which Yosys
   logged as a latch during optimisation. The pointer now counts in pairs.

FIFO overflow on a large DQ spread
   With byte-wide reads, a DQ whose ck1g starts more than about one clk period before the
   slowest one overflows eight entries. The real spread is the strobe skew plus the
   deskew difference (under 200 ps), so the FIFO case sweeps the common phase over one
   clk period with the DQs within 175 ps of each other.

Coarse trim steps
   When both codes next to zero are more than about 3 mV away, the decisions cannot tell
   which is nearer. Converter 0 at tt steps 11.6 mV between trims 9 and 10 (7.5 against
   -4.1 mV), and the search keeps 9, which leaves 7.5 mV on that converter. In the
   sign-off run of commit 90f4274 the same happened at ff_cold, where converter 0 steps
   10.7 mV between codes 3 and 4 (8.3 against -2.4 mV): the logic kept 3, and the lane
   made 5 errors in 272 bits with a worst gap of -0.58 ps at the phase detector (the
   model gave +1.2 ps). The bench's own choice of the code nearest zero had carried the
   burst at ff_cold without error before the logic chose the codes. Nothing in the
   decisions at V_TT can break the tie, so the trim step must come down to the 4 mV of
   the converter redesign.

Deskew reference of the logic bench
   On the tt table the model has no deskew code below 1e-12 on several DQs, so a check of
   the trained codes against the model's best at 1e-12 failed four cases for a reason of
   the analog margin, and hid the logic fault. The bench now takes as reference the
   window that the logic's own 128-bit check can see (a model BER at which the check
   passes at least half the time), which the trained codes match on every DQ.

Logic bench on a table of the first cells
   The committed tt table was the first cells' (run 90f4274), and on it the trained tt
   codes put converter 0 at -40 mV, so the logic bench trained a front end that no longer
   existed. scripts/blocks_table.py now writes tb/blocks_tt.json from a blocks run at tt
   and records the run's commit and command and the sha256 of each cell netlist it used
   and of lane/rx_lane.spice, and tests/test_blocks_table.py fails when those differ from
   the netlists built from today's cells. The table was made from `python3 bench/run.py
   blocks --corner tt --workers 4` on the cells of commit 917c726 (trims 18 17 18 14, DFE
   code 6, deskew code 31), and the logic bench passes its ten cases on it.

Logic layout
------------

FIFO entries read straight into the sequencer
   The first constraints held every path from a ck1g to clk to one ck1g period (1000 ps)
   of data path. At synthesis, on the slow Liberty with the 5 % derate, the path from a
   FIFO entry through the chunk multiplexer and the sequencer's bit count to
   ``sequencer.ones[99]`` missed it by 109 ps, because the entries feed clk logic
   directly. An entry is read no earlier than two clk edges after its Gray pointer reaches
   the first synchroniser stage, so the entries are now held to one clk period (2000 ps)
   and the Gray pointer bits alone to one ck1g period.

Maximum delays between asynchronous groups
   With plain ``set_clock_groups -asynchronous``, OpenSTA reported no path at all from a
   ck1g to clk, so neither maximum delay was applied. The groups now carry
   ``-allow_paths``, which keeps the crossings timed under their maximum delays.

Hold repair across the asynchronous trees
   With ``-allow_paths`` the crossings were also checked for hold against the clock
   trees. After the tree was built, clk's deeper tree put 608 endpoints in hold
   violation, worst -101 ps at a first synchroniser stage, and the flow's hold repair had
   inserted 1714 buffers after 350 iterations when the run was stopped. Hold is not
   checked from a ck1g to clk (``set_false_path -hold``), and the rerun found no hold
   violation to repair.

Run time
   With timing-driven global placement and the metric reports after each stage, global
   placement took 358 CPU s, and the floorplan and resize stages 88 and 141 CPU s, with
   300 ps of setup slack left at placement. Both are off in flow/config.mk
   (``GPL_TIMING_DRIVEN = 0``, ``SKIP_REPORT_METRICS = 1``), and the same stages then took
   41, 14 and 41 CPU s. The bench and the layout fault each run the whole flow.

Detailed routing on one core
   The first bench run under signoff, with one thread, spent 930 CPU s in the global
   router's pin access and as long again in the detailed router's, and reached signoff's
   60-minute time-out at 30 % of the first detailed-routing pass, with 1743 violations
   open and 6.8 GB in use. A run of the layout fault in parallel was stopped at the same
   point to keep the two routers' memory within the machine.

Detailed routing at 40 % utilisation
   On 7 threads, with the core 40 % full and a placement density of 0.55, global routing
   took 4.1 minutes and 1315 CPU s, most of it pin access, and the detailed router's
   first pass 9.5 minutes and 3742 CPU s, leaving 8199 violations at a peak of 10.4 GB.
   The run was stopped there: the bench and the layout fault, which runs after every
   other check, would each have taken well over an hour of CPU, and CI past its limit.
   The core is now 25 % full with a placement density of 0.35 (flow/config.mk). In a
   design run of ``make flow`` on 6 threads with these settings, global routing took
   1.5 minutes and 391 CPU s, and the detailed router's passes left 6780, 739, 303, 10
   and 0 violations in 13.1 minutes and 4380 CPU s, at a peak of 13.4 GB. The whole flow
   took 21.1 minutes and 5584 CPU s, and the routed logic had 131 ps of setup slack (slow
   corner) and 23.6 ps of hold slack (fast corner), with no routing violation (layout).
   In the CI run of commit ff2e409 the bench gave the same figures in 6271 CPU s, and
   the layout fault's rerun took 5654 CPU s. The bench allows 120 minutes.

Open at the slow corners
------------------------

These were met in the first runs of the block benches at every corner, with the lane's
draw. The first three are closed by the redesign below, as the development sign-off run
of commit e84b3c7 shows (Through the lane, below).

Converters at ss_cold
   With the track-and-hold ahead and the lane's draw, the converters give no decision
   within the 125 ps hold for inputs beyond about 30 mV, so no threshold table and no
   code can be measured there. The P-type path is the slow one.

DFE shift at ss_hot
   Through the whole slice the DFE shift reaches only 3.4 ps at code 7 and falls between
   some codes, although dfe_delay alone gave 12.7 ps at ss_hot with sharp input edges.
   The cause is the code's own switches loading the path that prev does not select
   (DFE delay, under the redesign below).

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

Redesign for the slow corners
-----------------------------

The cells below were redesigned and measured with bench/devblock.py, which runs the
blocks bench's own decks one part at a time, at every corner and at the four crossings,
with the lane's draw. From commit e84b3c7 they are the cells in cells/. The figures in
the subsections are those of the block decks while each cell was designed; the
development sign-off run of commit e84b3c7 (`signoff run` whole, every bench at all five
corners, outside CI) took them through the lane, and its figures are under Through the
lane at the end. The dfe_delay and phase detector described here are the closed-loop
cells, which the loop-unrolled DFE of commit 6617a5b replaced (Loop-unrolled DFE). Each of
its branches keeps this dfe_delay's code loads and output device, and each of its arbiters
the sizes of the phase detector of commit 59e715f.

Converter
~~~~~~~~~

Speed of the first converter at ss_cold
   In slice 0 at ss_cold with the input at 0.35 V, the tail pulled ntail to 20 mV within
   10 ps, so the 5-fin reference device ran at V_GS = 0.33 V, just above its threshold. It
   discharged nl at 8.7 mV/ps, about 21 uA into 2.4 fF, of which 1.9 fF were the 48 gate
   fins of the trimmed inverter, and that inverter switched only at 0.27 V. nl reached
   half swing after 45 ps and the inverter's output after 62 ps. The 2-fin inverter that
   drove 34 fins of output-NAND legs, then the NAND, then dfe_delay brought out_l to 87 ps
   and dl to 107 ps. The P side started 12 ps late behind the local clkb inverter and
   charged pl at 5.6 mV/ps with V_SG = 0.30 V, reaching half swing at 85 ps, so for held
   inputs below about -20 mV out_h came from the P path after 115 ps and missed the hold.

Pairs whose tails do not limit the current
   N and P pairs merged through pull-downs on the N nodes gave 59 to 84 ps at ss_cold but
   only 0.10 ps/mV at ff_hot, where at V_GS = 0.35 V the pair current is 2.4 times that at
   ss_cold and gm/I is 9.7/V. The redesigned N pair shares a 3-fin tail that limits its
   current, which keeps it in weak inversion and makes its ramp time vary only 1.5 times
   between ss_cold and ff_hot. A clocked stacked discharge of a MOS-gate load pulls both
   N nodes down at about 49 ps at ss_cold and 54 ps at ss_hot, which bounds the late edge
   there and acts at the fast corners only beyond about +-60 mV. A 4-fin P pair drives
   only out_l, where it sets the earlier edge below -60 mV (on both outputs it clamped the
   curve at ff_hot, 0.30 to 0.24 ps/mV).

Trim by ratios
   Switched widths, loads or currents on weak-inversion nodes move the threshold in
   proportion to nkT/q, 1.6 times more at 105 C than at -40 C, and binary legs of
   weak-inversion devices lost monotonicity under the draw. The redesigned trim shifts a
   reference sampled from VREF onto about 5 fF by switched capacitors, so its
   input-referred step is a ratio of capacitors times vdd, within about 6 % over the
   corners and monotonic by construction. Plates switched on the evaluation edge moved the
   reference during the ramp and made steps of 8 to 9 mV, so they are reset as soon as the
   evaluation ends and switched before the sampling window closes. This departs from the
   trim on inverter strength of the specification's description of the converter, which
   needs the specification's keeper to agree before it lands.

Figures of the redesign
   Slice 0 with the first dfe_delay: gain 0.366 ps/mV at tt, 0.414 at ss_cold, 0.412 at
   ss_hot, 0.324 at ff_cold and 0.296 at ff_hot (0.4 missed at tt and the fast corners);
   latest edge at DFE code 7 76.8, 98.0, 89.1, 64.2 and 59.9 ps (within 100 ps at every
   corner and crossing); trim steps 2.6 to 3.5 mV at tt, 3.2 to 3.65 mV at ss_cold and
   2.75 to 3.3 mV at ff_hot on each code's own curve, no reversal at any corner; reach
   from code 16 +55.8/-46.0 mV at tt, +57.0/-49.2 at ss_cold and +52.4/-45.5 at ff_hot
   (the -50 mV end missed by 1 to 4.5 mV). Every slice decides at every corner, so
   ss_cold gives a transfer curve. 49 uW a converter at tt. The gain is held down by
   the latest-edge bound: the pair gets about 40 ps of ramp at ss_cold and 27 ps at
   ff_hot, which at gm/I of about 20/V gives about 0.5 ps/mV near zero and 0.30 over +-60
   mV. The blocks bench's threshold rule (a trim moves the curve in time) is exact near
   the threshold but distorts the reported steps of a trim that moves a voltage.

Trim thresholds read from one curve
   The blocks bench measures each slice's curve at trim 16 and only the gap at 0 mV at
   the other codes, and reads each code's threshold off the code-16 curve as if the code
   moved the curve in time. A design run at tt on one converter of the offset bench
   (seed maywake-offset-0, thresholds found directly on held levels 5 mV apart at nine
   codes) put them at +61.6, +47.6, +33.6, +19.7, +5.9, -8.1, -22.1, -35.4 and -43.8 mV
   for codes 0 to 28 in fours and 31: steps of 3.5 mV a code within +-30 mV. The rule
   read +53.9 to -55.2 mV: within 0.6 mV of the direct thresholds at codes 12 to 20,
   2.5 mV off at codes 8 and 24, and 5 to 11.5 mV off beyond +-35 mV. Reading the code as a shift along the input axis
   instead was as far off the other way (+71.0 to -41.9 mV), because the code changes the
   curve's shape as well as its place. The rule was kept, and the rows vtc_trim_step and
   vtc_trim_range judge its figures. Each code's threshold was later measured directly on
   slice 0 at every corner and on slices 1 to 3 at ss_cold (Trim thresholds measured
   directly, Trim steps at the negative end).

Gain at ff_hot
   The edges of the product's slice 0 at ff_hot show what holds the gain at 0.296 ps/mV
   (design runs of `python3 bench/devblock.py slice0 --corner ff_hot`, transistors, the
   lane's draw). From 0 to +80 mV the earlier edge (dh) moves 11.6 ps earlier but the
   later edge (dl) only 5.0 ps later, of which 1.0 ps above +40 mV. From 0 to -80 mV the later edge (dh)
   moves 14.8 ps and flattens at 52.4 to 54.2 ps from -60 mV down, where the clamp ends
   it, while the earlier edge (dl) moves only 5.2 ps. With the timer load at 28, 34 and 38
   fins the later edge flattens at 60.7, 65.2 and 68.0 ps at -80 mV. The P path never set
   the earlier edge within +-80 mV. On both outputs behind a lockout it moved the edges at
   +-80 mV by at most 0.6 ps, and a 4-fin P tail did not change that. A 2-fin N tail alone
   moved the edges near 0 mV 5 to 7 ps later but left the gain at 0.294 ps/mV, because the
   later edge then flattened at 53 to 56 ps from -40 mV down. With the clamp moved later
   as well (timer load 28 fins) the gain rose to 0.349 ps/mV, and the latest edge at
   ss_hot to 87.8 ps. The input side's edges move about twice as far as the reference
   side's, which is also the curve's asymmetry about its threshold (Design review of the
   plan, Third round, R15). Its cause is not traced.

Gain against the latest edge
   With the N tail at 2 fins, raising the timer load from 28 to 34 and then 38 fins gave
   slice 0 0.033 and then 0.014 ps/mV more at ff_hot, and 5.2 and then 3.2 ps more latest
   edge at ss_hot (table under vtc_gain in Rows still open). The gain at ff_hot is held by
   the clamp on the input side's later edge and by the reference side's later edge, which
   stops moving above +40 mV, so a later clamp buys gain at ff_hot only with latest edge
   at the slow corners. At 38 fins the latest edge at ss_hot is 96.2 ps for 0.396 ps/mV at
   ff_hot, and the 0.42 ps/mV that the least slice would need lies beyond 100 ps on this
   trend. Closing the row needs a ramp that varies less over the corners than that of the
   tail-limited pair, so that ff_hot gets the ramp time that ss_hot has now.

Trim steps at the negative end
   On the product's slice 0 the directly measured steps (Trim thresholds measured
   directly) are 3.3 to 3.55 mV a code from code 0 to code 20 at tt and fall to 2.1 mV by
   code 31. At ff_hot they fall to 2.2 mV from about code 12 on, at ss_hot and ss_cold to
   3.0 and 3.2 mV over the last codes, and at ff_cold from 3.2 mV at code 14 to 1.4 mV at
   code 31. Code 31 then reaches only -36.3 mV at tt and -22.0 mV at ff_cold. The steps
   shrink only where the codes lower the sampled reference, which lowers both inputs of
   the pairs at the threshold and so makes the N edges later and the P edges earlier. The
   P path reached only out_l, so it can move the threshold up there. With the P path on
   both outputs (N26 and N28 on wh, as N30 and N32 are on wl) behind a lockout (a 2-fin
   PMOS in series with each P pull-up, gated by the other output), the P path acts on both
   edges alike, and every step lies between 3.4 and 3.7 mV at tt, 3.4 and 3.6 mV at ss_hot,
   3.2 and 3.4 mV at ff_hot and 3.0 and 3.6 mV at ff_cold, where code 31 then reaches
   -40.8 mV instead of -22.0 mV. The lockout lets the P path give only an earlier edge.
   Once one output has risen, the P path can no longer end the other output's late edge,
   which on both outputs without a lockout clamped the curve (Pairs whose tails do not
   limit the current). On slice 3 at ss_cold, whose code-16 threshold is negative, the
   steps grow instead over the same codes, from 3.6 mV at code 10 to 4.8 mV at code 24,
   and the lockout leaves them so (4.6 to 4.85 mV at codes 23 to 27). That growth has
   another cause, not traced. The first two codes of slice 3 also step by 6.2 and 7.4 mV
   (8.5 mV with the lockout), outside +-30 mV.

Reach against the converter's own offset
   The row vtc_trim_range takes the smaller of the furthest thresholds on either side of
   zero input, so it includes the converter's own offset. With code 16 at zero the far
   side is reached by 15 codes, so 50 mV on a converter whose code-16 threshold sits at
   V_os needs a mean step of (50 + V_os)/15 over codes 16 to 31. Slice 0 of the lane's
   draw has V_os of +10.6 mV at tt and +11.3 mV at ss_hot with the zero at code 16, which
   needs 4.04 and 4.09 mV, beyond the 4 mV step. With C2 of 15 units the far side has 16
   codes, but code 15 is then the zero. A 5-bit trim with equal steps of at most 4 mV
   cannot meet the row on this draw. Slice 3, whose code-16 threshold is -2.6 mV at
   ss_cold with the zero at code 16, reaches 60.0 mV. The row needs a sixth trim bit,
   larger steps outside +-30 mV (which binary plates cannot give), or the reach taken
   about code 16's own threshold, which is the specification keeper's decision.

Unit capacitor of the trim
   The trim's unit capacitor (C3) is 0.025 fF, against the architecture's condition of at
   least 0.1 fF for a trim by switched capacitors. Keeping a step of about 3.5 mV with a
   0.1 fF unit needs about 20 fF on sref instead of about 5 fF, and the held node's
   kickback would then have to be matched to the sampled reference again. It has not been
   changed. The converter with the 20 fF reference below takes 0.1 fF units.

Plates of the 20 fF reference
   With 0.1 fF units (0.1 to 1.6 fF), a 1.6 fF centring plate C2 of 16 units and about
   12.5 fF of sampling capacitor, the first netlist kept the plate drivers and the shift
   gate of the 5 fF reference. At ss_hot the shift rose from 35 to 15 ps before the
   evaluation and plate 4 fell until 20 ps into it, so sref fell from 0.385 to 0.349 V in
   the first 30 ps of the evaluation (slice 0, code 16). The plate drivers were scaled
   with their plates (2 to 8 fins), the shift gate to 16 fins and its drivers to 4 and 8
   fins, and the MOS-gate loads of the window's delay line were removed.

Sampling window of the 20 fF reference
   The shorter delay line then left a window of about 20 ps at ss_cold, in which the
   10 + 14 fin switch took only about 70 % of sref's error away, and sref sat 69 mV above
   VREF before the evaluation (slice 0, code 16). The window now opens from clkb as the
   evaluation ends instead of two stages later, the switch is 56 + 40 fins and its gates
   are driven through a 10-fin NAND and a 10/14-fin inverter. About 92 % of sref's error
   is taken away in one window at ss_cold and 96 % at ss_hot, and the slice decks repeat
   their first evaluation three times ahead of the schedule, because the sampled
   reference takes a few evaluations to settle after the supply ramp. A 4-fin MOS-gate
   load on delay7 holds the shift until the window has closed, since the shift edge over
   the window's end leaked part of the centring plate's step onto VREF, so code 16 was not
   the trim's zero there. Plate 4 settles by about 15 ps before the evaluation at ss_hot.

Pedestal of the sampled reference
   With the switch at 40 n and 56 p fins the p half's feedthrough left sref about 3 mV
   above VREF after the window, while the held node falls about 5 mV as the track-and-hold
   opens. With a quarter of the old kickback on sref, the code-16 threshold of slice 0
   moved from +7.0 to +19.8 mV at tt and to +20.4 mV at ss_hot, which leaves code 31 about
   32 mV below zero. The switch is now 56 n and 40 p fins, so sref's pedestal is negative
   like that of the held node. Sref then sits 12.4 mV lower at tt and 10 mV lower at
   ss_hot, and slice 0's code-16 threshold is +8.1 and +11.0 mV (probe decks of the slice
   deck on copies of the cell at tt and ss_hot, transistors, the lane's draw).

Kickback on the input side
   With about 20 fF on sref the reference side's kickback in the first 30 ps of the
   evaluation is that of the held node. The moves below are those of slice 0 at its
   code-16 threshold (probe decks of the slice deck at code 16, transistors, the lane's
   draw, cells of this change and of commit da641c1):

   ========  =========  ==============  ==============  ==============  ==============
   Corner    Threshold  Held node (mV)  sref (mV)       Held node (mV)  sref (mV)
             (mV)       20 fF           20 fF           5 fF            5 fF
   ========  =========  ==============  ==============  ==============  ==============
   tt        +8.1       -2.5            -3.1            -2.9            -14.3
   ss_hot    +10.9      -1.9            -2.5            -1.6            -12.2
   ss_cold   +13.1      -1.0            -2.2            -1.1            -10.4
   ff_cold   +3.3       -3.9            -3.3            -7.4            -15.3
   ff_hot    +1.6       -3.1            -4.1            -4.8            -18.3
   ========  =========  ==============  ==============  ==============  ==============

   The two agree within 1.2 mV at every corner, against 8 to 14 mV before. The held
   node's move still follows the input, from +7.5 mV at -80 mV to -11.5 mV at +80 mV at
   ss_hot, while sref moves -3.6 to -1.9 mV over the same inputs.

Skew of the DFE midpoint
   The blocks bench measures the skew directly (dfe_midpoint_skew). On the converter of
   this change the P path acts on both outputs behind a lockout and the kickback is
   matched, but the row is met only on some slices (table under dfe_midpoint_skew in Rows
   still open). Slice 2 is worst at tt, ss_cold and ff_cold. Its code-16 curve at ff_cold
   crosses zero at +4.4 mV but is steepest between +10 and +20 mV (0.52 ps/mV there, 0.46
   from 0 to +10 mV and 0.34 from -10 to 0 mV), so the trained threshold sits on the
   curve's shoulder and the DFE's thresholds after a 0 and after a 1 move by 19.3 and 12.4
   mV. The trim balances the two edges' times at the phase detector, not the pair, so any
   time offset behind the pair (the converter's output stage, dfe_delay and the phase
   detector under the draw) moves the trained threshold off the curve's steepest point.
   Without the draw on dfe_delay and the phase detector, slice 2's skew at ff_cold falls
   from -3.48 to -2.17 mV, without it on the converter's pairs, tails and precharge
   devices to -1.56 mV, on its clamp and timer to -2.58 mV and on its output stage to
   -3.12 mV. With no draw on any cell the converter gives -0.05 mV at tt but -2.21 mV at
   ss_cold, where its curve is steeper above the threshold than below (6.74 against 5.28
   ps at 10 mV either side), so part of the skew at the cold corners is the design's own.
   With the track-and-hold's capacitor raised from 3 to 18 fF in a copy, so that both
   inputs of the pairs carry about 20 fF, the skew with no draw at ss_cold falls to
   -1.02 mV. About half of the design's own skew there comes from the unequal
   capacitance of the two inputs, which the track-and-hold's bandwidth does not allow
   to be closed on the held node.

Figures of the converter with the 20 fF reference
   Design runs `python3 bench/devblock.py skewN --corner C --dfe 6` on the cells of commit
   28e8f30 (transistors, schematic, the lane's draw, each code's threshold found directly,
   trained trim taken as the code whose threshold lies nearest 0 mV, DFE code 6), worst
   or least of the four slices:

   =================================  ======  ======  =======  =======  ======
   Figure                             tt      ss_hot  ss_cold  ff_cold  ff_hot
   =================================  ======  ======  =======  =======  ======
   least gain (ps/mV)                 0.371   0.401   0.410    0.315    0.283
   latest edge (ps)                   65.4    81.9    79.2     53.6     54.9
   largest trim step, +-30 mV (mV)    3.58    3.86    4.20     3.70     3.31
   trim reach (mV)                    38.3    34.4    30.7     40.1     36.7
   least DFE range (ps)               8.26    9.72    9.21     7.08     7.52
   DFE midpoint skew, worst (mV)      -1.29   +1.07   -5.45    -3.48    +1.05
   =================================  ======  ======  =======  =======  ======

   No level within +-60 mV was undecided and no trim step reversed at any corner. The
   code-16 thresholds of slices 0 to 3 at tt are +8.1, +4.2, +7.2 and -6.7 mV. A converter
   draws 84.8 uW at tt against 49.5 uW with the 5 fF reference, because its window, shift
   and plate drivers now switch a 96-fin switch and plates four times as large (probe of
   the slice deck with the converter on a supply of its own, slice 0). The earlier edge at
   +-80 mV leaves no earlier at the slow corners. On slice 0 it comes 36.3 and 31.0 ps
   after the evaluation edge at ss_hot for -80 and +80 mV (36.2 and 29.9 ps before), and
   37.7 and 28.9 ps at ss_cold (37.6 and 28.1 ps before). The loop deck at ss_hot
   (`python3 bench/devblock.py loop --corner ss_hot --dfe 6`, trims 20, 18, 19 and 14, the
   codes nearest 0 mV) gives -5.30 ps against -4.42 ps on the former cells at their
   trained trims 18, 17, 18 and 14. The next slice's earlier edge comes 0.9 to 1.1 ps
   later in every case, and the worst case (6 mV then -60 mV) loses 1.9 ps in the first
   slice's decision, whose time depends on how far 6 mV lies from that slice's trimmed
   threshold (+7.0 mV from it here). At ss_cold the same deck gives -7.07 ps with
   trims 20, 19, 20 and 15, where 6 mV lies only 4.5 mV above slice 0's threshold, and
   -0.96 ps with slice 0 at code 21, against -3.28 ps on the former cells at trims 19,
   17, 18 and 14. In the case -4 mV then +80 mV, which both runs share, the next slice's
   edge comes 1.5 ps later and the first slice's decision 0.7 ps later. The sign-off
   tool's blocks bench at tt on these cells
   (`signoff sim signoff/maywake.toml blocks --corner tt`, 652 CPU s) gave the same
   converter figures, trims 18, 17, 18 and 14, DFE code 6, a skew of 1.29 mV (slice 2), a
   loop slack of 5.87 ps and 0.116 UI of timing margin (model).

Worst case of the loop at ss_cold
   With the loop deck's codes at ss_cold (trims 20 and 19, DFE code 6) the case that sets
   the row is -20 mV on the first slice after +20 mV, with +20 mV on the next slice, and
   not a large input. After the DFE the first slice's two edges reach its phase detector
   only 1.1 ps apart (70.8 and 71.9 ps after its evaluation edge), so its decision at the
   later of q and qb comes 89.2 ps after its evaluation edge, 41.3 ps after the next
   slice's. The next slice's earlier edge for +20 mV comes 40.4 ps after its own
   evaluation edge, which gives -0.83 ps. The large inputs' edges of the counted cases
   come 38.3 to 39.5 ps after the evaluation edge, but against decisions that come 33.3
   to 34.2 ps after it. Design run `python3 bench/devblock.py loop --corner ss_cold
   --trims 20,19,20,15 --dfe 6` on the cells of commit 3210ace (transistors, schematic,
   the lane's draw, 22 CPU s), with the deck's converter outputs and the first slice's
   phase detector inputs saved as well.

Limit on the earliest edge
   A timed hold on both outputs was tried on copies of the cell. A 1-fin PMOS on clk
   precharges a timer node, and a single 1-fin NMOS on clk, in saturation like the pair's
   tail, discharges it into a 14-fin MOS-gate load (2 gate fins added on clk). Inverters
   of 2 and 8 fins sharpen the ramp into a hold signal, and a 3-fin NMOS on each output
   keeps it low until the hold falls, 37.0 ps after the evaluation edge at ss_cold. The
   +80 mV edge then leaves at 36.8 ps instead of 28.1 ps. Each figure below is a design
   run of the loop deck as above on the cells of commit 3210ace with the trial devices
   (transistors, schematic, the lane's draw, 20 to 41 CPU s each).

   The hold alone gave -0.34 ps at ss_cold (-0.31 ps released at 38.4 ps). Its drain on each output made the first
   slice's own earlier edge, which a slow ramp sets, 1.2 ps later and its later edge
   0.7 ps later, so the first slice's gap at the phase detector fell from 1.1 to 0.8 ps
   and its decision came 2.2 ps later. In a probe of the loop deck with the hold on the
   next slice's converter only, the slack was +2.5 ps. Other holds of 3 to 12 fins
   released at 32.5 to 41.6 ps, PMOS of 8 to 40 fins in series with the pull-ups, and
   1-fin NMOS source followers that keep nh and nl up until the limit gave -0.6 to -25.6
   ps. A 40-fin series device stored enough
   charge on its inner node to raise the output ahead of the limit. Limits later than
   about 42 ps gave +8.3 to +9.8 ps, but only because the first slice's decision in the
   worst case no longer changed, so that case dropped out of the count.

   With the output stage's reset devices at 1 fin (next paragraph) the 3-fin hold gave
   +2.62, +8.46, +12.53 and +18.91 ps at ss_cold, ss_hot, tt and ff_cold. The single-device
   timer does not track the ramp, however. It releases at 37.0 ps at ss_cold, 41.9 ps at
   ss_hot, 31.6 ps at tt and 24.9 ps at ff_cold, while the small inputs' edges come
   later at ss_cold than at ss_hot. The limit flattens the curve above about +20 mV at
   ss_cold and reaches the small inputs at ss_hot. Slice 0's gain fell to 0.362, 0.241
   and 0.258 ps/mV at ss_cold, ss_hot and tt, against 0.423, 0.411 and 0.371 ps/mV
   (design runs `python3 bench/devblock.py slice0 --corner C`, 77 to 103 CPU s). The
   limit was not kept. A limit that leaves inputs within +-25 mV untouched cannot move
   the +20 mV edge that sets the row at ss_cold, and the gain row is fitted over +-60 mV,
   so any limit within that range lowers it.

Output stage's reset devices at 1 fin
   N27 and N31, the upper devices of the output stage's reset stacks, were taken from 3
   to 1 fin. This takes 2 fins of drain off each output and 2 gate fins off nh and nl. The
   loop deck then gives the figures below. Each is a design run of `python3
   bench/devblock.py loop --corner C --trims T --dfe D` on the trial cell and on the cells
   of commit 3210ace (transistors, schematic, the lane's draw, 20 to 32 CPU s). At ff_cold
   and ff_hot the codes are those of the last loop_codes run that covered them.

   ========  ===========  ============  ============  =============  =============
   Corner    Trims, code  Slack,        Slack,        Select slack,  Select slack,
                          3210ace (ps)  1-fin (ps)    3210ace (ps)   1-fin (ps)
   ========  ===========  ============  ============  =============  =============
   ss_cold   20 19, 6     -0.83         +1.20         -6.30          -4.33
   ss_hot    20 18, 6     +1.41         +2.96         -4.76          -3.23
   tt        19 17, 6     +10.10        +11.14        +5.90          +6.94
   ff_cold   19 18, 5     +15.51        +16.51        +13.02         +14.14
   ff_hot    17 16, 4     +20.09        +20.79        +17.90         +18.51
   ========  ===========  ============  ============  =============  =============

   The lighter nh and nl make the ramps shorter, which costs gain at ss_hot. Slice 0's
   gain goes from 0.423 to 0.444 ps/mV at ss_cold, from 0.411 to 0.401 at ss_hot and from
   0.371 to 0.374 at tt, but slice 1's goes from 0.400 to 0.381 ps/mV at ss_hot. That
   slice sets the gain row there, which the cells of commit 3210ace meet by 0.0004
   ps/mV. The DFE range of slice 0 falls from 9.37 to 8.45 ps at ss_hot and from 8.30 to
   8.25 ps at tt, and that of slice 1 from 9.30 to 8.22 ps at ss_hot. The latest edge is 1 to 2 ps earlier. The
   thresholds of the 32 codes of slice 0 at ss_cold moved down by 0.1 to 0.7 mV, and the
   DFE midpoint's skew of slice 0 at its trained trim was -1.26 mV at ss_cold and +1.25 mV
   at ss_hot, against -2.52 and +0.95 mV in the blocks bench. These are design runs of
   `python3 bench/devblock.py sliceN --corner C` and `skew0 --corner C --trims T --dfe 6
   --slice-result R` on the trial cell (transistors, schematic, the lane's draw, 11 to
   100 CPU s), against the blocks bench of commit 3210ace at ss_cold and ss_hot and
   `slice0` on its cells at ss_hot and tt. The reset devices at 2 fins gave +0.50 ps at
   ss_cold. With 1-fin reset devices and a 2-fin gate load on nh and nl, which restores
   their capacitance, the slack was -0.15 ps at ss_cold and slice 1's gain 0.399 ps/mV at
   ss_hot. The slack bought at ss_cold therefore comes from the shorter ramp, and it costs
   gain. The change was not kept, because it would fail the gain row at ss_hot.

Trim reach against the offset bench's draw
   In the CI run of commit 1b5ffce the offset bench at ss_hot left converter 42 untrimmed
   at 45.1 mV (offset.residual_mv), against 12 mV. Its decisions at V_TT were 0 at every
   code from 0 to 31, so its threshold at code 16 (+45 mV) lay beyond the reach of the 15
   codes above 16, whose 0.1 fF units gave about 40 mV there. The same seeds had all been
   trimmed within 3.6 mV with the 5 fF reference. The P path on both outputs and its
   lockout add devices whose draw moves the threshold, and the other 63 converters kept
   codes from 0 to 25. With 0.14 fF units on the same 20 fF (sampling capacitor 10.6 fF)
   the offset bench trimmed all 64 within 4.20 mV at ss_hot and 4.32 mV at ss_cold (design
   runs of `python3 bench/offset.py` on the cells of commit d4f923b, 1327 and 1385 CPU s),
   but in the CI run of commit 728b6da the blocks bench at ss_cold stopped: at the far
   codes, whose thresholds now lay 45 to 85 mV from V_TT, the gain fell to about 0.1 ps/mV
   and the gaps over the direct deck's levels did not rise with the input (a dip of 0.57 ps
   on slice 0 at code 30), so no threshold could be read there and no table was built. The
   unit is now 0.12 fF with the sampling capacitor at 11.6 fF, so that sref still carries
   about 20 fF and its kickback still matches the held node's, and a code moves the
   threshold about 1.2 times as far as with 0.1 fF (about 4.2 mV at tt). The offset bench
   then trims all 64 within 3.68 mV at ss_hot (design run on the cells of this change,
   1465 CPU s). The step exceeds 4 mV within +-30 mV (vtc_trim_step, listed), and the
   trained residuals grow to half of it. At ss_cold code 31 still folds on one slice
   (design run of `python3 bench/run.py lane --corner ss_cold` on the cells of commit
   b159432 with the former direct deck), so the direct deck now leaves a code without a threshold where its
   gaps never cross zero, and the blocks bench prints the count of such codes
   (blocks.vtc_unbracketed_codes). A code whose gaps do cross zero must still rise with
   the input, except for a dip smaller than the 0.25 ps within which one deck's gaps hold
   at a 2 ps step. The model places a far code without a threshold beyond the measured
   curve on its own side, as before.

DFE delay
~~~~~~~~~

Code loading the idle path
   In the first cell each load sat behind a code transmission gate and then a prev
   transmission gate, so with a code bit on, the junctions between the two gates loaded
   the first node whether or not prev selected that path. In slice 0 at ss_hot, code 7
   with prev low slowed the idle H first node from 16.1 to 30.6 ps after the converter
   edge and the selected L node from 15.1 to 31.6 ps (+16.4 against +21.1 ps at the
   outputs). The shift came only from that small difference, which gave 4.8 ps of range
   with a -1.37 ps step and added 21 ps to the later edge. The old design deck drove the
   cell with sharp edges and gave 12.7 ps, so the design deck now drives the cell from
   the converter.

Loads behind one PMOS switch
   Each load is now an NMOS gate behind one PMOS switch, the only device on the first
   node. The latch output reaches the switch gate through a static transmission gate
   while the code bit is on, and the switch gate is held at vdd while the bit is off, so
   code 7 adds under 0.05 ps to the idle path at every corner. Through slice 0 with the
   first converter the range is 8.0 to 11.9 ps over the five corners and 8.0 to 11.4 ps
   at the four crossings, every step above 0.89 ps, and code 7 adds 7.9 to 11.9 ps to the
   later edge (21 ps before).

Switches set the weights
   With 1-fin switches, going from 3, 6 and 12 to 2, 5 and 11 load fins moved the ss_hot
   range only from 15.7 to 15.1 ps, because the load node lagged its first node by 0.17 V
   during the fall. Switches of 2, 3 and 6 fins with 3, 11 and 26 load fins give steps of
   0.9 to 1.3 ps at ff_cold.

PMOS loads against the corner spread
   PMOS gate loads were tried to narrow the spread between corners. The ss_hot to ff_cold
   ratio rose from 1.49 to 1.81, because at -40 C the PMOS load inverts only late in the
   swing. NMOS loads were kept.

Reset before the next edge
   The converter outputs stay high for about 100 ps into the reset phase at ss_hot, so the
   first node and any selected load are reset only in the last few tens of picoseconds. A
   4-fin pull-down with a 3-fin reset left the first node 11.3 mV below vdd when the
   converter fired; a 4-fin reset leaves 0.4 mV.

Select coupling
   A select change couples through the switch gates about 20 mV down into the selected
   first node and up to 25 mV up into the idle one, and recovers within about 15 ps at
   ff_cold, so a late select gives slightly less than the settled shift.

Loop slack with the first converter
   With the new cell and the first converter, the loop slack at code 7 (48 ps spacing, to
   the second slice's earlier converter edge) is -2.2 ps at tt, -12.7 at ss_hot and -9.7
   at ss_cold, against -20.3, -5.0 and +14.7 ps for the old cell on the same trims (the
   cells flip slice 0's decisions on different inputs, so the like case is the fair
   comparison: it improved by 8 to 18 ps). In each failing case slice 0 decides a -4 mV
   input 94 to 124 ps after its evaluation edge, while slice 1's +80 mV edge arrives at 92
   to 115 ps, so the rest is the converter's latency.

Output inverter for the loop
   The loop deck at ss_hot (trims 18 17, code 6) showed that the first slice's own
   dfe_delay takes about 22 ps from its converter edge to the phase detector's input on
   the loaded path, and every picosecond of it is loop time. With the phase detector's
   inputs at 8 fins, the output PMOS of each path went from 6 to 12 fins, which moves the
   decision 2.6 ps sooner at ss_hot. A 5-fin first pull-down gave 3.4 ps as well but
   shrinks every load's shift by the same ratio, and the range at ff_cold was already 7.2
   ps, so it was not taken. The wider output device loads the first node and takes 0.3 to
   0.8 ps of range. Through slice 0 (`python3 bench/devblock.py slice0 --corner C`, design
   runs on the cells of commit 59e715f) the range is 8.20, 9.29, 9.57, 6.94 and 6.89 ps at
   tt, ss_hot, ss_cold, ff_cold and ff_hot, against 10.06, 9.80, 7.21 and 7.48 ps with the
   committed cells at ss_hot, ss_cold, ff_cold and ff_hot, every step at least 0.82 ps.
   Slices 1 to 3 give 6.79 to 7.00 ps at ff_cold and 6.84 to 7.02 ps at ff_hot. The latest
   edge is 63.5, 80.0, 77.2, 51.8 and 54.3 ps (80.1, 77.4, 51.9 and 54.2 ps with the
   committed cells).

Shift after a 0 against a 1
   The slice deck's DFE pairs give the shift after a 0 less the shift after a 1 (at 0 mV
   and trim 16, through the whole slice). On slice 0 with the cells of commit 59e715f it
   is, for codes 1 to 7, +0.04, +0.04, -0.03, -0.10, -0.17, -0.21 and -0.25 ps at tt,
   -0.16, -0.18, -0.27, -0.32, -0.42, -0.48 and -0.61 ps at ss_hot, -0.03, -0.13, -0.27,
   -0.29, -0.47, -0.59 and -0.68 ps at ss_cold, +0.09, +0.06, -0.02, -0.09, -0.18, -0.30
   and -0.26 ps at ff_cold, and -0.01, -0.05, -0.13, -0.14, -0.13, -0.18 and -0.13 ps at
   ff_hot. The committed cells give -0.67, -0.67, -0.28 and -0.24 ps at code 7 at ss_hot,
   ss_cold, ff_cold and ff_hot, so the wider output device adds no asymmetry. The part
   that grows with the code is the converter's curve, which is steeper on one side of the
   0 mV point that the deck uses.

Loads switched straight from the latch
   Two cells that drive the switch gates from prev and prevb directly, without the
   transmission gate, were tried on netlists in design runs at ss_hot and ff_hot, with the
   phase detector of trial 18 (Faster inputs into the arbiter). With each load an NMOS
   whose source and drain the inverted code bit ties to vss or vdd (a MOS varactor), the
   select reaches the switches with q and the select slack at ss_hot rose from -2.4 to
   +3.8 ps, but an off varactor still loads the selected node: code 0 shifts by 6.34 ps at
   ss_hot and 3.89 ps at ff_hot, and the range falls to 1.4 and 1.6 ps. With a static code
   PMOS in series behind the select switch, code 0 shifts by 5.18 and 3.29 ps through the
   junction node, and the range is 4.2 and 4.3 ps. Both leave the DFE with a large tap at
   code 0, so the transmission gate stays. Transmission gates of twice the width moved the
   select slack at ss_hot from -2.4 to -1.1 ps but the slack at q and qb from 3.7 to 3.0
   ps, through their diffusion on q, and were not taken either.

Phase detector
~~~~~~~~~~~~~~

Reset too slow for late inputs
   In the phase detector's own deck at ss_hot, with dfe_delay driving the inputs and the
   inputs returning low 30 ps into the next evaluation, the node that fell in the
   previous decision had recovered only to 0.31 V when the next strong edges arrived, and
   the gap at which the decision changes after a strong 1 and after a strong 0 differed
   by more than the 3 ps searched (3.5 ps at tt). The two 1-fin series PMOS of the reset
   were the cause. They are now 4 fins each, and the device next to each node is gated
   by that node's own input, so the winner's inner node is not discharged during the
   evaluation. The two thresholds now differ by at most 0.19 ps (ss_hot) with late
   inputs, at every corner and crossing, and the delay to q and qb is within 0.08 ps of
   the first cell's (19.7 ps at tt, 27.7 ps at ss_hot). In slice 0 at ss_hot every one
   of 65 decisions follows the sign of the gap, where the first cell kept a 0 for gaps of
   +0.02 to +1.55 ps.

The output drivers were not the memory
   With the real loads and the inputs returning early, the first cell's thresholds after
   a 1 and a 0 differed by only 0.06 ps at ss_hot, so the offset that followed the last
   decision came from the reset, and q and qb are still driven straight from the arbiter
   nodes. Output inverters taken from the opposite node starved the losing node (0.52 V
   at ss_hot), and outputs buffered through three or four stages cost 7 to 10 ps.

Regeneration at the slow corners
   At ss_hot the undecided nodes sit at 0.28 to 0.33 V, within about 0.1 V of both pairs'
   thresholds, and the regeneration time constant stayed between 8.7 and 11 ps over
   cross-coupled NMOS of 4 to 7 fins and PMOS of 2 to 4 fins. A 1 ps gap settles 52 ps
   after the later edge at ss_hot and 34 ps at tt, against an aim of 20 ps, and a 0.25 ps
   gap resolves before the capture edge only when the later edge comes by 60 to 98 ps.
   The inputs now carry 13 fins against 6, which makes dfe_delay's output edge 0.8 to
   1.0 ps later. The regeneration is still slower than the 20 ps aim. The loop deck later
   showed that it does not set the loop slack, because q crosses half supply 25.9 ps
   after the later input for a 1.0 ps gap at ss_hot, long before the nodes settle, and
   the output stage takes most of that time (Delay to q at the slow corners).

Delay to q at the slow corners
   The loop deck (`python3 bench/devblock.py loop`, cells of commit a4d97a1, the lane's
   draw) was probed at tt, ss_hot and ss_cold, in a copy that also wrote ah, al, ahb, alb,
   qb and the weight-4 switch gates of the second slice's dfe_delay. Each interval starts
   where the previous one ends. The first input is the earlier dfe_delay output at half
   supply, the arbiter node is the first of ah and al to fall through half supply, and
   the switch gate is the weight-4 gate of the second slice's dfe_delay.

   ==============================  ============  ============  ============  ============
   Interval (ps)                   ss_hot,       ss_hot,       ss_cold,      tt,
                                   trims 16,     trims 18 17,  trims 19 17,  trims 18 17,
                                   code 4        code 6        code 6        code 6
   ==============================  ============  ============  ============  ============
   first input to arbiter node     8.6 to 9.1    8.7 to 8.8    7.4 to 7.6    6.4 to 6.5
   arbiter node to q               15.3 to 17.9  16.0 to 17.4  14.3 to 16.7  11.5 to 12.3
   q to switch gate                4.3 to 6.0    4.6 to 6.2    4.2 to 5.1    3.2 to 3.6
   first input to q                23.9 to 26.9  24.7 to 26.3  21.7 to 24.3  17.9 to 18.8
   ==============================  ============  ============  ============  ============

   The output stage sets the delay. At ss_hot with trims 16 and DFE code 4 a gap of
   1.0 ps took 17.9 ps from the arbiter node to q, against 15.3 to 15.9 ps for gaps of 9
   to 26 ps, so the small gap added only 2 to 3 ps, and its q crossed half supply 25.9 ps
   after the later input edge. The slow settling of Regeneration at the slow corners
   therefore does not set the loop slack. With a large gap, ah is below 0.1 V within 7 ps
   of its half-supply crossing, and q then rises at about 25 mV/ps through the 4-fin
   pull-up against the keeper and the select of the next slice. On a small gap the losing
   node stays at 0.37 to 0.5 V for about 14 ps, so the pull-up that it drives is partly on
   and fights the falling output. On the committed cell qb changes up to 0.4 ps after q
   at ss_hot, so the figure read at q alone is up to 0.4 ps optimistic there.

Outputs buffered off the arbiter nodes
   Taking q and qb from 2-fin inverters off ah and al, with second inverters into 6-fin
   pull-ups, left each arbiter node 5 fins lighter. The first input reached the arbiter
   node only 0.6 ps sooner, but the extra stage added 5 to 7.5 ps between the arbiter
   node and q, and at ss_hot with trims 16 the slack fell from -11.6 to -16.1 ps. The
   outputs are therefore driven one stage from the arbiter nodes and made wider instead.
   An 8-fin pull-up straight from ah cut the rising q from 16 to 17 ps to 10 to 11 ps
   after the arbiter node, but the falling q still passed through the first inverter and
   waited for the winning node's slow tail. The first inverters therefore went to 6 fins,
   which switch sooner on that tail, and the pull-downs to 10 fins. The hold of each
   output has its pull-up in series with a 1-fin PMOS that the far first inverter turns
   off, so the hold no longer fights the falling output. With these changes the first
   input reaches the arbiter node 0.6 to 0.9 ps later, because ah and al carry 7 more fins
   of output gate, and the arbiter node reaches q 2.6 to 5.6 ps sooner. Wider
   cross-coupled PMOS (5 fins against 3) slowed the first fall of the winning node and
   cost 0.7 ps. The trials at ss_hot, in the order run:

   =====  ============================================  ==============  ==============
   Trial  Output stage                                  Slack, trims    Slack, trims
                                                        16, code 4      18 17, code 6
                                                        (ps)            (ps)
   =====  ============================================  ==============  ==============
   0      committed: 4-fin pull-ups from ah and al,     -11.6           -4.4
          3-fin inverters into 5-fin pull-downs
   1      2-fin inverters off ah and al, 3-fin second   -16.1           not run
          inverters, 6-fin pull-ups, 5-fin pull-downs
   2      8-fin pull-ups, 3-fin inverters, 8-fin        -11.5           not run
          pull-downs
   3      6-fin pull-ups, 5-fin inverters, 8-fin        -8.6            -1.3
          pull-downs
   4      8-fin pull-ups, 6-fin inverters, 10-fin       not run         -1.2
          pull-downs, hold pull-ups off while the
          output falls
   5      trial 4 with 5-fin cross-coupled PMOS         not run         -1.9
   =====  ============================================  ==============  ==============

Faster inputs into the arbiter
   With the decision read at the later of q and qb, trial 4 gives -1.2 ps at ss_hot with
   trims 18 17 and code 6, and its select reaches the next slice's switch gates 7.4 ps
   after the next slice's earlier converter edge. The loop deck's waveforms put about 22
   ps of the loop in the first slice's dfe_delay on its loaded path, 9.4 ps from the phase
   detector's first input to its arbiter node and 12.6 ps from there to q and qb. The
   trials below start from trial 4 and were run as design runs of the loop deck at ss_hot
   with trims 18 17 and code 6 (`python3 bench/devblock.py loop`, transistors, schematic),
   read at the later of q and qb. Trials 7 to 17 edit the netlists of a run of trial 4's
   cells and keep that run's draw of the lane's mismatch; trials 18 and 19 are the cells
   of commit 59e715f with their own draw.

   =====  ============================================  ==============  ==============
   Trial  Change from trial 4                           Slack (ps)      Select slack
                                                                        (ps)
   =====  ============================================  ==============  ==============
   6      none (trial 4 at the later of q and qb)       -1.2            -7.4
   7      dfe_delay output PMOS 10 fins                 +1.4            -4.8
   8      dfe_delay output PMOS 14 fins                 +2.4            -3.7
   9      dfe_delay first pull-down 5 fins              +2.2            -4.2
   10     arbiter inputs 7 fins                         0.0             -6.2
   11     cross-coupled NMOS 8 fins                     -0.7            -6.9
   12     pull-ups 12 fins                              -2.0            -8.1
   13     first inverters 4 fins                        -3.0            -9.0
   14     7, 10 and 11 together                         +3.2            -3.0
   15     output PMOS 12, inputs 8, cross NMOS 8        +4.2            -2.0
   16     15 with 14-fin pull-downs, 8-fin inverters    +5.4            -1.2
   17     output PMOS 12, inputs 8, cross NMOS 10       +4.5            -1.7
   18     17 on its own draw                            +3.7            -2.4
   19     18 with a 10-fin far and 6-fin near reset     +2.2            -4.0
   =====  ============================================  ==============  ==============

   From trial 18, cross-coupled PMOS of 5 and 7 fins gave +3.5 and +3.2 ps, cross-coupled
   NMOS of 14 fins +3.9 ps, and 6-fin pull-ups with 4-fin inverters +2.3 ps. Trial 16 puts
   a runt on q at ff_hot (Runt on q with wider pull-downs), and trial 18 holds the last
   decision more strongly (Memory of the last decision with wider arbiter devices), which
   trial 19 repairs at a cost of 1.5 ps. Trial 19 is the cell of commit 59e715f. The
   waveforms of trial 19 at ss_hot put 15 to 22 ps in the first slice's dfe_delay and 18.7
   to 19.4 ps from the phase detector's first input to the later of q and qb, against 24.7
   to 26.3 ps from the first input to q alone in the committed cell.

Runt on q with wider pull-downs
   With 14-fin pull-downs and 8-fin first inverters (trial 16), at ff_hot with trims 17 16
   and code 4, one evaluation that kept its decision pulled q from 0.73 V down to 0.36 V,
   below half supply, and back, while qb stayed low. The losing node dipped far enough for
   its first inverter to drive the wide pull-down. The bench counts a crossing of q or qb
   alone as a change, because the select moves with it, and gave 4.9 ps there. The
   pull-downs and first inverters were kept at trial 4's 10 and 6 fins, which give no runt
   in any of the loop runs of commit 59e715f.

Memory of the last decision with wider arbiter devices
   A design deck drove dfe_delay at code 0 with converter-like edges (12 ps, inputs
   returning low 20 ps into the next evaluation, the next edges 60 ps into it) into the
   phase detector, loaded by a second dfe_delay and a deserializer, and ran a strong
   decision of each sign (20 ps) followed by gaps of the opposite sign from 0.1 to 1.0 ps.
   The gap is read at the phase detector's inputs. With trial 18 the gaps decided wrongly
   after a strong opposite decision reach 0.88 ps at tt, 0.72 ps at ff_hot and 0.15 ps at
   ff_cold, against 0.32, 0.16 and none of 0.08 ps and above with the committed cell. The
   wider input and cross-coupled devices load ah and al, and the 4-fin series reset no
   longer restores the node that fell before the next edges. Reset devices of 8 fins each
   cut this to 0.25, 0.09 and none but cost 2.0 ps of loop slack at ss_hot. A 10-fin far
   device with a 6-fin device next to the node (trial 19) leaves 0.15 ps at tt (0.28 ps
   decided right), 0.11 ps at ff_hot (0.20 right), none of 0.08 ps and above at ff_cold,
   and 0.33 ps at ss_cold (0.54 right, against 0.86 and 1.10 ps for the committed cell).
   At ss_hot both cells keep the last decision for every gap up to 1.6 to 1.8 ps in this
   deck, whose 35 ps of low input is too short for the reset there, so ss_hot is not
   judged by it. In slice 0 the only decisions against the sign of the gap are one on
   0.12 ps at ff_cold, which the committed cells also decide so, and one on 0.02 ps at tt.

Near-metastable decisions at ss_cold
   At ss_cold with trims 19 17 and code 6 the loop deck's +6 mV bit lands 0.07 to 0.3 ps
   from the first slice's threshold, shifted by the DFE since that slice's prev is held at
   0. With trial 4 the gap there happened to leave the decision as it was, so the case did
   not count and the slack was +0.2 ps. With trials 15 to 19 the decision changes on a gap
   of 0.07 to 0.3 ps, ah and al hover at 0.28 to 0.33 V for about 15 ps, and the later of
   q and qb comes 27 to 35 ps after the first input, which gives -6.7 to -17.0 ps. On gaps
   of 1.4 ps and more the same cells take 16.5 to 17.6 ps at ss_cold. From trial 18 (-12.5
   ps there), cross-coupled PMOS of 5 and 7 fins, cross-coupled NMOS of 14 fins and a
   lighter output stage gave -8.8 to -14.1 ps, within the spread that the size of the gap
   alone gives. A timed enable of the loads in dfe_delay would have to come 53 to 57 ps
   after the next slice's evaluation edge to cover this case, later than the earlier edges
   of the 4 to 8 mV bits that the DFE is there for (48 to 52 ps at ss_cold in the same
   runs), so it was not built.

Deskew delay
~~~~~~~~~~~~

Switched-plate loads
   The first line switched NMOS gate loads through series NMOS switches, and its range
   spread 1.68 from ff_cold to ss_hot. Each load now has its gate on the line node and its
   drain and source on a plate that the code drives, so its channel forms only while the
   plate is low, and that charge falls with the supply and rises with the threshold as
   the drive does. The top three bits are thermometer-coded into seven units of four
   nodes. Through the deskew deck with the lane's draw the range is 107.9 ps at ff_cold,
   117.8 at ff_hot, 112.0 at tt, 110.0 at ss_cold and 123.8 at ss_hot (spread 1.15), the
   steps 0.44 to 2.42 ps, every code full width at every corner and crossing, and up to
   0.78 mW at tt. The operating point failed in 4 of 20 runs at ff_cold and ss_cold with
   the load drains on the plate, so each plate feeds its drains through 100 ohm, and the
   plate drivers are 12 to 36 fins, because 4-fin ones took 650 ps to move a unit's plate
   at ss_hot.

Pulse width along the line
   With 3-fin stages and 40-fin loads on 24 nodes, a 5 ps duty error at the input grew to
   16 ps at the output at ss_hot, and with the draw the high time fell to 31 ps at code
   63, because an NMOS load is inverted near vdd and a short high pulse starts its fall
   early. A 5-fin PMOS against the 3-fin NMOS with 35-fin loads on 32 nodes brings that
   gain to 1.24.

Duty-cycle error under the draw
   Without the draw the high time is 61.8 to 62.2 ps. With the lane's draw it is 57.9 to
   61.6 ps, 2.5 ps off at tt and 4.6 ps at ss_hot against the 2 ps aim. The output
   coupling averages the two lines, so half the difference of their own rise and fall
   asymmetries remains, which grows with the square root of the stage count. Removing
   the internal couplers made it worse and 2-fin couplers gained 0.3 ps for 14 ps of
   delay, so reaching 2 ps needs a correction after the line. A self-biased corrector
   removes the line's own error but does not settle within the code window (below), so a
   static duty trim set in training is the next candidate. This is open.

Duty-cycle corrector after the line
   A trial cell (commit 511fc50, not in the product) ends each line in a self-biased
   duty-cycle corrector ahead of its output driver. The line's last inverter drives an RC
   filter (3 kohm and 8 fF, which slows the edges to about 30 ps), AC-coupled through
   10 fF to a 3-fin NMOS and 4-fin PMOS inverter whose output feeds its own input through
   a resistor, so the DC level at that input is the mean of the inverter's output. A
   longer high time raises that mean, which moves both crossings of the slowed edge and
   shortens the high time again. The cross-coupled output pair grows from 2 to 4 fins to
   hold the two legs complementary. The inverter's trip point, from a DC sweep without the
   draw, lies 1.8 mV below mid-rail at tt, 5.8 mV above at ss_hot, 3.1 mV below at
   ss_cold, 7.6 mV below at ff_cold and 2.1 mV above at ff_hot. Design runs of the deskew
   part (64 codes, 6 cycles a code, 2 ps step) gave:

   ==========================  ===========  ===========  ===========  ===========
   Figure                      Product,     40 kohm,     20 kohm,     20 kohm,
                               tt           2-fin        4-fin        4-fin
                                            coupling,    coupling,    coupling,
                                            tt           tt           ss_hot
   ==========================  ===========  ===========  ===========  ===========
   deskew_duty_err_ps (code)   2.53 (47)    16.19 (0)    6.42 (0)     refused
   worst over codes 1 to 63    2.53         1.79         1.28         2.40
   (ps)
   median, codes not a         -2.04        -1.44        -1.10        -1.21
   multiple of 4 (ps)
   range (ps)                  111.9        116.6        113.0        (140.0)
   largest step (ps)           1.97         6.90         3.72         (19.34)
   smallest step (ps)          0.70         0.80         0.79         -0.16
   power at codes 0, 63 (uW)   538, 776     603, 838     620, 855     519, 706
   ==========================  ===========  ===========  ===========  ===========

   At ss_hot the deck printed all 64 codes but also its own error "code 0 delay by edge
   count and by window disagree", so the blocks bench refused the part. Its figures are
   read from the deck's log, and the two in parentheses include code 0, which has no whole
   pulse in its window. Through the strobe path (design runs `python3 bench/devblock.py
   strobe --corner C`, deskew code 0, 1 ps step, 20 kohm, 4-fin coupling) the phases'
   duty-cycle error is 1.13 ps at tt, 1.58 at ss_hot, 1.49 at ss_cold, 1.02 at ff_cold and
   1.28 at ff_hot (quadrature under phase_quadrature in Rows still open), after 13, 16,
   14, 11 and 11 strobe cycles to settle, with an insertion delay of 384.3, 522.5, 466.1,
   285.1 and 322.1 ps. The product at tt gave a duty-cycle error of 1.10 ps after 12
   cycles and 356.6 ps of insertion delay, so the corrector adds about 27 ps. It adds 81 uW at
   code 0 and 79 uW at code 63 in the deskew deck at tt and 75 uW in the strobe path deck
   (945.7 against 870.7 uW), about 5 fJ a bit at 16 Gb/s. With the line stopped the cell
   draws 67 uW at tt against 0.07 uW without the corrector, because both self-biased
   inverters rest at their trip points, and the outputs still rest near the rails (0.654
   and 0.024 V), held by the 4-fin coupling.

Offset of the duty-cycle corrector
   A self-biased corrector holds the mean of its inverter's output at that inverter's own
   trip point, so an offset of the trip point moves the high time by the period times the
   offset over vdd, about 0.18 ps per mV at tt. Under the 15 mV draw a trip point moves by
   about 10.6 mV (one sigma), so the corrector replaces the line's error by an error of
   its own. In 3.5 ns design runs at code 47 and tt (the deskew deck's drivers and loads,
   1 ps step, the 40 kohm corrector with 2-fin coupling), the error before the corrector
   was -2.83 ps and after it -1.29 ps with the draw on every device, -0.11 ps with the
   corrector's draws set to zero and +0.17 ps with only the two self-biased inverters'
   draws set to zero. The line's own error is removed, and the remainder is the
   self-biased inverters' offset. 4-fin output coupling cancels the part that is common to
   both legs, and at code 0 with 20 kohm it brought the error from -1.46 to -0.93 ps at tt
   and from -2.27 to -0.97 ps at ss_hot. Sizing cannot lower the rest under a draw of equal sigma
   on every device, and a duty trim set by a training step would remove it.

Settling of the duty-cycle corrector
   At rest the line's last inverter sits at a rail and the corrector's input at its trip
   point. When the line starts, the filter's mean moves to mid-rail and the coupling
   capacitor carries that step, about 0.3 V by the capacitive divider, to the corrector's
   input, which then recovers through the feedback resistor. With 40 kohm, code 0 of the
   deskew deck read 16.2 ps at tt, and with 20 kohm 6.4 ps at tt and no whole pulse at
   ss_hot. In the strobe path the error at ss_cold is still 5.0 ps on the first bits and
   falls below 1 ps about 0.8 ns later, and 1 ns into the burst it stays within 0.78 ps at
   tt, 1.23 ps at ss_hot, 0.88 ps at ss_cold, 1.67 ps at ff_cold and 1.42 ps at ff_hot
   (read from the deck's waveform with the bench's spacing rule). At the fast corners the
   corrector has settled before the first bit. With 10 kohm a design run at tt settled
   within the code window but left -1.91 ps at code 0 with 2-fin coupling, against
   -1.46 ps with 20 kohm, for a reason not traced. A plate change also disturbs the line's
   pulses for a few cycles, and the corrector spreads that over its own settling, so
   every fourth code (where bit 2 or a higher bit changes) reads up to 1.2 ps off the
   median of the others at tt and up to 3.6 ps at ss_hot, which made the ss_hot delays
   non-monotonic from code 55 to 56.

   The time available rules out any corrector that averages the output. At ss_hot the
   line's delay at code 0 is about 395 ps, so the first output edge of the deskew deck
   comes about 1.5 output cycles before the deck reads code 0 at 625 ps. In the strobe
   path the line's output starts about 0.5 ns after the strobe toggles, 4 output cycles
   before the first bit. A static duty trim, set by a training step like the converters'
   offset trim, has no such settling and would also take out the offset of its own
   devices.

Strobe receiver
~~~~~~~~~~~~~~~

Output that followed the channel's slow tail
   The amplifier stages have less gain at 8 GHz than at DC, so a slow differential offset
   at the pads moved the output edges 1.4 times (tt) to 1.8 times (ss_hot) as far as it
   moved the strobe's crossings. A passive equaliser ahead of the input stage (15 kohm
   with 20 fF on each leg and a 10 kohm bridge) passes 8 GHz at full swing and a quarter
   of the slow content. Over the burst at tt the output's duty cycle now moves from -0.5
   to -0.2 ps while the strobe's own moves from -2.6 to -0.5 ps.

Offset of the second stage
   With the lane's draw the thresholds of the second stage's legs differ by about 24 mV,
   which the first stage's low gain at 8 GHz passed on as 5.2 ps of duty-cycle error at
   ss_hot. 1-fin diode loads raise that gain at the same delay, and the error fell from
   4.2 to 1.4 ps.

Offset floor of the input legs
   Each input leg's threshold moves by about 10.6 mV under the 15 mV per-device draw, so
   the legs differ by about 15 mV (one sigma), about 4.7 ps of duty-cycle error at the
   channel's 6.4 mV/ps. Sizing cannot help under a draw of equal sigma on every device,
   so holding 2 ps over draws needs an offset trim with a training step or a duty-cycle
   correction loop. This is open.

Phase divider
~~~~~~~~~~~~~

Phase divider redesign
   The rising edges of ph0 and ph2 were timed by clk_n alone and those of ph1 and ph3 by
   clk_p alone, so 2 ps of skew between the inputs gave 3.4 ps of quadrature error on
   clean clocks at tt. Two 2-fin inverters now cross-couple the buffered clocks, and the
   same skew gives 0.5 ps. At ss_hot the first ph3 pulse after reset was 32 ps wide and
   90 ps late, because its enable was released on the falling edge on which the counter
   moved and the 1-fin enable stages took about 90 ps to drive 11 fins. The enables and
   the NOR and NAND gates were removed, so in reset ph2, ph3, phb0 and phb1 rest high and
   the other phases low (the counter's own state), and every first pulse after the
   release is full width at every corner and crossing. With the lane's draw the NOR and
   two inverters of each phase had moved its duty cycle by up to 2.4 ps and the 3-fin
   latches by up to 2.7 ps, so each phase is now one inverter on a 7-fin latch output. The
   hold slave is dual-rail and drives only the first stage, and the static resets take an
   early copy of the release one clock period ahead. Without the gates ck1g came 57 ps
   after ph1 at ss_hot, close to ph2, so the 2 GHz and 1 GHz stages went to 6 fins and the
   ck1g buffer to 10 and 24 fins (36.7 ps at tt, 48.7 ps at ss_hot).

Quadrature after the divider
   Through the strobe path with the first deskew line, the phases' duty-cycle error is
   1.1 to 1.7 ps at every corner and both deskew codes, but their quadrature error is 2.3
   ps at tt, 5.4 ps at ss_hot and 5.5 to 11.6 ps at ss_cold (code 0 and 63), because a
   divider that switches on both clock edges passes on the input's own duty error (+2.2
   to +3.5 ps from the deskew line at code 0, more at code 63, and about +2 ps from the
   receiver's draw at ss_hot). With the redesigned deskew line it falls to 0.8 to 2.8 ps
   at tt and ss_hot. phb, which carries about five times the load of ph from the same
   latch node, reaches 4.4 ps of duty-cycle error at ss_hot in the divider's own deck.

Strobe wake bench
   A burst run with a 5 or 20 ps largest step stopped on a time step too small at en, and
   waiting the whole 32 ns settle count at 2 ps costs about 8 CPU minutes a code. The
   settle run therefore waits the whole count at a step that grows to 100 ps, held at 2 ps
   over the supply ramp and the wake, and the burst runs open the gate one clk cycle
   after en. The receiver's start-up, taken from its own supply current, is 65 to 89 ps
   against the 32 ns of the reset SETTLE count.

Through the lane
~~~~~~~~~~~~~~~~

The development sign-off run of commit e84b3c7 (`signoff run signoff/maywake.toml` whole,
every bench at all five corners, outside CI) took the redesigned cells through the blocks
and lane benches (transistors, schematic, the lane's draw; the codes are those that the
RTL found on each corner's model). Figures at tt, ss_hot, ss_cold, ff_cold and ff_hot:

- PRBS7 errors over the compared bits: 0 in 272, 0 in 256, 0 in 272, 0 in 272 and 0 in
  272, so the lane carries the burst at every corner, with trims 18 17 18 14, 18 17 18
  14, 19 17 18 14, 19 18 19 14 and 17 16 17 13, DFE codes 6, 6, 6, 6 and 4 and deskew
  codes 29, 31, 29, 45 and 24. At ff_cold the 2 ps step stopped on a time step too small
  and the run was repeated at 1 ps, as before.
- Energy per bit: 0.084, 0.073, 0.068, 0.106 and 0.105 pJ.
- Worst gap at the phase detector, transistors against model: 4.61 against 4.66 ps, 7.78
  against 2.42, 3.95 against 3.03, 2.77 against 3.33 and 3.99 against 4.30 ps (model
  agreement 0.9, 68.9, 23.3, 20.2 and 7.7 %; see DFE in the burst comparison).
- Converter: latest edge 64.5, 80.7, 78.1, 52.9 and 54.2 ps; least gain 0.364, 0.399,
  0.396, 0.317 and 0.279 ps/mV; largest trim step within +-30 mV as the blocks bench
  reads it 4.29, 4.40, 4.52, 3.67 and 3.66 mV, no reversal; every level decided.
- DFE range 8.19, 9.65, 9.17, 6.91 and 7.28 ps, smallest step 0.58 to 0.81 ps; loop slack
  at 48 ps 6.6, -4.4, -3.3, 15.1 and 17.6 ps.
- Deskew range 111.9, 123.8, 110.0, 107.9 and 117.8 ps, steps 0.44 to 2.42 ps, no failing
  code; its output's duty-cycle error 2.53, 4.64, 2.82, 1.72 and 2.27 ps.
- Phases: duty-cycle error 1.10, 1.20, 1.25, 1.02 and 1.25 ps; quadrature error 2.06,
  0.76, 1.44, 4.05 and 3.32 ps; no runt; settled after 11 to 14 strobe cycles.
- Training 1268, 1256, 1254, 1268 and 1268 ns, fast wake 52 ns; the model's timing margin
  at the trained codes 0.095, 0, 0, 0 and 0.138 UI.
- Strobe wake at ss_cold and ff_hot: no boundary change over four wakes at deskew codes 0
  and 63, start-up 0.067 and 0.089 ns, 31.9 ns inside the settle count.
- Track bandwidth 41.4, 24.7, 27.6, 75.1 and 69.8 GHz; h0 43.07, 46.47, 46.43, 38.45 and
  38.43 mV.
- CPU: blocks 1063, 1032, 1129, 1068 and 1053 s; the lane deck 3.26 to 3.48 CPU s a bit
  (6.95 at ff_cold at 1 ps). In this run the blocks benches at ff_cold and ff_hot started
  while the working tree held a trial threshold rule (Trim thresholds read from one curve),
  so their trim figures are not those of the commit; the lane benches there, and the CI run
  of commit ea17ccf, give the committed rule's 3.67 and 3.66 mV.

Rows still open
~~~~~~~~~~~~~~~

Each row of signoff/pending that the run above still misses, and each cost row, with its
recorded attempts and best figure. The fourth attempts are design runs outside CI on the
cells of commit a4d97a1 (transistors, schematic, the lane's draw unless stated).

timing_margin (at least 0.15 UI, model)
   1. First cells, DFE code by the summed error in ps (run 90f4274): 0 UI at every corner
      (Shared DFE code against unequal converter gains).
   2. DFE code by the least residual h1 on the worst converter: still 0 UI at tt, ss_hot,
      ff_cold and ff_hot (Shared DFE code chosen by its summed error).
   3. Redesigned converter with 3.5 mV trim steps and a narrower gain spread (run
      e84b3c7): 0.095 UI at tt and 0.138 UI at ff_hot, the best figure. At ss_hot and
      ss_cold the loop slack at 48 ps is negative, so the eye is taken without the DFE and
      closes. At ff_cold the margin at the trained codes is 0 UI (trained deskew code 45).
   4. Margin terms per converter at the trained codes (`python3 scripts/margin_terms.py`
      on blocks runs at tt and ff_cold that reproduce the CI run of commit ea17ccf, model,
      estimated 1e-12 with 1 mV rms noise and 1.5 ps rms jitter, DFE tap fixed at code 6
      while the instant jitters). The skew of the DFE midpoint, not the trim's residual,
      sets each converter's effective offset (DFE midpoint against the trim). With the
      effective offset removed every converter gives 0.172 to 0.173 UI at tt and 0.217 to
      0.221 UI at ff_cold. Re-optimising the sampling instant per converter gains nothing,
      because every trained instant but one lies inside its open region (converter 0 at
      ff_cold falls outside its 0.075 UI region). Trims taken at the code whose midpoint
      lies nearest zero, with the same DFE and deskew codes, give 0.111 UI at tt
      (converter 2 moves from code 18 to 17 and is left 1.93 mV off) and 0.194 UI at
      ff_cold (converters 0 and 2 move to code 18), which meets the limit at ff_cold on
      the model. The rule would be kept as a software step after the DFE code that writes
      each trim from the model's curves. It changes trained codes and rests on curves
      that the model takes from trim 16, so it lands only after the lane has run at every
      corner with the moved trims. At ss_hot (blocks run at ss_hot, loop slack -4.4 ps)
      every width is 0, and with the DFE taken as in time the widths stay 0 even at zero
      effective offset (an ideal tap gives 0.033 UI there), so the slow corners wait for
      the loop and the calibrated termination, whatever the trim.

   5. Symmetric converter (P path on both outputs, 20 fF sampled reference, 0.1 fF trim
      units), faster phase detector, and the model with the switched track-and-holds'
      pulse and the converters' missed fraction of the input's motion, in the CI run of
      commit 1b5ffce. The model gives 0.102 UI at tt, 0.169 at ff_cold (met) and 0.137 at
      ff_hot, and 0 at ss_hot and ss_cold. `python3 scripts/margin_terms.py --tap-in-time`
      on that run's lane folders (model of the schematic's measurements, estimated 1e-12
      with 1 mV rms noise and 1.5 ps rms jitter, tap fixed at its code) splits it by
      converter:

      ========  =========  ==============  ===========  ============  ===============
      Corner    Worst      Effective       Width (UI)   No offset     Trim at the
                converter  offset (mV)                  (UI)          midpoint (UI)
      ========  =========  ==============  ===========  ============  ===============
      tt        1          +1.81           0.102        0.159         0.102 (code 18)
      ff_cold   1          -1.42           0.169        0.210         0.169 (code 17)
      ff_hot    0          +2.31           0.137        0.211         0.190 (code 16)
      ========  =========  ==============  ===========  ============  ===============

      With no offset every converter reads 0.158 to 0.159 UI at tt, so the row at tt needs
      each effective offset within about 0.5 mV, less than half of the trim's 3.2 to
      3.6 mV step. At ff_hot the trim whose midpoint lies nearest zero would give 0.173 UI
      on the worst converter, which a software step after the DFE code could write from
      the model's curves (attempt 4); it is not built. At ss_hot and ss_cold even an ideal
      tap with no offset reads 0 UI on this model at 60 ohm.

   6. Every trim code's threshold read with the trim changed after the reference is
      sampled, and the offset search's last two codes compared over 64 decisions a slice
      (First evaluation after a trim change, Offset search between the last two codes), in
      the CI run of commit d1f6dfd: 0.085 UI at tt and 0.136 at ff_hot, and 0 at ss_hot,
      ss_cold and ff_cold (model). The effective offsets of converters 0 to 3 are 0.79,
      0.70, -0.14 and 1.35 mV at tt and 1.77, -0.88, -1.29 and -0.71 mV at ff_hot. At
      ff_cold the four converters' eyes at 1e-12 overlap only at deskew codes 10, 11, 47
      and 48 (0.143 UI there), and the training kept code 46, where converter 1's instant
      lies outside its eye. At the slow corners the loop slack is now negative as well
      (dfe_loop_slack, attempt 8).

   Analysis per corner. `python3 scripts/margin_terms.py RUN --tap-in-time` on each
   corner's blocks.json and codes.json of the CI run of commit ff2e409 (model of the
   schematic's measurements, estimated 1e-12 with 1 mV rms noise and 1.5 ps rms jitter,
   both aggressors). The DFE tap stays at its trained code while the instant is swept, and
   it is taken at every corner, also where the loop slack at 48 ps is negative. The
   effective offset is the trimmed residual plus the skew of the DFE midpoint, the mean of
   the thresholds after a 0 and after a 1 at the trained code, read from the converter's
   trim-16 curve moved to its trained trim. "Width" is read around the trained instant,
   "no offset" around the same instant with the effective offset removed, and "ideal" at
   the best instant with no offset and the tap set to h1 there.

   =================  ====  ========  ===============  ======  =========  =====  =========  =====
   Corner, converter  Trim  Residual  After a 0,       Skew    Effective  Width  No offset  Ideal
                            (mV)      after a 1 (mV)   (mV)    (mV)       (UI)   (UI)       (UI)
   =================  ====  ========  ===============  ======  =========  =====  =========  =====
   tt, 0              18    -0.06     -15.51, +12.91   -1.24   -1.30      0.139  0.173      0.174
   tt, 1              17    -0.49     -13.41, +14.09   +0.83   +0.34      0.167  0.172      0.174
   tt, 2              18    -0.67     -16.42, +11.46   -1.81   -2.48      0.095  0.172      0.174
   tt, 3              14    +0.27     -12.85, +15.10   +0.85   +1.12      0.144  0.172      0.174
   ss_hot, 0          18    +0.64     -15.06, +17.07   +0.37   +1.01      0      0          0.033
   ss_hot, 1          17    +0.12     -16.19, +18.76   +1.17   +1.29      0      0          0.033
   ss_hot, 2          18    -0.48     -15.00, +14.09   +0.03   -0.46      0      0          0.033
   ss_hot, 3          14    -0.20     -15.69, +18.34   +1.53   +1.33      0      0          0.033
   ss_cold, 0         19    +0.03     -21.10, +13.57   -3.79   -3.76      0      0          0.029
   ss_cold, 1         17    +1.51     -9.26, +11.31    -0.48   +1.02      0      0          0.029
   ss_cold, 2         18    +1.23     -19.41, +15.08   -3.40   -2.17      0      0          0.029
   ss_cold, 3         14    +1.33     -13.04, +13.51   -1.09   +0.24      0      0          0.029
   ff_cold, 0         19    -0.36     -18.62, +11.43   -3.23   -3.60      0      0.221      0.222
   ff_cold, 1         18    -0.26     -11.20, +11.50   +0.41   +0.15      0.216  0.217      0.222
   ff_cold, 2         19    +1.17     -17.19, +13.10   -3.21   -2.04      0.153  0.220      0.222
   ff_cold, 3         14    +1.21     -11.12, +13.21   -0.16   +1.05      0.194  0.220      0.222
   ff_hot, 0          17    +0.20     -10.26, +11.99   +0.66   +0.86      0.195  0.215      0.222
   ff_hot, 1          16    +1.00     -10.85, +14.05   +0.60   +1.60      0.176  0.220      0.222
   ff_hot, 2          17    +1.69     -8.05, +12.33    +0.45   +2.14      0.138  0.209      0.222
   ff_hot, 3          13    +0.98     -10.68, +13.72   +0.54   +1.52      0.178  0.220      0.222
   =================  ====  ========  ===============  ======  =========  =====  =========  =====

   At tt and at the fast corners the effective offset sets the margin. With no offset every
   converter gives 0.172 to 0.173 UI at tt and 0.209 to 0.221 UI at the fast corners, close
   to an independent statistical eye of the same channel with an ideal receiver (about
   0.18 UI at tt, 0.15 with 1 mV and 0.12 with 2 mV of offset, about 0.22 UI at the fast
   corners). The effective offsets reach -2.48 mV at tt (converter 2, 0.095 UI), -3.60 mV
   at ff_cold (converter 0, whose trained instant falls outside its eye) and +2.14 mV at
   ff_hot (converter 2, 0.138 UI). At the fast corners and at tt the skew of the midpoint
   is the larger term on the worst converter. The skews are the model's, and the curves
   measured at the trained codes give smaller ones on converters 0 and 3 (Trim taken as a
   shift of the gap), so on the schematic the offsets at tt are probably nearer the trim's
   own residuals of up to 0.67 mV. Both terms together must stay within about 1 mV at tt
   for 0.15 UI.

   These figures take the CI run's pulse. With the switched track-and-holds' pulse and the
   converters' missed fraction of the input's motion (Converter that misses part of a step
   in its track), the ideal-tap eye with no offset narrows to 0.135 UI at tt and 0.190 and
   0.194 UI at ff_cold and ff_hot, and every converter with no offset reads 0.130 to 0.132
   UI at tt at its best instant. On those tables the row is out of reach at tt even with
   no offset, and the fast corners need every effective offset within about 1 mV. The
   blocks bench at tt on the cells of this change (`python3 bench/run.py blocks --corner
   tt --workers 2`, model of the schematic's measurements, 621.5 CPU s) trains deskew code
   31 with the same trims and DFE code, and reads widths of 0.091, 0.124, 0 and 0.096 UI,
   so blocks.margin_ui is 0 UI at tt (converter 2), against 0.095 UI in the CI run. The
   model's best deskew code there is 32.

   The slow corners are limited by their termination, whatever the trim. At rscale 1.2
   the pad is terminated in 60 ohm on a line driven from 150 ohm, and even an ideal tap at
   the best instant with no offset leaves 0.033 UI at ss_hot and 0.029 UI at ss_cold, where
   the independent statistical eye gives about 0.08 UI. The same pulse deck at ss_hot with
   rscale 1.0, 50 ohm (design run on the cells of the CI run of commit ff2e409, 97.4 CPU
   s), gives h0 and h1 of 42.4 and 13.1 mV against 46.4 and 14.6 mV, and an ideal-tap eye
   of 0.152 UI (independent eye about 0.18 UI), and 0.143 to 0.152 UI on the four
   converters at their best instants with the DFE at its code and no offset. The model's
   eye at the slow corners reads narrower than the independent eye by about 0.05 UI at
   60 ohm. The slow corners need the calibrated termination. Out of reach as specified.
   Best figure of the product 0.138 UI at ff_hot.

dfe_loop_slack (at least 0 ps at 48 ps spacing)
   1. First DFE cell and converter: -20.3 ps at tt, -5.0 at ss_hot (Loop slack with the
      first converter, like-for-like trims).
   2. Redesigned DFE cell, first converter: -2.2, -12.7 and -9.7 ps at tt, ss_hot and
      ss_cold.
   3. Redesigned DFE cell, converter and phase detector (run e84b3c7): +6.6, -4.4, -3.3,
      +15.1 and +17.6 ps. Best figure at the slow corners -3.3 ps at ss_cold.
   4. Phase detector outputs kept one stage from the arbiter nodes and widened (Outputs
      buffered off the arbiter nodes): pull-ups of q and qb from 4 to 8 fins, first
      inverters from 3 to 6 fins, pull-downs from 5 to 10 fins, and the pull-up of each
      output's hold in series with a 1-fin PMOS that is off while that output is pulled
      down. Design runs `python3 bench/devblock.py loop --corner C --trims T --dfe D` at
      every corner with the codes of DQ 0 (trims 18 17 and code 6 at tt and ss_hot, 19 17
      and 6 at ss_cold, 19 18 and 6 at ff_cold, 17 16 and 4 at ff_hot) gave the figures
      below. The slack to qb, which selects the H path of the next slice, and to the later
      of the two weight-4 switch gates of the next slice's dfe_delay is given beside the
      row's figure at q. The committed cell's figures at ff_cold and ff_hot are those of
      the sign-off run and were not rerun.

      ========  =======================  =========================
      Corner    Committed cell, slack    Trial cell, slack to q,
                to q, qb, switch (ps)    qb, switch (ps)
      ========  =======================  =========================
      tt        +6.6, +6.5, +3.0         +8.7, +9.5, +5.9
      ss_hot    -4.4, -4.8, -10.7        -1.2, -0.3, -5.4
      ss_cold   -3.3, -1.8, -8.3         +0.2, +0.4, -4.2
      ff_cold   +15.1                    +15.3, +15.8, +13.3
      ff_hot    +17.6                    +19.2, +19.7, +17.0
      ========  =======================  =========================

      The change moves the row by 2.0 to 3.5 ps at tt and the slow corners and closes
      ss_cold by 0.2 ps, but ss_hot still misses by 1.2 ps. Slice 0 at ss_hot
      (`python3 bench/devblock.py slice0 --corner ss_hot`) gave the same figures with
      either phase detector: latest edge 80.10 ps, DFE range 10.06 against 10.05 ps,
      smallest DFE step 0.95 ps, gain 0.410 ps/mV, and largest trim step and reach as the
      blocks bench reads them 4.17 and 49.9 mV. The cell is kept as the candidate phase
      detector for the next whole-lane run and is not landed. The offset after a 1 and
      after a 0 (Offset that follows the last decision) has not been measured with the
      wider output devices on the arbiter nodes. Moving the loads nearer the arbiter was
      not tried, because the row is read at q against the next slice's earlier converter
      edge and would not move unless the deck's reference edge moved with the loads.

   5. Decision read at the later of q and qb, and the select's slack to the later of the
      next slice's switch-gate crossings printed beside it (dfe_loop_select_slack_ps).
      Trial 4's output stage with 8-fin arbiter inputs, 10-fin cross-coupled NMOS, a
      10-fin far and 6-fin near reset device, and dfe_delay output PMOS of 12 fins (Faster
      inputs into the arbiter, Output inverter for the loop). Design runs
      `python3 bench/devblock.py loop --corner C --trims T --dfe D` on the cells of commit
      59e715f (transistors, schematic, the lane's draw, 22 to 36 CPU s each):

      ========  ==========  ============  =============  =============
      Corner    Trims,      Slack at the  Select slack   Trial 4, the
                code        later of q                   same reading
                            and qb (ps)   (ps)           (ps)
      ========  ==========  ============  =============  =============
      tt        18 17, 6    +10.8         +6.6           +8.7
      ss_hot    18 17, 6    +2.2          -4.0           -1.2
      ss_cold   19 17, 6    -17.0         -22.6          +0.2
      ss_cold   18 17, 6    +1.5          -4.0           -1.8
      ff_cold   19 18, 6    +16.7         +13.9          +15.3
      ff_cold   18 17, 6    +17.9         +15.1          +16.7
      ff_hot    17 16, 4    +20.6         +18.4          +19.2
      ff_hot    18 17, 6    +16.7         +13.5          +13.6
      ss_hot    16 16, 4    -4.6          -8.6           -8.7
      ss_cold   16 16, 4    -6.7          -10.2          -9.4
      ========  ==========  ============  =============  =============

      The block characterisation's parts at each corner on the cells of commit 59e715f
      (deskew, the four slices, strobe path and pulse, as bench/run.py runs them, 368 to
      405 CPU s a corner), with bench/run.py's loop_codes on their table, give the loop
      deck trims 18 17 and code 6 at tt and ss_hot, 19 17 and 6 at ss_cold, 19 18 and 5 at
      ff_cold and 17 16 and 4 at ff_hot, the codes of the table above except at ff_cold,
      where trims 19 18 with code 5 give +17.7 ps (select +15.3 ps). The same runs give,
      worst of the four slices at tt, ss_hot, ss_cold, ff_cold and ff_hot, a DFE range of
      7.89, 8.98, 9.00, 6.79 and 6.84 ps, smallest steps of 0.71, 0.63, 0.57, 0.75 and
      0.76 ps, a latest edge of 64.7, 80.7, 78.1, 53.1 and 54.4 ps and no undecided level.

      The row is met at every corner with trims 18 17 and code 6, and with the codes of
      loop_codes everywhere but ss_cold, where trims 19 17 put the loop deck's +6 mV bit 0.07
      ps from the first slice's threshold. That decision takes 34.6 ps from the first
      input to the later of q and qb (Near-metastable decisions at ss_cold); on gaps of
      1.4 ps and more the phase detector takes 16.5 to 17.6 ps there. With trims 16 the
      next slice's untrimmed offset brings its large-input edge to 27.6 to 30.0 ps after
      its evaluation edge, which sets -4.6 and -6.7 ps. Loads switched without the
      transmission gate took the select slack at ss_hot to +3.8 ps but left 3.3 to 6.3 ps
      of shift at code 0 (Loads switched straight from the latch). Through the
      transmission gates the select's worst slack lies 5.5 to 6.2 ps below the row's at
      ss_hot and ss_cold, 4.2 ps at tt and 2.3 to 3.3 ps at the fast corners. DFE range,
      latest edge and the shift after a 0 against a 1 are under Output inverter for the
      loop and Shift after a 0 against a 1.

   6. Limit on the converter's earliest edge, and the output stage's reset devices at 1
      fin (Worst case of the loop at ss_cold, Limit on the earliest edge, Output stage's
      reset devices at 1 fin). On the cells of commit 3210ace the loop deck gives -0.83
      ps at ss_cold and +1.41 ps at ss_hot with the codes of loop_codes, in design runs
      that reproduce the blocks bench. The worst case at ss_cold is -20 mV on the first
      slice after +20 mV, against the next slice's +20 mV edge. A 3-fin hold on each
      output, released 37.0 ps after the evaluation edge at ss_cold, gave -0.34 ps. With
      the reset devices at 1 fin it gave +2.62 ps at ss_cold but cut slice 0's gain to
      0.241 ps/mV at ss_hot. The reset devices at 1 fin alone gave +1.20, +2.96, +11.14,
      +16.51 and +20.79 ps at ss_cold, ss_hot, tt, ff_cold and ff_hot, with select slacks
      of -4.33, -3.23, +6.94, +14.14 and +18.51 ps, but slice 1's gain fell from 0.400 to
      0.381 ps/mV at ss_hot, below the gain row. Neither change was landed. The best
      figure that keeps the other rows is still -0.83 ps at ss_cold on the cells of
      commit 3210ace. The hold alone gave -0.34 ps, with its gain not measured.

   7. The reset devices at 1 fin through the blocks bench (design runs of `python3
      bench/run.py blocks` at ss_hot and ss_cold on the cells of commit 917c726 with N27 and
      N31 at 1 fin, 666 and 716 CPU s). At ss_hot the bench gave +2.96 ps (select -3.23 ps)
      with a least gain of 0.381 ps/mV. At ss_cold the changed thresholds moved the
      training's DFE code from 6 to 7 and the loop deck's trims with it, and the row gave
      -1.91 ps (select -7.72 ps). The slack at ss_cold follows where the deck's fixed levels
      fall against the first slice's DFE-shifted threshold, not the cell's speed, so the
      change was not landed. The deck's small bits need a defined distance from that
      threshold before a sizing can be judged on this row at ss_cold.

   8. The loop deck held about the first slice's own threshold after a 0, found directly,
      with its smallest bits 7.03 mV from it (Loop deck held about its own threshold), in
      the CI run of commit d1f6dfd: +1.90, -6.90, -11.58, +8.88 and +14.16 ps at tt,
      ss_hot, ss_cold, ff_cold and ff_hot, with select slacks of -2.29, -13.07, -17.07,
      +6.07 and +11.97 ps. The row no longer depends on where fixed levels fall, and it
      shows the slow corners short by 7 and 12 ps for the smallest bit that the eye counts:
      at ss_cold a 7.03 mV bit is decided 87.8 ps after its phase, 27 ps later than an
      80 mV one, while the next slice's earliest edge leaves 28.2 ps after its own phase.
      No sizing of attempts 4 to 7 moved a decision by that much, so the loop-unrolled
      form of the plan is the next step. It was built next (Loop-unrolled DFE, below).

   The loop deck's waveforms show that the phase detector's output stage, not its
   regeneration, set the slack of the committed cell at ss_hot: it took 16.0 to 17.4 ps of
   the 24.7 to 26.3 ps from the first input to q (Delay to q at the slow corners). With
   the cells of commit 59e715f the phase detector takes 18.7 to 19.4 ps from its first
   input to the later of q and qb at ss_hot for gaps of 3.8 ps and more, and
   near-metastable decisions, which no sizing moved by more than a few picoseconds, set
   the slack at ss_cold. Open at ss_cold with the codes of loop_codes. Best figure of the
   product -4.4 ps at ss_hot and -3.3 ps at ss_cold (CI); in design runs of commit 59e715f
   +2.2 ps at ss_hot and +1.5 ps at ss_cold with trims 18 17, and -17.0 ps at ss_cold with
   trims 19 17. On the cells of commit 3210ace the row at ss_cold is set by a near-metastable
   decision of the first slice against the next slice's +20 mV edge (attempt 6). The
   closed loop was then replaced by the loop-unrolled DFE of commit 6617a5b, on which the
   row is the select's slack, 68.06 ps at ss_cold and 102.45 ps at tt in design runs (Rows
   of the unrolled DFE, under Loop-unrolled DFE).

model_agreement (at most 20 %)
   1. First cells (run 90f4274): 6.5 % at tt, 31.0 % at ff_hot, not measured elsewhere.
   2. Redesigned cells (run e84b3c7): 0.9, 68.9, 23.3, 20.2 and 7.7 %.
   3. DFE taken at the burst's own spacing (DFE in the burst comparison), recomputed from
      run e84b3c7: 0.9, 18.3, 16.4, 20.2 and 7.7 %. Best figure 20.2 % at ff_cold.
   4. Pulse read at the lane's four switching track-and-holds (bench/pulse_lane.sp and
      bench/pulse_lane.py, design runs at tt, ff_cold and ss_hot on blocks runs that
      reproduce the CI run of commit ea17ccf, transistors, schematic, the lane's draw).
      Each slice's track-and-hold and converter hang on the pad, clocked on its own phase
      at its sampling instant for the trained deskew code, and each line is launched four
      times one UI apart. Each held node is read 5 ps after its phase falls and referred to
      the pad through its dc gain, and the model's gap over the burst takes each slice's
      cursors from these samples (scripts/switched_pulse_gap.py). The transistor gaps are
      those of the CI run, because no lane deck was rerun.

      ========  ===================  ===================  =================  ===========  =============
      Corner    h0, h1 of slice 0,   h0, h1 of slice 0,   Model worst gap,   Transistors  Agreement,
                pulse deck (mV)      switched (mV)        pulse deck and     (ps)         pulse deck and
                                                          switched (ps)                   switched (%)
      ========  ===================  ===================  =================  ===========  =============
      tt        42.79, 14.60         42.65, 14.89         4.66, 4.61         4.61         0.9, 0.0
      ff_cold   38.21, 12.72         38.04, 13.06         3.33, 3.29         2.77         20.2, 18.8
      ss_hot    46.13, 14.15         46.29, 14.46         6.36, 6.61         7.78         18.3, 15.1
      ========  ===================  ===================  =================  ===========  =============

      Over the compared bits the model's mean gap moves by -0.08 ps at tt, -0.09 ps at
      ff_cold and +0.03 ps at ss_hot, so the switched pulse does not account for the 0.5
      to 0.8 ps bias. Read 10 or 20 ps after the phase instead of 5, the worst gaps move by
      at most 0.07 ps more. ss_cold and ff_hot were not measured, and the figures against
      the CI run's transistors hold only while the tables match that run. The change would
      be kept in its cheaper form (Sampling instant of a switched track-and-hold), but it
      is not landed, because the row needs the blocks and lane benches rerun at every
      corner with it.

   5. Pulse from the lane's four switching track-and-holds (Pulse from the switching
      track-and-holds) and the converter's missed fraction of a step in its track
      (Converter that misses part of a step in its track), both measured in the blocks
      bench, recomputed on the CI run of commit ff2e409. Each corner's table took its
      pulse from a design run of the new pulse deck and the missed fractions from design
      runs of the new slice evaluations, all on that run's cells, against the transistor
      gaps of that run's lane deck at the same codes. The per-bit comparison was read as
      well (Trim taken as a shift of the gap, Bias of the burst comparison).

      ========  ==========  ==========  ==========  ===========  =================  ====================
      Corner    Model, CI   Model, new  Model,      Transistors  Agreement (%),     Mean bias (ps),
                pulse (ps)  pulse (ps)  both (ps)   (ps)         CI, pulse, both    CI, pulse, both
      ========  ==========  ==========  ==========  ===========  =================  ====================
      tt        4.66        4.59        4.33        4.61         0.9, 0.6, 6.3      +0.80, +0.68, +0.37
      ss_hot    6.36        6.76        6.66        7.78         18.3, 13.1, 14.4   +0.50, +0.54, +0.17
      ss_cold   4.60        4.78        4.71        3.95         16.4, 21.0, 19.2   +1.54, +1.54, +1.17
      ff_cold   3.33        3.29        3.03        2.77         20.2, 18.6, 9.5    +0.82, +0.71, +0.49
      ff_hot    4.30        4.34        4.11        3.99         7.7, 8.6, 2.9      +0.52, +0.47, +0.27
      ========  ==========  ==========  ==========  ===========  =================  ====================

      With both changes every corner is within 20 %, the worst 19.2 % at ss_cold. The
      pulse alone takes ss_cold out of the limit (20.1 % with each slice's own shift in
      place of the mean). Both changes narrow the model's eye: at the CI run's codes the
      margin at tt falls from 0.095 to 0 UI and at ff_hot from 0.138 to 0 UI, and at the
      model's best deskew codes (32 and 25) to 0.025 and 0.046 UI, so the training of the
      next run will move its codes. They land in the blocks bench and the model together.

      A design run of the lane bench at tt on the cells of this change, which are those of
      the CI run (`python3 bench/run.py lane --corner tt --workers 2`, transistors and
      model, 1091.7 CPU s with the blocks bench before it, lane deck 495.8 CPU s), trained
      trims 18, 17, 18 and 14, DFE code 6 and deskew code 31. The burst gave 0 errors in
      272 bits and a worst gap of 4.846 ps on the transistors against 4.518 ps on the model,
      6.8 %. Over the compared bits the model's mean bias is +0.29 ps, against +0.60 ps
      without the missed fraction and +0.66 ps without the aperture as well.

   The bias left with both changes is +0.2 to +0.5 ps, and +1.2 ps at ss_cold (Bias of the
   burst comparison). Best figure of the product 20.2 % at ff_cold (CI run of commit
   ff2e409); on that run's data with both changes, 19.2 % at ss_cold.

   Met with the lane deck at 2 ps at ff_cold (Lane deck stop at ff_cold): a design run of
   `python3 bench/run.py lane --corner ff_cold --workers 6` on commit 77655ef (transistors
   and model, 997.5 CPU s) gives 0 errors in 272 bits, a worst gap of 2.99 ps on the
   transistors against 3.33 ps on the model, 11.2 %. The other corners ran at 2 ps
   before, and the deck's change moves their gaps by under 0.0001 ps (tt), so the row
   left signoff/pending.

vtc_gain (at least 0.4 ps/mV)
   1. First converter: 0.26 ps/mV at tt and 0.22 at ff_hot (run 90f4274).
   2. N and P pairs merged through pull-downs: 0.10 ps/mV at ff_hot (Pairs whose tails do
      not limit the current).
   3. Tail-limited N pair with the sampled reference (run e84b3c7): 0.364, 0.399, 0.396,
      0.317 and 0.279 ps/mV. Best figure 0.399 at ss_hot.
   4. Slower N ramp with a later clamp: the tail N7 from 3 to 2 fins, and the timer load
      N20 from 22 to 28, 34 and 38 fins (design runs `python3 bench/devblock.py slice0
      --corner C` on changed netlists, slice 0). The clamp was moved later step by step at
      ff_hot, where the gain is least, and each step was run at ss_hot, where the latest
      edge is largest. Two changes of the P path, run at ff_hot first, were dropped: the
      P pair on both outputs behind a lockout gave 0.288 ps/mV, and the same with a 4-fin
      P tail 0.283 (Gain at ff_hot).

      ======================  =============  =============  =============  =============
      Slice 0, gain (ps/mV)   ff_hot         tt             ss_hot         ss_cold
      and latest edge (ps)
      ======================  =============  =============  =============  =============
      Product (N7 3, N20 22)  0.296, 54.2    0.364, 63.4    0.410, 80.1    0.411, 77.4
      N7 2 fins, N20 22       0.294, 55.7
      N7 2 fins, N20 28       0.349, 60.7    0.402, 69.8    0.466, 87.8
      N7 2 fins, N20 34       0.382, 65.2                   0.524, 93.0
      N7 2 fins, N20 38       0.396, 68.0    0.520, 78.7    0.550, 96.2    0.586, 93.0
      ======================  =============  =============  =============  =============

      Slice 0 still misses 0.4 ps/mV at ff_hot, and on the product the least slice there
      is 0.017 ps/mV below slice 0 (0.279 against 0.296), so the row needs about 0.42 on
      slice 0, which on this trend takes the latest edge at ss_hot past 100 ps (Gain
      against the latest edge). The slower ramp also moves slice 0's code-16 threshold at
      ff_hot from +3.3 to +8.9 mV as the curve rule reads it, and its trim was not
      measured directly. The change is not kept.

   5. Converter with the 20 fF reference, the P path on both outputs behind a lockout
      and the 56 + 40 fin switch (Figures of the converter with the 20 fF reference,
      design runs on the cells of commit 28e8f30): least gain of the four slices 0.371 at
      tt, 0.401 at ss_hot, 0.410 at ss_cold, 0.315 at ff_cold and 0.283 ps/mV at ff_hot.
      The slow corners now meet 0.4 ps/mV. The fast corners do not, because the pair's
      ramp and the clamp are unchanged.

   The pair's ramp sets the gain and the clamp sets the latest edge, so the row needs a
   ramp that varies less over the corners than that of the tail-limited pair. Open. Best
   figure of the product 0.399 ps/mV at ss_hot.

vtc_trim_step (at most 4 mV within +-30 mV) and vtc_trim_range (at least 50 mV)
   1. First converter: steps of 1.5 to 22.6 mV a code at tt (run 90f4274).
   2. Binary legs of weak-inversion devices: not monotonic under the draw (Trim by
      ratios).
   3. Switched-capacitor shift of the sampled reference (run e84b3c7): the blocks bench
      reads the largest step as 4.29, 4.40, 4.52, 3.67 and 3.66 mV and the reach as 41.8,
      49.7, 39.8, 26.5 and 31.8 mV. Its rule reads the thresholds off the code-16 curve
      (Trim thresholds read from one curve). Directly measured on one converter of the
      offset bench at tt the steps are 3.5 mV a code and the reach +61.6 and -43.8 mV. The
      offset bench's 64 converters all trim at both slow corners.
   4. Each code's threshold measured directly (Trim thresholds measured directly), on the
      product's slice 0 at every corner and on slices 1 to 3 at ss_cold (design runs
      `python3 bench/devblock.py directN --corner C`), and on a changed converter with the
      P path on both outputs behind a lockout and C2 of 16 units (0.4 fF), so that code 16
      leaves the sampled reference where it was sampled, at tt, ss_hot, ff_cold and ff_hot
      and on slice 3 at ss_cold.

      ==============  =============  =============  ==============  ================
      Slice, corner   Product step,  Product        Changed step,   Code-16
                      rule, direct   reach, rule,   reach, direct   threshold,
                      (mV)           direct (mV)    (mV)            product, changed
                                                                    (mV)
      ==============  =============  =============  ==============  ================
      0, tt           4.29, 3.50     51.1, 36.3     3.68, 42.8      +6.9, +10.6
      0, ss_hot       4.17, 3.55     49.9, 43.2     3.55, 41.3      +7.7, +11.3
      0, ss_cold      3.78, 3.54     43.8, 39.0                     +10.3
      0, ff_cold      3.04, 3.29     31.5, 22.0     3.51, 40.8      +7.2, +9.2
      0, ff_hot       3.35, 3.34     33.5, 36.0     3.40, 44.3      +3.3, +6.0
      1, ss_cold      4.52, 3.65     51.1, 41.6                     +5.1
      2, ss_cold      3.69, 3.60     39.8, 42.7                     +8.4
      3, ss_cold      4.31, 4.39     57.1, 58.4     4.32, 60.0      -6.4, -2.6
      ==============  =============  =============  ==============  ================

      Directly measured, the largest step within +-30 mV on the product's slice 0 is 3.29
      to 3.55 mV at the five corners, and on slices 1 and 2 at ss_cold it is 3.65 and
      3.60 mV. Slice 3 misses at ss_cold in both readings, with steps that grow from
      3.6 mV at code 10 to 4.8 mV at code 24 (Trim steps at the negative end). The reach
      read directly is shorter than the rule's at every corner but ff_hot, because the
      product's steps shrink towards code 31, down to -22.0 mV at code 31 at ff_cold. With
      the lockout every step of slice 0 lies between 3.0 and 3.7 mV, but on slice 3 the
      steps still grow (4.32 mV at most within +-30 mV, and code 26 was found in neither
      deck). The lockout and the zero at code 16 cost slice 0 0.005 to 0.010 ps/mV of
      gain, and at ss_hot, where the product's steps hardly shrink, the zero at code 16
      costs it 1.9 mV of reach. They would be kept for the trim's linearity and the
      architecture's zero once the lane has been rerun with them at every corner. The
      direct reading would land in the blocks bench (direct_thresholds after each slice's
      deck, and worst_of_slices taking the step and reach from its thresholds) for about
      400 to 1000 CPU s more a corner, but it does not close the step row, which slice 3
      misses at ss_cold. Read directly over the slices and corners run, the largest step
      is 4.39 mV (slice 3 at ss_cold) and the least reach 22.0 mV (slice 0 at ff_cold).

   5. 0.1 fF units on a 20 fF sampled reference with code 16 as the zero, every code's
      threshold measured directly in the blocks bench (Figures of the converter with the
      20 fF reference, design runs on the cells of commit 28e8f30). The largest step
      within +-30 mV is 3.58, 3.86, 4.20, 3.70 and 3.31 mV (tt, ss_hot, ss_cold, ff_cold,
      ff_hot), and the least reach 38.3, 34.4, 30.7, 40.1 and 36.7 mV. Slice 3 misses the
      step at ss_cold again (4.20 mV). Against the rule's reading of the CI run the reach
      is shorter at tt and the slow corners and longer at the fast ones. The larger
      sampled capacitor takes less kickback on sref, which moves the code-16 thresholds up
      (slice 0 +8.1 mV at tt and +13.1 mV at ss_cold), so code 31 of slice 0 stops at
      about -31 mV at ss_cold.

   6. 0.12 fF units on an 11.6 fF sampling capacitor, chosen so that the offset bench's
      worst converter at ss_hot is trimmed (Trim units of 0.14 and 0.12 fF), with the
      trim changed after the reference is sampled and far codes held a second time, in
      the CI run of commit d1f6dfd. The largest step within +-30 mV is 4.19, 3.96, 4.49,
      4.39 and 4.04 mV (tt, ss_hot, ss_cold, ff_cold, ff_hot), largest where the threshold
      lies below 0 mV (slice 3, codes 21 to 22 at ss_cold) and 3.5 to 4.2 mV next to the
      zero. The least reach is 46.7, 41.7, 38.1, 49.0 and 46.0 mV. Every code of every
      converter has a threshold at every corner.

   The reach row counts the converter's own offset, which 15 steps of at most 4 mV cannot
   cover on this draw (Reach against the converter's own offset). Both rows are open, and
   the product's figures stay those of the blocks bench.

dfe_midpoint_skew (at most 0.5 mV)
   1. Converter of commit e84b3c7 (5 fF reference, P path on out_l alone), thresholds
      found directly by the skew deck (design runs `python3 bench/devblock.py skewN
      --corner C --dfe 6` on those cells): +0.03, +0.48, -1.57 and +0.27 mV on slices 0 to
      3 at tt, -3.35 and -5.31 mV on slices 0 and 2 at ss_cold and -1.41 mV on slice 0 at
      ff_cold.
   2. Converter of commit 28e8f30, with the P path on both outputs behind a lockout and
      the kickback matched on a 20 fF reference (same design runs):

      ========  ======  ======  =======  =======  ======
      Slice     tt      ss_hot  ss_cold  ff_cold  ff_hot
      ========  ======  ======  =======  =======  ======
      0         -0.18   +1.07   -2.63    -0.49    +1.03
      1         +0.41   +0.64   -0.59    -0.34    +0.60
      2         -1.29   -0.34   -5.45    -3.48    -0.11
      3         +0.22   +0.81   -1.29    -0.89    +1.05
      ========  ======  ======  =======  =======  ======

      The blocks bench of the sign-off tool at tt on these cells gave 1.29 mV (slice 2).
      Slice 0 improves at ss_cold and ff_cold, slice 2 stays where it was.
   3. Variants of that converter, each run on slice 2 at ff_cold with the lane's draw or
      with no draw on any cell at ss_cold (Skew of the DFE midpoint): without the P pair
      slice 2 gives -6.77 mV at ff_cold. With cascodes over the N pair the skew with no
      draw at ss_cold is -5.03 mV, and over both pairs -4.77 mV, against -2.21 mV without.
      A P tail of 4 fins gives -2.24 mV, with 8-fin P pair devices -1.73 mV and with a
      6-fin tail and 12-fin pair devices -1.74 mV, but the stronger P path moves tt the
      other way (+0.35 and +0.59 mV with no draw, against -0.05 mV). Capacitors from nl and
      pl to sref (0.3 and 0.1 fF) give -3.63 mV, and cross-coupled capacitors of 0.15 fF
      from nl to the held node and from nh to sref -4.76 mV (-1.05 mV at tt). At 0.6 fF
      the cross-coupled capacitors added -26 mV of common-mode kickback on the held node
      and took the latest edge at ss_hot (slice 0, the lane's draw) to 88 ps. None was
      kept. A track-and-hold capacitor of 18 fF instead of 3 fF, so that both inputs of
      the pairs carry about 20 fF, gives -1.02 mV, but would cost the track-and-hold its
      bandwidth.

   The skew is the trim's balance of times behind the pair against the shape of the
   curve. Closing the row needs a curve that stays straight over the DFE's shift of
   about +-15 mV at the cold corners, or a trim that balances the pair rather than the
   edges, and the draw of dfe_delay and the phase detector takes up to 1.3 mV of it on
   slice 2. Open. Best figure per corner: 1.29 mV at tt, 1.07 at ss_hot, 5.45 at ss_cold,
   3.48 at ff_cold and 1.05 at ff_hot. With the loop-unrolled DFE the row became the
   midpoint of each slice's two placed branch thresholds, which the fine trims can move
   (Rows of the unrolled DFE, under Loop-unrolled DFE).

deskew_duty (at most 2 ps)
   1. First line: 6.2 ps at tt.
   2. 5-fin PMOS against 3-fin NMOS with 35-fin loads (Pulse width along the line).
   3. Switched-plate line, couplers kept (run e84b3c7): 2.53, 4.64, 2.82, 1.72 and
      2.27 ps. Best figure 1.72 ps at ff_cold.
   4. Self-biased duty-cycle corrector after each line, with 4-fin output coupling
      (Duty-cycle corrector after the line, design runs `python3 bench/devblock.py deskew
      --corner tt` and `--corner ss_hot`). At tt codes 1 to 63 stay within 1.28 ps,
      against 2.53 ps without it, but code 0, which starts from rest, reads 6.42 ps. At
      ss_hot the deck gives no whole pulse at code 0 and is refused, every fourth code
      reads up to 2.40 ps (code 56), and the step from code 55 to 56 is -0.16 ps. The
      corrector needs more than the 6-cycle code window to settle from rest and after a
      plate change (Settling of the duty-cycle corrector), its own inverters' offsets
      leave about 1.1 ps (Offset of the duty-cycle corrector), and it draws 67 uW with the
      line stopped. Not kept.

   The draw leaves half the difference of the two lines' rise and fall asymmetries
   (Duty-cycle error under the draw). A static duty trim set in training is the next
   candidate. Open.

phase_quadrature (at most 2 ps)
   1. First divider: 4.0 ps at tt.
   2. Cross-coupled clock inputs: 0.5 ps on clean clocks (Phase divider redesign).
   3. With the redesigned deskew line (run e84b3c7): 2.06, 0.76, 1.44, 4.05 and 3.32 ps.
   4. The same corrector in the deskew line (design runs `python3 bench/devblock.py strobe
      --corner C` at all five corners, deskew code 0): 1.09 ps at tt, 1.90 at ff_cold and
      1.65 at ff_hot, against 2.06, 4.05 and 3.32 ps, but 2.00 at ss_hot and 4.11 at
      ss_cold, against 0.76 and 1.44 ps. At the slow corners the corrector is still
      settling when the burst starts, and 1 ns into the burst the error is within 1.67 ps
      at every corner (read from the deck's waveform). Not kept, because the same cell
      fails its own deskew deck at ss_hot.

   The divider passes on the duty-cycle error of the deskew output, which the fast
   corners of attempt 4 confirm, so this row follows deskew_duty. Open.

cost-block-characterisation (300 CPU s a corner)
   1. Decks at 1 ps: about 1280 CPU s a corner at tt and ss_hot (Cost a corner).
   2. Slice, loop and deskew decks at 2 ps: about 920 CPU s a corner (Cost a corner). The
      CI run of commit ea17ccf took 930 to 1020 CPU s a corner.
   3. Four slices in one deck (522 against 443 CPU s), each deserializer replaced by its
      gate loads (gaps moved by up to 0.7 ps) and fewer strobe cycles a deskew code (delays
      up to 16 ps off): each cost more or moved a figure (Four slices in one deck, The
      deserializer in the slice deck, Deskew window per code).
   4. The lane deck's solver settings (.options klu abstol=1e-10 vntol=1e-5) on a copy of
      the slice deck, on slice 0 at tt and ss_cold, after every part had been timed at tt
      (Cost per part at tt). Slice 0 took 76.6 CPU s against 89.8 at tt and 83.1 against
      71.0 at ss_cold over the same 9463 time points, and its figures moved by up to
      0.04 mV on a threshold, 0.002 ps on the curve and 0.0015 ps on a DFE shift. One
      deck's CPU time varies as much between runs on the shared machine (slices 1 to 3
      took 67.5 to 76.7 s at tt over the same count of points), so the settings give no
      saving that can be told apart from it. Not kept.

   The deskew deck alone takes about the 300 CPU s of the aim. Its 6-cycle window is set
   by the longest delays, and 3 cycles gave wrong delays only above code 32 at tt, so a
   window that grows with the code would cut it by about a quarter. That was not built.
   The pulse from the switching track-and-holds (56 to 79 CPU s more a corner) and the
   steps in the track phase (about 12 CPU s more a slice at tt) add roughly 100 to 130
   CPU s a corner, for the model's agreement with the transistors (Pulse from the
   switching track-and-holds, Steps in the track phase). Open. Best figure of the product
   930 CPU s a corner.

cost-lane-deck (1 CPU s a bit)
   1. 1 ps step in place of 0.25 ps, with the same thresholds within 0.05 mV: 5.63 CPU s
      a bit at tt (Time step, Lane deck time step).
   2. Looser error tolerances changed nothing, and trapezoidal steps of 2.5 and 3 ps and
      Gear at 2 ps stopped on a time step too small (Lane deck time step).
   3. 2 ps trapezoidal step, repeated at 1 ps when it stops: 3.54 CPU s a bit at tt, and
      7.0 at ff_cold, where the run repeats (Lane deck time step).
   4. A shunt of 1 Tohm from every node to ground (rshunt=1e12 in a copy of
      bench/lane.sp) against the stop at ff_cold (Lane deck stop at ff_cold), on a 60-bit
      burst at ff_cold with DQ 0's codes of the CI run of commit ea17ccf, run through
      lane.stimulus and the bench's own deck from a design script. At 1 ps without the
      shunt the burst gave 0 errors in 32 compared bits, a worst gap of 3.96 ps and
      0.1061 pJ a bit for 457.7 CPU s (7.15 a bit). At 2 ps with the shunt it gave 0 in
      32, 4.16 ps and 0.1063 pJ for 216.7 CPU s (3.39 a bit). Every compared bit was
      decided the same way with its gap of the same sign, and the gaps at 2 ps lie
      0.12 ps above those at 1 ps on average and at most 0.55 ps away, about the spread
      that the 2 ps step gave at tt on 300 bits. It is not committed, because the worst
      gap moved by 0.20 ps on 32 compared bits, the shunt acts at every corner, and the
      whole lane has to be rerun before the deck changes.
   5. A 1 fF load on the output of every logic input in the deck, the one on ck1g being
      the cause of the stop (Lane deck stop at ff_cold). Design runs on the cells of
      commit da641c1 with DQ 0's codes of the CI run of commit ff2e409 (at ff_cold trims
      19, 18, 19 and 14, DFE code 6, deskew code 45), through lane.run from a design
      script, transistors, the lane's draw. On the whole burst at ff_cold the deck as it
      was, at 1 ps, gave 0 errors in 272 bits, a worst gap of 2.77 ps and 0.1057 pJ a bit
      for 910.9 CPU s (3.00 a bit). With the load, at 2 ps, it gave 0 errors in 272 bits,
      2.99 ps on the same bit and 0.1061 pJ for 549.0 CPU s (1.81 a bit). Every bit was
      decided the same way with its gap of the same sign, and the gaps at 2 ps lie 0.09 ps
      above those at 1 ps on average (0.16 ps rms, none more than 0.63 ps away), about
      what the 2 ps step gives at tt (Lane deck time step). On a 60-bit burst at tt, both
      at 2 ps, the load itself moved no gap by more than 0.0001 ps and the energy by
      0.12 % (0.0840 pJ a bit, 128.4 CPU s without it and 127.0 with it). Kept, although
      the worst gap at ff_cold moves by 0.23 ps.

   With the load a 3 ps step also ran the 60-bit burst, where 2.5 and 3 ps had stopped
   before (Lane deck time step). Against 2 ps it took 100.2 against 127.0 CPU s at tt, and
   114.1 against 139.4 and 160.3 at ff_cold (two runs of the same 3489 time points), with
   the same decisions. The gaps lay 0.18 and 0.23 ps higher on average and up to 0.83 ps
   away, and the worst gap at ff_cold moved by 0.44 ps, so the deck keeps 2 ps. The load
   brings ff_cold to 1.81 CPU s a bit, near the other corners, and leaves the deck short
   of 1. Open. Best figure of the product 3.00 CPU s a bit at ff_cold (CI run of commit
   ff2e409), 1.81 in the design run of the fifth attempt.

cost-offset-bench (a few CPU minutes at each slow corner)
   1. Every converter stepped through all 32 codes, then held over eleven levels: about
      93 CPU s a converter at tt (Search in rounds).
   2. The sequencer's own search, one deck a round: 63 against 186 CPU s for two
      converters at tt (Search in rounds). About 2600 CPU s a corner for the 64 (Cost).
   3. A 5 ps largest step in place of 2 ps: gaps moved by up to 1 ps (2.5 mV), so the
      decks keep 2 ps (Cost).
   4. Search decks that look two rounds ahead (Search decks that look ahead), with
      converters 0 to 7 run with the bench of commit a4d97a1 and with the changed bench
      (`python3 bench/offset.py --corner C --converters 8 --workers 1`, transistors, the
      converters' own draws): 335.1 against 246.5 CPU s at ss_hot and 347.4 against
      207.1 CPU s at ss_cold, with the same codes, the same worst residual (2.95 mV,
      converter 0, at ss_hot and 3.96 mV, converter 2, at ss_cold) and the same rms (2.03
      and 2.47 mV). The searches' time points fell by 22 % at both corners (3795 against
      4875 a group). The whole 64 then ran once at ss_hot (`signoff sim
      signoff/maywake.toml offset --corner ss_hot -j 1 --out build/signoff/offset_ss_hot`)
      in 1603.6 CPU s against 2530 in the CI run of commit ea17ccf, every converter
      trimmed, worst residual 3.45 mV (converter 21), 2.13 mV rms, offset_residual and
      offset_runs met. Converters 40 to 47 ran again with the bench of commit a4d97a1 for
      a direct comparison (308.8 CPU s). Converter 47 kept code 15 with a residual of
      0.006 mV, against code 14 and 3.60 mV before, and the other 15 converters compared
      at ss_hot kept their codes, with residuals within 0.002 mV. The 64 were not run at
      ss_cold with the change. Not kept, because the code of one converter in 64 changed
      and its residual moved by a whole trim step, where a change to this bench must keep
      the codes or move the residuals by less than about a quarter of a trim step.

   5. KLU in place of SPARSE 1.3 (History of the counted evaluation), with the 64
      converters run on the cells of commit da641c1 with the bench as it is and with
      ``.options klu`` added to bench/offset.sp (`python3 bench/offset.py --corner ss_hot
      --workers 1`, transistors, the converters' own draws): 985.2 CPU s as it is and
      1212.4 with KLU, every converter on the same code in both, worst residual 3.60 mV
      (converter 47), 2.18 mV rms, and no residual moved by more than 0.0001 mV. One
      search deck of eight converters took 14.4, 15.0 and 15.1 CPU s with KLU against
      15.1, 16.7 and 17.5 without, so the CPU time of a run on this shared machine varies
      by more than the solver saves. Not kept.
   6. A search deck halted once every converter in it has decided (History of the counted
      evaluation), on one deck of eight converters at ss_hot (the first search round of
      converters 0 to 7 of the run above, run by hand with ngspice's stop and resume in
      its control script, ending with quit): the same decisions for 537 time points
      instead of 595, in 15.1, 15.8 and 15.9 CPU s against 14.7, 16.3 and 16.8 for the
      whole deck run between them. Not kept.

   A search that runs in one deck would save most of the warm-up and tail (Cost), but like
   a shorter warm-up it changes what precedes each counted evaluation, which can turn a
   marginal converter's code over (History of the counted evaluation). Open. Best figure
   of the product 1063 CPU s at ss_hot (CI run of commit ff2e409).

Doubled wire loads
~~~~~~~~~~~~~~~~~~

`make wire-loads` on the cells of commit e84b3c7 (doc/wire_loads.rst, and the datasheet's
Doubled wire loads) left the lane error-free at tt and ss_hot, but at ss_cold slice 0's
transfer curve folded by 0.5 ps between -80 and -70 mV (-24.3 against -24.8 ps) and slice
1's was flat there (-30.2 ps at both), so the blocks bench refused the curve as not
monotonic and gave no corner table, training or lane run. The fold sits at the negative
end, where the P pair sets the earlier edge, 10 mV beyond the +-60 mV over which the gain
is held; within +-70 mV the curves rise. Its cause is not traced. With the doubled loads the loop
slack at 48 ps also falls by 7 to 9 ps (to -0.3 ps at tt). Both are open; the estimated
0.15 fF a net stays the design's wire load.

Crossed corners
~~~~~~~~~~~~~~~

Each block's shortest bench ran once at the four crossings of the architecture's Corners
section on the cells of commit e84b3c7 (design runs outside CI: `python3 bench/devblock.py
slice0` and `strobe` with the crossing's --at settings, and `signoff sim ... track_hold
cursor --at ...`; transistors, schematic, the lane's draw). The deskew line's deck ran at
the same crossings while it was designed (Switched-plate loads). Figures at ff_hot with
vdd=0.665, ss_hot with rscale and cscale at 0.8, ff_cold with both at 1.2 and ss_cold with
vdd=0.735:

- slice 0 (track-and-hold, converter, DFE, phase detector, deserializer): every level
  decided; latest edge 57.6, 76.3, 53.7 and 70.8 ps; gain 0.295, 0.394, 0.334 and
  0.325 ps/mV; largest trim step as read 3.25, 3.59, 3.97 and 4.12 mV, no reversal; reach
  as read 40.4, 42.3, 47.2 and 41.0 mV; DFE range 7.96, 9.66, 7.55 and 9.25 ps, smallest
  step 0.81 ps.
- strobe path at deskew code 0: duty-cycle error 1.24, 1.17, 1.08 and 1.10 ps; quadrature
  error 2.18, 2.14, 2.45 and 2.28 ps; no runt; settled after 11 to 13 strobe cycles.
- track bandwidth 53.7, 33.2, 54.6 and 33.9 GHz; h0 38.39, 38.22, 46.92 and 46.75 mV.

No block stopped working at a crossing. The rows missed there (vtc_gain, vtc_trim_step at
ss_cold with vdd=0.735, vtc_trim_range and phase_quadrature) are the rows that already
miss at the locked corners and stay on signoff/pending; no crossing is kept as a row of
its own. The slice and strobe decks took 124 to 153 CPU s each.

18 Gb/s lane
------------

The bench lane18 runs the lane at 18 Gb/s at tt with the same cells, channel, draw and
training logic as at 16 Gb/s. In the run of commit 9a441d0 it gave 0 errors in 256
compared bits (transistors).

Clock sources written as expressions of the UI
   The slice, DFE loop and deskew decks held their clock sources as literals in ps (110p,
   250p, 485p, 1000p, 47.5p). A first version wrote them as expressions of a ui parameter
   ({2*ui-15p}), and at 16 Gb/s and tt slice 0's waveforms then differed from those of
   commit a4d97a1 by about 1e-11 V and its curve by up to 0.0003 ps, because ngspice reads
   the substituted value and the literal 110p to doubles one unit apart in the last place.
   The benches now write the clock sources themselves, rounded to 1e-6 ps, which at
   16 Gb/s is the same text as before. The slice 0 and loop decks' waveform files at
   16 Gb/s are then byte-identical to those of commit a4d97a1, and the deskew deck gives
   the same 64 delays and high times.

Model's eye closed at 18 Gb/s
   In the lane18 run of commit 9a441d0 at tt the model's timing margin at DQ 0's trained
   codes is 0 UI at an estimated 1e-12. The loop deck's slack at the 18 Gb/s worst-case
   spacing of 41.0 ps is -0.43 ps (transistors), so the statistical eye goes without the
   DFE, and with h1 at 13.2 mV each converter's estimated error rate is 1.8e-3 to 2.4e-3.
   With the loop's slack set positive in the model alone, so that the eye takes the DFE,
   the best deskew code still leaves 7.2e-9 on its worst converter, so one DFE tap does not
   open the eye to 1e-12 at this rate either. Not fixed. The transistor burst has no noise
   or jitter, and at its own phase spacing (53.2 ps) the decision reaches the DFE loads in
   time, so the lane carries its 256 compared bits without error.

Training flags on the 18 Gb/s model
   On the same model the RTL's cold training finished in 1111.8 ns, but the sequencer
   flagged DQ 1's word alignment as failed (its slip stayed 0) and the fast wake's frame
   check as failed. Every DQ trains to codes at which the model gives an error rate of
   1.7e-3 to 4.4e-3 a bit, so a 32-bit frame word holds an error a few times in a hundred.
   DQ 0 aligned, and the lane runs on its codes. Not fixed, since the flags follow from the
   eye and the RTL is not changed for the rate.

Symmetric converter and faster phase detector
---------------------------------------------

A second redesign of the converter and the phase detector was carried through the lane at
every corner. The versions with 0.1 and 0.14 fF trim units failed the sign-off as told
below, and the one with 0.12 fF units passed it in the CI run of commit d1f6dfd, open only
on the rows of signoff/pending: every lane carried its burst without error at every corner
(272 bits), and the offset bench trimmed all 64 converters at both slow corners (transistors,
schematic, the lane's draw, model where marked).

Design
   The converter's N and P amplifiers act on both outputs, the P path behind a lockout, and
   VREF is sampled onto about 20 fF, whose kickback in the first 30 ps of evaluation agrees
   with the held node's within 1.2 mV at every corner (8 to 14 mV apart before). The trim
   has its zero at code 16 and binary units of at least 0.1 fF, and the blocks bench
   measures every code's threshold directly and, after the training, the thresholds after
   a 0 and after a 1 at the trained codes. The phase detector drives its outputs straight
   from its arbiter nodes (8-fin pull-ups, 6-fin first inverters, 10-fin pull-downs, 8-fin
   inputs, 10-fin cross-coupled NMOS), dfe_delay's output PMOS has 12 fins, and the loop
   slack is read at the later of q and qb, with the select's slack at the switch gates
   printed beside it. The model takes its pulse from the lane's four switching
   track-and-holds and the fraction of the input's motion that each converter misses, and
   the logic bench's table is written by a generator that records its netlists' digests.

CI run of commit 1b5ffce, 0.1 fF trim units
   Every lane carried its burst without error (272 bits, 256 at ss_hot). Per corner (tt,
   ss_hot, ss_cold, ff_cold, ff_hot): DFE midpoint skew 1.29, 0.95, 5.35, 2.72 and 0.44 mV;
   loop slack +10.10, +1.41, -0.83, +18.48 and +20.09 ps (select's slack +5.90, -4.76,
   -6.30, +16.08, +17.90 ps); timing margin 0.102, 0, 0, 0.169 and 0.137 UI (model); model
   agreement 3.6, 0.5, 17.9, 44.3 and 16.0 %; energy 0.095, 0.082, 0.078, 0.119 and
   0.118 pJ/bit; the lane deck ran at 2 ps at every corner. The offset bench at ss_hot left
   converter 42 untrimmed at 45.1 mV: its decisions at V_TT were 0 at every code, because
   its threshold at code 16 lay beyond the 15 codes above 16. The run was stopped there.

Trim units of 0.14 and 0.12 fF
   With 0.14 fF units on the same 20 fF the offset bench trimmed all 64 converters within
   4.20 mV at ss_hot and 4.32 mV at ss_cold (design runs), but in the CI run of commit
   728b6da the blocks bench at ss_cold found no threshold at the far codes, where the gain
   falls to about 0.1 ps/mV and the gaps over the held levels fold (a 0.57 ps dip on slice
   0 at code 30), so it built no table. With 0.12 fF units the offset bench trims all 64
   within 3.68 mV at ss_hot and 4.05 mV at ss_cold (design runs of `python3
   bench/offset.py`, 1465 and 1492 CPU s), and the blocks bench at tt gives a largest step
   of 4.22 mV within +-30 mV and a reach of 46.6 mV, but on its tt table the logic bench's
   calibration time-out case trains DQ 4 to the centre of the window cut by code 0 (codes
   0 to 17) instead of the wider whole one (31 to 52), which the case counts as a miss.

First evaluation after a trim change
   The slice deck changed the trim 20 ps into the period, inside the converter's window
   that samples VREF (it opens as the phase falls and closes five inverters later), so
   part of the old code stayed on the sampled reference for the first evaluation at a new
   code. At ss_cold the first evaluation at codes 8, 16 and 24 read 0.3 to 1.5 ps of gap
   away from its neighbours' trend (slice 0's direct deck in a design run of the lane
   bench on commit b159432; code 16's lower level -1.38 ps between -3.17 and -2.32 ps),
   which moved those codes' thresholds and the anchors that place the direct deck's
   levels. The trim now changes 80 ps into the period, once the window has closed. The
   same deck with only the trim's edges moved gives -2.84 ps there, in line with its
   neighbours (design run, transistors, schematic). The offset bench holds one code a deck
   and is not affected.

Far codes held a second time
   At ss_cold the converter's gain falls towards the far codes: slice 0's gaps span 1.5 ps
   over the direct deck's 8 mV at code 31 against 4.0 to 5.5 ps at codes 0 to 20 (the
   same design run). The line of estimates misses those codes, and a retry aimed from two gaps
   that differ by under a picosecond missed again (slice 3, code 28: 0.02, 0.04 and
   0.71 ps over its three levels). A code was then left without a threshold between two
   measured ones, and the model refused the table. A case whose retry still misses is now
   held once more, aimed by every gap of the case so far.

Loop deck held about its own threshold
   The loop deck held its first slice at fixed levels (4 to 80 mV either side of V_TT)
   while the slice decides about its threshold after a 0, which the DFE moves by 12 to
   18 mV and which differs by corner. At ss_cold a fixed level fell within a fraction of a
   picosecond of it, and the row there was set by how long a near-metastable decision
   took. The deck now finds that threshold directly on a short slice deck (the estimate
   from the code-16 curve and the DFE shift lay 5.7 mV off at ss_cold: -12.76 against
   -18.47 mV) and holds the first slice at 7.03, 10, 20 and 80 mV either side of it: 7.03
   is 7.03 sigma of the 1 mV rms noise of the statistical eye, as the phase spacing takes
   7.03 sigma of the jitter, and the eye at 1e-12 already counts a bit whose noiseless
   level lies nearer as an error. At ss_cold the worst case is now a bit 7.03 mV below that
   threshold after the slice's own decision of a 1, whose q and qb cross 87.8 ps after its
   phase (60.7 ps for an 80 mV bit), against the next slice's earliest edge 28.2 ps after
   its own phase (design runs of the loop deck on commit 4ecd38c, transistors, schematic).

Offset search between the last two codes
   The offset search compared the last two codes by how far each one's decisions at V_TT
   lay from half, over 32 decisions a slice. On the ff_hot table of the lane bench on
   commit af7ad0a it kept code 16 on slice 2, 2.36 mV off, beside code 17 at -1.29 mV,
   and the model's eye closed there at DQ 0's codes. The search now takes 64 decisions a
   slice at each of the two codes (8 chunks), which keeps code 17 on that table (training
   on the model) for 16 ns more training.

Why the skew stays
   The trim balances the edges' times behind the pairs, not the pairs themselves, so the
   draw of the converter, dfe_delay and the phase detector leaves the trained threshold on
   the shoulder of the curve. With no draw the converter alone gives -0.05 mV at tt and
   -2.21 mV at ss_cold. Removing the draw on dfe_delay and the phase detector moves slice
   2 at ff_cold from -3.48 to -2.17 mV.

Why the loop stays open at ss_cold
   The case that sets the row there is a near-metastable decision of the loop deck's first
   slice, whose fixed levels fall within a fraction of a picosecond of its DFE-shifted
   threshold, against the next slice's +20 mV edge. A timed hold on the converter's
   earliest edge moved it by at most 0.5 ps, and 1-fin output reset devices gave +2.96 ps
   at ss_hot but -1.91 ps at ss_cold once the training moved the codes, at a cost in gain.
   The deck's small bits need a defined distance from that threshold before a sizing can
   be judged on this row at ss_cold. Once they had one (Loop deck held about its own
   threshold) the loop was 7 to 12 ps short at the slow corners, and the closed loop was
   replaced by the loop-unrolled DFE (Loop-unrolled DFE, below).

Model against the burst at ff_cold
   The worst bit at ff_cold is the same on both sides (a 0 after 0110 on slice 2). A slice
   deck held at the model's level for it gives the model's gap within 0.13 ps, while the
   lane gives 1.1 to 1.3 ps less, so the shortfall lies in the lane alone. Memory of the
   previous level, the pad's level under the switching track-and-holds, the real latch's
   select and the sampling instant were each ruled out in short decks.

Loop-unrolled DFE
-----------------

The closed loop of the DFE could not meet its slack at the slow corners (dfe_loop_slack
under Rows still open), so the DFE was unrolled as the fourth round of the design review
asked (R25 and R26). Each slice now drives two dfe_delay branches with prev tied, each
with its own DFE code shared by the four slices and a signed 5-bit fine trim, and a phase
detector with two arbiters, a select driven by the previous slice's final bit or forced by
force[1:0], and a latch transparent in the slice's own track phase. The cells are those
of commit 6617a5b, the logic and model those of commit cde6a1f, and the block, loop,
lane and offset benches those of commits 544a9c3 and 0cd71be. No sign-off run of the
unrolled DFE has been made, so every figure below comes from a design run or a design deck
outside CI, transistors and schematic unless marked model or RTL.

Fine trim of dfe_delay
~~~~~~~~~~~~~~~~~~~~~~

The fine trim was designed on a design deck of one slice with both branches
(transistors, schematic, nominal devices, outside the repository), first at tt and then at
every corner. Its target was a step of at most 1 mV at the converter's gain at every
corner and at least 12 mV each way where the step is smallest.

Gates whose control is on their source and drain
   The first unit was an NMOS gate on first_h whose source and drain took a NAND-decoded
   control. A 1-fin unit moved the gap by only 0.09 ps (about 0.2 mV), and 7 units moved
   it more than 8 units (0.661 against 0.653 ps at tt), so the trim was not monotonic. The
   gate's fringe and overlap capacitance stay whether or not the channel forms, and the
   channel's charge lifts the control node, more for the larger loads on the same 1-fin
   NAND.

The DFE loads' own structure
   A PMOS switch and an NMOS gate for each unit on first_h, as the DFE loads are built,
   moved the gap by 0.79 ps at tt with a 1-fin switch and a 1-fin gate, 1.47 mV at
   0.54 ps/mV. That is 1.6 times too large, and no unit can be smaller.

Loads on the output node
   An NMOS switch and a PMOS gate on out_h gave 0.22 ps (0.40 mV) with 1 and 1 fins and
   the same with 1 and 2 fins, and the weights compressed (weight 8 moved the gap by 4.7
   to 5.7 units). Each device's junction perimeter (80 nm of psej a device whatever its
   fins) and the fixed holders add the same load to every bit. The trim stepped by
   -0.08 mV at the carry from 7 to 8.

Controls held by a NAND
   Back on first_h with switched source and drain, each control driven by a 1-fin NAND
   scaled with the weight, at 4 fins a unit, gave binary weights within 1 % (0.341, 0.681,
   1.371 and 2.691 ps at tt), but code 16 read 0.207 ps away from code 0. The NAND's
   pull-up had one or two PMOS on depending on the sign, so the idle gates' overlap saw a
   stiffer or a softer control node on each path. Each control is now driven by an
   inverter sized with the weight behind a NOR decode, so every idle control is held by one
   PMOS of the same size whatever the sign, and code 16 reads within 0.002 ps of code 0.

Weights with an end capacitance
   With 5, 10, 20 and 40 fins the weight-1 step read 7 % above the others at tt, which
   suggested a fixed part of about 0.4 fin a device. Weights of 4, 8, 17 and 35 fins for a
   4-fin unit then overshot at every carry (3 to 4 read 0.47 ps and 7 to 8 read 0.56 ps
   against 0.37 ps, ss_cold), because the estimate had come from the deck's noise on one
   step. Plain weights of 4, 8, 16 and 32 fins give steps within about 4 % at ss_cold
   (0.657 to 0.718 mV at the threshold's gain), and they are the cell's.

Step against the converter's gain
   With a 5-fin unit the step in picoseconds hardly moves with the corner (0.45 ps at
   ss_cold, 0.46 at tt, 0.457 at ss_hot, 0.468 at ff_cold and 0.433 at ff_hot), while the
   converter's gain at its threshold does (0.544, 0.535, 0.54, 0.459 and 0.399 ps/mV). The
   step in millivolts is therefore 1.31 times larger at ff_hot than at ss_cold, against the
   1.25 that a step of at most 1 mV everywhere and 15 steps of at least 12 mV at the
   smallest-step corner allow, before any irregularity of the steps. The DFE loads spread
   1.2 times over the corners by the same measure. A gate in inversion adds charge over
   the whole swing above its threshold, and that swing grows with the supply at the fast
   corners. The unit is sized for at most 1 mV at ff_hot, 4 fins, so the reach at the slow
   corners falls short of 12 mV. Along the range the converter's local gain changes as
   well (0.40 to 0.54 ps/mV at tt between -20 and 0 mV, 0.37 to 0.66 ps/mV at ss_cold
   between -18 and +14 mV), so steps of 0.46 ps read 0.77 to 1.17 mV on the curve at tt.
   The curve is steeper above its threshold at ss_cold, so the upward reach is the short
   one there.

Coupling between the branches
   The sign bit of one branch reaches the other branch of the same slice through the
   shared converter outputs, because the input inverters' overlap capacitance carries a
   slower first node back onto th and tl. Sweeping one branch from -15 to +15 moved the
   other branch's gap by up to 0.17 ps of either sign at ss_hot and ff_cold (0.3 mV) and
   0.08 ps at tt on the first cells, and by -0.10 to +0.115 ps at ss_hot on the final
   cells. It is not fixed. The placement deck measures both branches at their final codes
   together, so the row dfe_midpoint_skew includes it.

First evaluation after a change
   The first evaluation after a large change of level reads off by about 2 % of the
   change (0.25 ps at ss_hot after a 24 mV step), the converter's known memory of an
   earlier step, so the deck repeats the first evaluation of every block and keeps dq at
   one level through each fine sweep. After a change of the fine code the first evaluation
   read up to 0.18 ps (ff_cold) and 0.09 ps (ff_hot) away from the third at the same code,
   most at the start of a sweep, where the code moves from 0 to -15, and the deck's figures
   are taken from the third. In the lane a fine code is held over many decisions, but a
   search must not judge a code by its first decision after a change.

Latest edge with the fine loads
   At ss_cold, with DFE code 7, held levels of 0, +-40 and +-80 mV and trims 0, 16 and 31,
   one dfe_delay without fine ports gave a latest edge of 85.6 ps. Two on the converter
   without fine loads gave 88.6 and 90.0 ps, two with the 4-fin fine loads 93.2 and
   94.7 ps, and 100.0 ps with fine value -15 on the path that DFE code 7 loads. At ss_hot
   the final cells give 98.5 ps at fine value 0 and 103.0 ps at +-15. The idle fine gates,
   60 fins of overlap on each first node, cost about 4.6 ps, and the second dfe_delay on
   the converter about 3 to 4.5 ps. At the blocks bench's own cases (0 mV, trim 16, DFE
   codes 0 to 7, fine value 0) the final cells give 84.1 ps at ss_cold and 78.4 ps at
   ss_hot, against 76.0 ps for one dfe_delay without fine loads at ss_cold.

   A smaller reset PMOS in dfe_delay (N8 and N33) was tried at ss_hot to win the edge back.
   With 3 fins the latest edge fell to 93.5 and 96.8 ps, but the DFE range fell from 8.6 to
   6.5 ps. With 2 fins the range was 1.2 ps, not monotonic, with undecided evaluations,
   because the selected DFE loads were no longer recharged within the reset. The reset
   stays at 4 fins.

Figures of the final cells
   On the final cells each fine step lies between 0.62 and 0.97 mV at the converter's gain
   at its threshold over the five corners, and every step is positive. The reach at that
   gain is 10.0 mV at tt, 10.1 mV at ss_hot, 10.2 mV at ss_cold, 11.6 mV at ff_cold and
   12.7 mV at ff_hot the short way. Read on the curve itself the steps reach 1.38 mV at
   ff_cold below the threshold, where the gain falls to about 0.25 ps/mV. The DFE range is
   7.20 to 9.73 ps over the branches and corners, and every DFE shift is monotonic. The
   table is in the datasheet (DFE delay). The deck took 336 to 369 CPU s a corner.

Phase detector with a select and a latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cases and hold
   In the design deck of one slice with both branches at tt all 12 cases of force, sel
   and level gave the right b0, b1, d and q (41 CPU s). With sel toggled every 37 ps q
   moved by at most 0.4 mV while en was low, from 20 ps after its fall until its rise.
   One q crossing finished 2.0 ps after en fell, from a d edge just before the fall, which
   is a set-up case of the test and not a failure to hold.

Select timing over two slices
   A design deck of two slices at 48 ps spacing at ss_cold and ss_hot held slice A,
   forced to branch 0, 7.03, 20 and 80 mV either side of its threshold, and slice B at
   0 mV with DFE code 7, so that B's branches disagree and B's d follows A's final bit.
   For 7.03 mV A's branch decision came 84 to 88 ps after its evaluation edge at ss_cold
   and 83 to 86 ps at ss_hot, and its q moved 27 to 30 ps and 30 to 34 ps after its en
   rose. B's d settled 114.8 ps (ss_cold) and 106.9 ps (ss_hot) before B's en fell, B's q
   moved by at most 0.17 and 0.34 mV while its en was low, and every captured bit was
   right (95 and 60 CPU s). A closed loop allowed the same decision only about 76 ps from
   its phase (Design review of the plan, Fourth round, R25).

Select's slack deck
~~~~~~~~~~~~~~~~~~~

The loop deck (bench/loop.py, bench/dfe_loop.sp) measures the row dfe_loop_slack as the
select's slack over three lane slices (datasheet, Select's slack).

Start from the divider's reset
   The phase_divider alone at tt with rst high holds ph0 and ph1 low and ph2 and ph3 high,
   and after the release ph0 rises first. The deck therefore runs lane slices 1, 2 and 3,
   whose latches 2 and 3 start transparent and chained, as in the lane.

A late cycle for the set-up
   In every normal cycle the next slice's d lands within 3 ps of that slice's own en rise
   (q of the slice before moves 21 ps after its en rises and the select takes 22 ps, at
   48 ps spacing), so no d-to-q delay can be read there. The first late cycle moved slice
   a's select input at 70 % of its latch's transparent phase. At tt the select input takes
   31 ps to d and d 21 ps to q, so d moved 4 ps before the latch closed, q never followed,
   no latch gave a d-to-q delay, and the bench failed as it should. The late move now comes
   5 ps after slice a's latch opens, and the set-up taken off every slack is the largest
   d-to-q delay of the deck's latches.

Levels 3 mV apart in floating point
   The centre deck finds each branch's threshold between held levels. At ss_cold the
   model's estimates lay 2 to 5 mV from the thresholds found, beyond the first deck's
   +-4 mV, so the centre deck's levels now span +-6 mV in 3 mV steps. A second centre deck
   at ss_cold then held every threshold again. Levels 3 mV apart about an estimate such as
   -14.907 mV differ by 3.0000000000000004 mV in floating point, more than the 3 mV over
   which a threshold could be read. The bracket is now 3.5 mV, and the rerun needed one
   centre deck (235.6 CPU s for the whole row, the same slack).

Solver
   KLU with abstol 1e-10 and vntol 1e-5 gave the same slack within 0.001 ps on the loop
   deck at 1.05 times the CPU time, so the deck keeps the default solver.

Figures
   On the stage-1 cells (the final phase detector with the first-guess fine unit) the
   deck gave 102.44 ps on slice b and 103.92 ps on slice c at tt with a set-up of 20.75 ps,
   and 68.06 ps on slice c (the ripple through three slices) and 77.90 ps on slice b at
   ss_cold with a set-up of 26.42 ps, 16 cases each, and no q moved while its en was low.
   On the cells of commit 6617a5b it gives 68.06 ps at ss_cold (312 CPU s, one centre
   deck) and 102.45 ps at tt (224 CPU s, two centre decks on an older tt table). ss_hot and
   the fast corners were not run.

Block benches
~~~~~~~~~~~~~

The slice deck measures both branches of a slice on the same held levels, and after the
training the fine decks find every fine value's threshold of both branches and the
placement decks each branch's threshold at its final codes (datasheet, DFE delay).

Slice deck on the first-guess unit
   ``python3 bench/devblock.py slice0 --corner tt`` on the stage-1 cells (191 CPU s, a
   slice deck of 69 evaluations and a direct deck of 64) gave, for branches 0 and 1 of
   slice 0, a gain of 0.357 ps/mV, code-16 thresholds of 6.40 and 7.54 mV by the curve
   against 6.47 and 7.64 mV found directly, trim steps of 4.13 and 4.05 mV, reaches of
   54.0 and 51.9 mV and a latest edge of 67.2 ps. The DFE shift at code 7 was +9.51 and
   -8.90 ps, and the fine shift at +15 -2.04 and -2.00 ps, with value 8 below value 7, the
   reversal of the first-guess unit. The branch deck at trim 18, DFE codes 5 and 5 and fine
   values 3 and -2 (149.5 CPU s, 96 evaluations) found every fine threshold within
   0.15 mV of the table's estimate and the placed thresholds within 0.34 and 0.14 mV, with
   a fine step of 0.41 mV, ranges of 3.5 and 3.7 mV and 2 reversals a branch.

Cost of the branch decks
   Four branch decks take about 600 CPU s a corner at three levels a case, against the
   150 to 250 CPU s of the plan. Two levels a case would save a third, and leaving out the
   deserializer (124 of the deck's 525 devices, needed only as the final bit's load) about
   a fifth. Neither was done, so that each case keeps three levels and the deck keeps the
   slice as the lane holds it.

Time step of the placement deck
   The whole branch deck at 1 ps (252 against 150 CPU s at 2 ps) moved every fine
   threshold up by 0.18 to 0.22 mV on both branches, and the steps between adjacent values
   by at most 0.019 mV, so the fine rows hold at 2 ps. A short deck of the two placement
   cases and values -15, 0 and +15 at 2, 1 and 0.5 ps read the placed thresholds at
   -14.331, -14.226 and -14.186 mV (branch 0) and 11.011, 11.223 and 11.275 mV (branch 1),
   midpoints of -1.660, -1.502 and -1.455 mV. The 2 ps step reads a slice's thresholds
   about 0.2 mV low, a bias that every trim threshold of the table shares, so a midpoint
   read at 2 ps hides the offset that the trained codes leave, and at 1 ps it is within
   0.05 mV of 0.5 ps. The fine decks run at 2 ps and the placement decks at 1 ps (six
   evaluations and the warm-up, about 25 CPU s a slice).

Latch enable on the strobe path
   The strobe path deck now carries the phase detector's latch enable as a gate load on
   each phase (the fins of its en input: an inverter of 2 and 2 fins, a 2-fin pass device
   and a 1-fin keeper). At tt the quadrature error moved from 2.06 ps (CI run of commit
   d1f6dfd) to 2.10 ps and the duty-cycle error from 1.10 to 1.08 ps, on cells otherwise
   the same.

Placement against the model
   The blocks bench at tt on the final cells (``python3 bench/run.py blocks --corner tt
   --workers 3``, the lane's draw, 2064 CPU s) trained DFE codes 5 and 6 and placed the
   slices' midpoints at +0.88, +0.85, +0.98 and +0.02 mV, against 0.5 mV. At DFE code 0 the
   model's thresholds at the trained fine values agreed with the fine decks within
   0.15 mV, but at branch 0's code 5 the model put the threshold 1.3 to 1.8 mV lower than
   the placement deck found it, while branch 1 at code 6 lay within 0.7 mV. The shift that
   makes the model match is 0.89 to 0.92 of the table's on the three slices whose trim-16
   threshold lies 6 to 10 mV above 0 mV, and 0.98 on slice 3, whose threshold lies 8 mV
   below. The table timed every DFE code at 0 mV, up to 20 mV from where the code acts, so
   a DFE deck after the slice deck was tried that times each code at its own threshold at
   trim 16 (28 evaluations a slice).

   Run on slices 0 to 2 at tt (``python3 bench/devblock.py sliceN --corner tt``, 296 to
   319 CPU s a slice with the DFE deck's 57 CPU s), it moved every shift by at most 0.16 ps
   from its value at 0 mV (slice 0 branch 0 at code 5: 6.38 ps at 0 mV, 6.39 ps at
   -7.2 mV), and the model's threshold at the trained codes by at most 0.46 mV, still 1.1
   to 1.5 mV from the placement deck's. The held level is not the cause, and the DFE deck
   was removed. At trim 18 slice 0's code 5 moved its branch 0 threshold by 13.1 mV on
   transistors, the same move in millivolts as on the trim-16 curve, while the model takes
   the shift on the trim-16 curve at the trimmed threshold's level, 7.7 mV below the
   trim-16 threshold, where the curve is flatter, and moves it 14.5 mV. Moving the code-16
   curve along the input to the trimmed threshold instead gave -12.00 against -12.12 mV on
   slice 0, but -13.49 against -12.41 mV on slice 1 and -15.75 against -13.79 mV on
   slice 3, so neither reading of a curve moved from trim 16 places a branch within
   0.5 mV. The placement needs each branch's thresholds measured at the trained trim about
   the DFE codes and fine values that it will use, or a second move from the placement
   deck's own thresholds. The blocks bench now takes the second way. After the first
   placement deck it corrects each branch's move by the whole fine steps that bring the
   placed threshold nearest its target, with the step read from the branch's fine deck
   within three values of the trained one, trains again with those moves and places again
   at the corrected codes. No run of it is recorded yet. Open.

Blocks bench figures
   On the stage-1 cells (``MAYWAKE_NETLISTS`` on a copy of their netlists, ``python3
   bench/run.py blocks --corner tt --workers 3``) the bench ran to its end in 2078 CPU s:
   1288 for the characterisation, 198 for the loop deck, 10 for the training and 583 for
   the four branch decks. It gave a gain of 0.356 ps/mV, a latest edge of 68.9 ps, a trim
   step of 4.19 mV and reach of 41.1 mV, a DFE range of 8.70 ps with a least step of
   0.86 ps, a fine step of 0.41 mV and least reach of 3.30 mV with 16 reversals over the
   eight branches, midpoints of +1.18, +0.77, +0.89 and -0.92 mV and a margin of
   0.129 UI (model). Software's fine moves could not place the thresholds with that unit.
   On the final cells the same bench took 2064 CPU s (983 s on three workers): 1210 for
   the characterisation, 172 for the loop deck, 9 for the training, 671 for the fine and
   placement decks and 0.7 for the model. It gave a fine step of
   0.956 mV, a least reach of 9.13 mV, no reversal and a margin of 0.138 UI (model). A
   lane run at tt on the same cells carried 272 bits without error, and it made the logic
   bench's table (commit b33ce6a).

Offset bench with two branches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cost of the larger converter
   The converter grew from about 173 to about 397 devices (two dfe_delay of 114 to 122
   devices and a phase detector of 76), so a converter-period costs 2.3 times as much.
   Both fine searches run in the same evaluations. Value 0 of each fine search is read from
   the trim search's evaluation at the kept code. Each fine deck holds every value that the
   search may ask for in its next two rounds, which a model of the search over random
   tables put at 36.4 periods a group for both searches against 49.5 for one round a deck
   (36.1 with three rounds). The six levels at the kept code became two near V_TT, from
   which each branch's gain is read, and each threshold near V_TT from the gap at V_TT over
   that gain (coarse residual 3.25 mV against 3.22 mV from six levels on two converters at
   tt). KLU with abstol 1e-10 and vntol 1e-5 gave gaps within 0.001 ps in 0.78 times the
   CPU time and is kept for this bench.

Trim search two rounds a deck
   With the trim search also two rounds a deck, converter 0's coarse residual read 2.90 mV
   instead of 1.77 mV and converter 3 kept code 20 instead of 19 (four converters at
   ss_cold). After a trim change of 5 to 15 codes the first evaluation read 0.10 to
   0.47 ps away from the same code after its own warm-up, and the second 0.006 to
   0.034 ps, while after a fine change the first read within 0.06 ps. The trim search is
   back to one code a deck after its own warm-up, and the fine searches keep two rounds a
   deck.

Other attempts
   A 4 ps largest step on the ss_cold deck took 0.69 times the CPU time but moved gaps by
   up to 0.26 ps (about 0.5 mV), so the step stays at 2 ps. Decks continued from the
   previous deck's node voltages (wrnodev, .ic and uic) read the first evaluation 0.6 to
   2.4 ps off the continuous run, the second 0.01 to 0.08 ps and the third under
   0.025 ps, so a continued deck would still need a warm-up and would save about 20 %. It
   was not adopted. On the draft dfe_delay, whose fine step was about 0.2 to 0.3 mV, one
   branch of two converters at tt needed 19.5 steps and timed out.

Figures
   Four converters at ss_cold on the stage-1 cells (197 CPU s, six decks) gave a worst
   residual after the fine step of 1.48 mV, a coarse residual of 3.79 mV, a largest fine
   value of 10 of 15, 0.88 mV rms and no time-out. On the cells of commit 6617a5b
   (196.2 CPU s, nine decks) they give 1.14 mV (converter 2, branch 0), a coarse residual
   of 3.84 mV, a largest fine value of 8, 0.71 mV rms and no time-out. Converter 3's
   branch 0 moved from 3.07 mV at fine value 0 to -0.93 mV at -4 while -3 still decided 0,
   and converter 2's from 3.84 to -1.14 mV at -4, so with the draw the fine step is about 1
   to 1.3 mV at ss_cold, at or above the 1 mV of the plan. At about 1.1 CPU s a
   converter-period a group of eight takes about 400 CPU s, so the 64 converters would
   take about 3100 CPU s at ss_cold (est.), 2.4 times the 1300 of the closed-loop bench.
   The 64 were not run.

Link model
~~~~~~~~~~

The model reads format maywake-blocks-2 only. Each branch has its own curve, trim
thresholds and DFE and fine shifts, and the placed block replaces a branch's threshold
where its trim, DFE code and fine value all match. The figures below are the model's on a
provisional tt table (the previous cells' table, branch 1 mirrored with offsets of +3.0,
-2.5, +4.0 and -3.5 mV by slice and fine shifts of -0.35 and -0.34 ps a step), made
for development only and not committed. The committed table was remade from the
cells of commit 6617a5b in commit b33ce6a.

h1 at the centre code
   The dfe step runs at the centre deskew code (33 on the provisional table) before deskew
   chooses 31, and h1 moves with the code: 13.5 to 14.0 mV at code 33 and 14.1 to 14.6 mV
   at code 31. Each branch lands 0.3 to 1.0 mV short of +-h1 at the trained instant. The
   margin is 0.158 UI with the moves found at code 33, 0.163 UI with moves found again at
   code 31 and 0.119 UI with no moves. A second pass of the moves after deskew (five
   cycles of software) would recover about 0.005 UI. It is not in the plan.

A branch beyond its range
   When one slice's branch lies beyond its fine range, every DFE code saturates it, and
   the code is chosen to saturate the fewest slices and then for the smallest worst miss,
   so that branch pulls the shared code. A branch 25 mV off gives branch 1 code 0 with
   moves of +12 on the three healthy slices, against code 4 with no moves. The healthy
   slices still land within half a step, but near the end of their range. The choice does
   not yet leave out the branches that FINE_TIMEOUT flags.

A late select
   A select without slack is modelled as the loss of the DFE shift with the right branch
   still selected, while a late select really picks a branch from a stale bit. This
   matters only where dfe_loop_slack fails.

Moves past the end of the range
   Software's move is searched within -31 to 31, with the fine shift carried on linearly
   past +-15 along the end step, so that a target beyond the range gives a sum past +-15
   and the sequencer's saturation flag agrees with the model's.

Checks of the table
   The loader refuses a branch whose DFE code 7 moves the gap the wrong way for its branch
   and a fine range whose end values do not lie either side of value 0. It does not require
   the shifts to be monotonic, because that is a design failure that the rows report.
   loop.spacing_ps is required whenever loop.slack_ps is a number, and the step fractions
   that the previous loader allowed to be missing are now required.

Training logic
~~~~~~~~~~~~~~

The figures below come from the logic bench on the provisional table, with Monte Carlo
figures from a Python model of the search with 1 mV rms noise and the clk cycles of each
round fitted to the RTL's (RTL and model).

Fine search on the trim search's rules
   Two branch 1 fine values of the cold training case came out 2 steps from the model's
   best (DQ 1 slice 3: 7 against 5, DQ 4 slice 2: -8 against -6). The fine step (0.6 to
   0.7 mV on that table) is smaller than the 1 mV rms noise, so a majority of 8 decisions
   within about 0.5 mV of the threshold is wrong about a third of the time, the last pair
   of the binary search can lie wholly on one side, and a tracking check that asked only
   that the two counts be ordered kept the nearer of two wrong codes. In the Monte Carlo
   19.5 % of branch searches at 0.6 mV steps left some slice more than one code off. The
   check now asks that the pair lie either side of half, and otherwise walks the pair one
   code towards half, keeping the count of the code that it keeps and measuring only the
   new one. With the walk no slice was more than one code off.

Walk with 64 decisions a code
   With 64 decisions a code the fine step took 113 to 126 cycles a branch on average and
   145 at p99 (Monte Carlo), past the 128 cycles of branch 0. The fine step's check takes
   32 decisions a code, which leaves a residual of 0.56 mV at p99 at 0.6 mV steps against
   0.47 mV with 64.

Direction learnt at -15
   A fine direction learnt from a majority at value -15, as the trim search learns its own
   at code 0, was wrong 10 to 20 % of the time for a branch whose best value is -14, whose
   threshold lies only 0.3 to 0.6 mV below zero there. The bracket then ran to the top and
   the branch was flagged falsely. A positive value raises the threshold by the lane's
   port, so the search takes the direction as known and starts at its first halving, which
   saves one round (about 10 cycles) a branch.

Strict straddle in the offset step
   The same walk with a strict straddle took the offset step to 107 cycles against 91,
   because a converter whose threshold sits almost on a code gives a count near half and
   walks a round without changing its code (4 mV steps against 1 mV of noise). The
   straddle is taken within an eighth of the decisions (8 of 64, 4 of 32), which keeps the
   strict test's accuracy in the Monte Carlo (fine residual 0.59 against 0.57 mV at p99)
   and brings the offset step back to 91 cycles.

An ends case aimed at a converter between two codes
   The case that puts two branches' best fine values near the ends of the range aimed its
   branch 1 offset at the model's best trim of a fixed slice. With byte seed 3 that
   converter sat almost halfway between two trim codes, the RTL chose the neighbour
   (within the bench's one-code tolerance), and the aimed fine value came out 8 instead
   of 14. The case now takes the two converters of DQs 1 to 7 whose branch 0 lies nearest
   zero at its best trim.

   .. csv-table::
      :header-rows: 1
      :widths: 46 14 20 20

      Attempt, Offset cycles, "Fine cycles (branch 0, 1)", Training cycles (ns)
      trim search's rules for the fine step, 91, "206 (119, 87)", "879 (1758), two values 2 off"
      "walk, strict straddle, 32 decisions a value", 107, "176 (94, 82)", 865 (1730)
      "walk, straddle within an eighth", 91, "164 (82, 82)", 837 (1674)
      "the same, with the ends case on unambiguous trims", 91, "164 (82, 82)", "837 (1674), and 929 (1858) with a branch beyond its range"

   Over byte seeds 1, 2, 3, 5, 7 and 11 the offset step took 91 to 107 cycles (107 when one
   converter walks a code) and the fine step 164 to 176 (94 for the slowest branch against
   its 128). Only the branch beyond its range was flagged, and the ends were found at 14
   and -14 or -13.

Moves added as they are written
   The logic first added each MOVE word to the fine port as it was written, so the lane's
   fine values changed in the hold once for each word instead of once at the release. The
   model's front end draws a new block of decision errors for every new set of codes, so
   every later random draw moved, and the retraining case failed at seed 7 (DQ 4 took
   deskew code 9 in the window 0 to 18, cut by code 0, while 31 to 53 is 4 codes wider).
   Over seeds 1 to 16 (seed 7 aside) the logic of commit cde6a1f failed at seeds 12 and
   16, and the moves-as-written logic at seeds 1, 6, 12 and 15, every time with a DQ
   centred in a window cut by code 0 or 63, or 3 codes off in another. A Monte Carlo of the coarse sweep
   on DQ 4's pass probabilities at seed 7 picks the cut window 9.3 % of the time, so the
   failure is the bench's own spread, not the logic's. The lane now keeps the trained fine
   values through the hold and takes the moved ones with the DFE codes at the release. A
   MOVE word writes the trained values plus its moves into a second set (320 flops, no
   adder) and marks its DQ and branch, and the last word of a DQ and branch counts. With
   it every record of the bench equals that of commit cde6a1f at seeds 7, 12 and 16,
   their failures included.

Logic area
~~~~~~~~~~

The logic of commit cde6a1f synthesised to 52,560 cells (``yosys read_slang; synth -top
maywake_logic; stat``, the count that tests/test_rtl_synth.py prints) against 27,431 at
commit 6a6a2fa. With the hierarchy kept the sequencer went from 19,910 to 40,706 cells and
the register block from 945 to 4,938. Removing one part at a time from a copy gave:

=================================================  ===========  ======
Part removed                                       Cells left   Share
=================================================  ===========  ======
the tracking tests (straddle, nearer, walks)       38,466       14,094
the fine search's writes into the 64 fine values   44,749       7,811
the register read multiplexer                      45,959       6,601
the 64 saturating adders of the moves              49,156       3,404
the frame search of the align step                 49,698       2,862
the PRBS checkers                                  51,267       1,293
=================================================  ===========  ======

The count at half depended on the step, so every converter had run-time subtractors and
comparators against it. The fine search wrote its value with the branch as a run-time
index, which becomes a 64-entry decoder for each of the 32 converters. The register reads
selected from the 320-bit fine and 384-bit move buses with multiplied run-time part
selects. The changes, each checked on the logic bench at seed 7:

.. csv-table::
   :header-rows: 1
   :widths: 64 12 24

   Change, Cells, Bench (seed 7)
   none (commit cde6a1f), "52,560", 0 failures
   "votes against a constant half, fine values held as the port carries them, explicit branch writes, moves added as written, simpler reads", "41,250", retraining fails (Moves added as they are written)
   "one value written per converter a cycle, the tracked count loaded or held, one walk step", "35,253", "as above, every step's cycles unchanged"
   "MOVE added in the register block on the FINE read path, coarse deskew results in a shift register", "33,930", as above
   "bracket open while its middle is not low, nearer code by distances from half", "33,470", as above
   "moved values taken by the lane at the release (320 flops, 16 taken flags)", "34,708", "0 failures, every record equal"
   tracked count kept as its distance from half, "33,744", "0 failures, every record equal"

Votes count the decisions that agree with the decision at code 0, and the fine step counts
each decision twice, so every test of both steps compares against the constant 32. The
halving keeps the rule of a majority of ones, a tie included. The tracked count is kept
only as its distance from 32 with its four comparisons. Each converter computes one write a
cycle and converts it once, and the fine values are held in sign and magnitude, so the
port needs no conversion. The step cycles are unchanged: wake 16, offset 91, fine 164,
dfe hold 45, deskew 508, align 11, 837 cycles in all and a fast wake of 26.

Short flow bench
~~~~~~~~~~~~~~~~

The layout fault reran the routed flow (about 6300 CPU s). The short flow bench stops
after clock-tree synthesis and times the design on the placement's estimated parasitics
(``make cts``, then estimate_parasitics -placement). On the RTL of commit 7d4718c with
NUM_CORES=2 it took 305 CPU s. Its worst setup slack was -0.0137 ns at the slow corner, on
a clk path from a FIFO read pair through half and full adders into the sequencer's count
of ones, which the routed flow's repair closes (+0.09 to +0.13 ns routed), so the row
cannot take the whole setup slack. It takes the crossings' maximum-delay paths alone
(OpenSTA's path group "path delay"), +0.5435 ns at the slow corner and +0.9307 ns at the
fast one, and with the layout fault -0.1350 and -0.0602 ns, so the fault is caught in
about 310 CPU s.

Rows of the unrolled DFE
~~~~~~~~~~~~~~~~~~~~~~~~

fine_range (at least 12 mV)
   The attempts on the unit and its switches (Fine trim of dfe_delay):

   1. An NMOS gate on first_h with a NAND-decoded control on its source and drain: about
      0.2 mV a unit, and 7 units more than 8.
   2. A PMOS switch and an NMOS gate a unit, as the DFE loads are built: 1.47 mV for the
      smallest unit at tt.
   3. An NMOS switch and a PMOS gate on out_h: 0.40 mV a unit, weights compressed to 4.7 to
      5.7 units for weight 8, and a step of -0.08 mV from 7 to 8.
   4. Gates on first_h with controls held by NANDs scaled with the weight: binary within
      1 %, but code 16 0.207 ps from code 0.
   5. Controls driven by inverters behind a NOR decode, 5-fin unit: 0.43 to 0.47 ps a step
      over the corners, 1.31 times larger in millivolts at ff_hot than at ss_cold.
   6. 4-fin unit with weights of 4, 8, 17 and 35 fins: overshoot at every carry.
   7. 4-fin unit with weights of 4, 8, 16 and 32 fins (the final cells): 10.0, 10.1 and
      10.2 mV at tt, ss_hot and ss_cold at the converter's gain in the design deck, and
      9.13 mV in the blocks bench at tt with the lane's draw.

   The first-guess unit of the stage-1 cells, with steps of about 0.4 mV, gave a least
   reach of 3.30 mV with 16 reversals in the blocks bench at tt. The fine step hardly moves with the corner in picoseconds while the gain does, so a
   unit at most 1 mV at ff_hot cannot reach 12 mV at the slow corners (1.31 against the
   1.25 that both limits allow). Open. Best figure 9.13 mV in the blocks bench at tt.

fine_step (at most 1 mV) and fine_monotonic (none)
   Met in the blocks bench at tt on the final cells (0.956 mV, no reversal). On the curve
   the steps reach 1.38 mV at ff_cold below the threshold, and in the offset bench at
   ss_cold with each converter's draw the step read about 1 to 1.3 mV.

dfe_midpoint_skew (at most 0.5 mV, as the placed midpoint)
   1. Stage-1 cells, blocks bench at tt: 1.18 mV (+1.18, +0.77, +0.89, -0.92).
   2. Final cells, blocks bench at tt: 0.98 mV (+0.88, +0.85, +0.98, +0.02).
   3. DFE shifts timed at each code's own threshold: the model's thresholds moved by at
      most 0.46 mV, still 1.1 to 1.5 mV from the placed ones on branch 0 (Placement against
      the model). Dropped.

   Open. The blocks bench's second move from the placed thresholds (Placement against the
   model) has no recorded run yet.

dfe_loop_slack (at least 0 ps, as the select's slack)
   Met in design runs: 68.06 ps at ss_cold and 102.45 ps at tt on the final cells. Not
   run at ss_hot and the fast corners.

vtc_latest_edge (at most 100 ps)
   The row's cases hold fine value 0, where the final cells give 84.1 ps at ss_cold and
   78.4 ps at ss_hot. With the fine trim at the end of its range the edge reaches 100.0 ps
   at ss_cold and 103.0 ps at ss_hot. A smaller reset PMOS in dfe_delay won 1.7 to 1.9 ps
   at 3 fins but cost 2.1 ps of DFE range (Latest edge with the fine loads). Open for the
   fine values that the row does not hold.

cost-block-characterisation and cost-offset-bench
   The branch decks add 583 to 671 CPU s at tt to a blocks bench of 2064 to 2078 CPU s,
   and the offset bench would take about 3100 CPU s at ss_cold (est.), 2.4 times the
   closed-loop bench, because a converter-period costs 2.3 times as much. Two levels a case
   in the branch decks and leaving out the deserializer were not tried.

cost-flow-bench
   The layout fault aims at the short flow bench, about 310 CPU s against about 6300 for
   the routed flow (Short flow bench). The routed flow itself stays in CI and has not been
   run on the logic of the unrolled DFE.

Placement from measured thresholds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the moves chosen on the model alone, the worst slice's midpoint read 0.98 mV at tt
(blocks bench on the cells of commit 6617a5b), because the model put branch 0's threshold
at its DFE code 1.3 to 1.8 mV below the transistors. The blocks and lane benches now replay
the deterministic training: the placement deck measures each branch at the trained codes,
software corrects each move by the whole fine steps that bring the branch nearest its
target (the step taken from the fine deck at DFE code 0), and the training runs again from
cold with those moves. In the CI run of commit 0e9518b the midpoint went from 0.98 to
0.280 mV at tt and from 1.79 to 0.543 mV at ss_hot, where the fine step reaches 1.19 mV
and the step at the branch's DFE code is larger than at code 0, so half a step is left.
Two levels a case in the fine deck cut its cost by a third but read the largest step as
1.008 mV at tt against 0.954 on three levels, so three were kept.

Setup slack of the routed logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic of the fine step first synthesised to 52,560 cells against 27,431. Moves added
as each MOVE word is written, fine codes held as the port carries them and the tracking
test against a constant half brought it to 33,744 cells, whose routed flow met every row
with only +0.0024 ns of setup slack at the slow corner (design run on 3 cores, 7833 CPU s).
The slowest path ran from a converter's low code through the middle adder and the
all-closed test of the 32 brackets into the probe mux. The probe no longer waits on that
test, since a closed bracket's middle is its low code: +0.105 ns after clock-tree synthesis
against +0.006, with the logic bench's records unchanged, and the routed flow of that logic
(design run on 3 cores, 8038 CPU s) met every row with +0.0746 ns of setup slack, +0.0237 ns
of hold slack and no violation. A MOVE word is stored with the trained codes and reaches the
lane only when the hold is released: adding it to the lane's codes as it was written changed
the port's sequence during the hold, which re-draws the model front end's errors, and the
retraining case then failed at seed 7.

CI time
~~~~~~~

The run of commit 0e9518b started eight bench corners at once in the order of the
configuration, so the offset bench (about 3100 CPU s a slow corner on one worker) and the
routed flow waited behind the lanes and blocks, and the run could not finish within the
session. The benches are now listed longest first, and the 18 Gb/s lane (0 errors in 272
bits at tt in that run, 2177 CPU s) left CI for `make lane18`.

The order of the list did not help. In the run of commit dca8ee6 (fresh clone, empty HOME)
signoff started the five lanes and three blocks benches first, because it starts the runs
in the order of the rows that need them, the locked rows first. The offset bench started
about 32 minutes in and ran alone on one worker a corner for the last half hour (3802 and
3919 s wall at ss_hot and ss_cold), so ``make check`` took 6209 s against the aim of 30
minutes and the limit of 100. The offset bench now takes four workers under signoff. Its
ss_cold corner alone (signoff sim, the same cells) then took 922 s wall and 3499 CPU s, and
printed the same figures as in that CI run. In the CI run of commit d59e83d (fresh clone,
empty HOME, SIGNOFF OPEN with the same figures) the offset bench took 1614 and 1662 s wall
and ``make check`` 4687 s, still past the aim of 30 minutes.

In the CI run of commit 228b44a (fresh clone, empty HOME) the blocks bench at ff_cold and
ff_hot reached its time-out of 60 minutes in its last decks, and the run failed. Those two
corners start only when the first blocks benches end, 37 minutes in, and then ran beside
the offset bench (four workers a corner) and the routed flow and its early stop (eight
threads each), so that up to about 27 threads shared the 8 cores. Every bench also took
more CPU seconds than in the run of commit dca8ee6 (the lanes 2407 to 2895 against 1847 to
2109, the offset bench 4257 and 4484 against 3226 and 3378, the flow 10212 against 8319),
and the cause of that rise was not found. The blocks bench now has the lane bench's time-out of 110
minutes. The lane bench repeats the blocks bench's characterisation, training and
placement decks at its corner (about 1500 CPU s of its 2487 at tt in that run), which is
the largest share of CI time that a change of the benches could save. In the CI run of
commit 8e85449 (fresh clone, empty HOME, SIGNOFF OPEN with the same figures) the blocks
bench took 3568 and 3445 s wall at ff_cold and ff_hot, and ``make check`` 6184 s, past the
limit of 100 minutes, with every bench taking 17 to 36 % more CPU seconds than in the run
of commit dca8ee6.
