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
lane at the end.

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
   changed.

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

   Analysis (Timing margin against residual offset and h1): 0.15 UI needs both the
   residual offset within about 0.5 mV and h1 within 2 mV on every converter, which one
   DFE tap and a 3.5 mV trim step cannot give on this channel. With the DFE as trained,
   the tt table needs every effective offset within about 0.95 mV (DFE midpoint against
   the trim). Out of reach as specified. Best figure of the product 0.138 UI at ff_hot.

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

   The loop deck's waveforms show that the phase detector's output stage, not its
   regeneration, sets the slack: at ss_hot it takes 16.0 to 17.4 ps of the 24.7 to
   26.3 ps from the first input to q (Delay to q at the slow corners). The figure is read
   at q alone, although qb changes up to 0.4 ps later at ss_hot and the select reaches
   the next slice's switch gates 4 to 6 ps after q. Open at ss_hot. Best figure of the
   product -4.4 ps at ss_hot and -3.3 ps at ss_cold.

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

   Over every compared bit the model's gap is 0.5 to 0.8 ps above the transistors' on
   average at every corner. That bias is not yet traced. The switched pulse does not
   explain it (attempt 4), and the DFE shift with a late select and the curve at the
   trained trim, which the model takes from trim 16, remain the first suspects. Best
   figure of the product 20.2 % at ff_cold.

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

   The reach row counts the converter's own offset, which 15 steps of at most 4 mV cannot
   cover on this draw (Reach against the converter's own offset). Both rows are open, and
   the product's figures stay those of the blocks bench.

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
   Open. Best figure of the product 930 CPU s a corner.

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

Symmetric converter and faster phase detector, not landed
---------------------------------------------------------

A second redesign of the converter and the phase detector was carried through the lane at
every corner and is not landed, because no version of its trim passed the whole sign-off.
Its figures count as attempts on the rows below (transistors, schematic, the lane's draw,
model where marked).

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
   be judged on this row at ss_cold.

Model against the burst at ff_cold
   The worst bit at ff_cold is the same on both sides (a 0 after 0110 on slice 2). A slice
   deck held at the model's level for it gives the model's gap within 0.13 ps, while the
   lane gives 1.1 to 1.3 ps less, so the shortfall lies in the lane alone. Memory of the
   previous level, the pad's level under the switching track-and-holds, the real latch's
   select and the sampling instant were each ruled out in short decks.
