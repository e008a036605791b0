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
   step moved the gaps by up to 1 ps (2.5 mV). Of the 35 periods that a converter
   simulates, 19 are the warm-up and tail of its seven decks. A search that runs in one
   deck (the trim set from the decisions inside ngspice) would save most of them; it is
   not built. Its rows hold at ss_hot and ss_cold only, and signoff runs the bench at those
   two corners alone.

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
   vtc_trim_range judge its figures; a direct threshold at every code would take another
   32 evaluations a slice.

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
   1.0 ps later. This is open.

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
   delay, so reaching 2 ps needs a duty-cycle corrector after the line. This is open.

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

Each row that the run above still misses, with its recorded attempts and best figure.

timing_margin (at least 0.15 UI, model)
   1. First cells, DFE code by the summed error in ps (run 90f4274): 0 UI at every corner
      (Shared DFE code against unequal converter gains).
   2. DFE code by the least residual h1 on the worst converter: still 0 UI at tt, ss_hot,
      ff_cold and ff_hot (Shared DFE code chosen by its summed error).
   3. Redesigned converter with 3.5 mV trim steps and a narrower gain spread (run
      e84b3c7): 0.095 UI at tt and 0.138 UI at ff_hot, the best figure. At ss_hot and
      ss_cold the loop slack at 48 ps is negative, so the eye is taken without the DFE and
      closes; at ff_cold the margin at the trained codes is 0 UI (trained deskew code 45).
   Analysis (Timing margin against residual offset and h1): 0.15 UI needs both the
   residual offset within about 0.5 mV and h1 within 2 mV on every converter, which one
   DFE tap and a 3.5 mV trim step cannot give on this channel. Out of reach as specified.

dfe_loop_slack (at least 0 ps at 48 ps spacing)
   1. First DFE cell and converter: -20.3 ps at tt, -5.0 at ss_hot (Loop slack with the
      first converter, like-for-like trims).
   2. Redesigned DFE cell, first converter: -2.2, -12.7 and -9.7 ps at tt, ss_hot and
      ss_cold.
   3. Redesigned DFE cell, converter and phase detector (run e84b3c7): +6.6, -4.4, -3.3,
      +15.1 and +17.6 ps. Best figure at the slow corners -3.3 ps at ss_cold.
   The rest is the small, late decision: the phase detector takes 34 to 52 ps to resolve
   a 1 ps gap (Regeneration at the slow corners). Open.

model_agreement (at most 20 %)
   1. First cells (run 90f4274): 6.5 % at tt, 31.0 % at ff_hot, not measured elsewhere.
   2. Redesigned cells (run e84b3c7): 0.9, 68.9, 23.3, 20.2 and 7.7 %.
   3. DFE taken at the burst's own spacing (DFE in the burst comparison), recomputed from
      run e84b3c7: 0.9, 18.3, 16.4, 20.2 and 7.7 %. Best figure 20.2 % at ff_cold. Over
      every compared bit the model's gap is 0.5 to 0.8 ps above the transistors' on
      average at every corner, so the model is optimistic by a bias that is not yet
      traced (the DFE shift with a late select and the curve at the trained trim, which
      the model takes from trim 16, are the first suspects).

vtc_gain (at least 0.4 ps/mV)
   1. First converter: 0.26 ps/mV at tt and 0.22 at ff_hot (run 90f4274).
   2. N and P pairs merged through pull-downs: 0.10 ps/mV at ff_hot (Pairs whose tails do
      not limit the current).
   3. Tail-limited N pair with the sampled reference (run e84b3c7): 0.364, 0.399, 0.396,
      0.317 and 0.279 ps/mV. Best figure 0.399 at ss_hot.
   The same pair sets the gain and the latest edge: about 40 ps of ramp at ss_cold and 27
   ps at ff_hot give about 0.5 ps/mV near zero and 0.30 over +-60 mV (Figures of the
   redesign). Open.

vtc_trim_step (at most 4 mV within +-30 mV) and vtc_trim_range (at least 50 mV)
   1. First converter: steps of 1.5 to 22.6 mV a code at tt (run 90f4274).
   2. Binary legs of weak-inversion devices: not monotonic under the draw (Trim by
      ratios).
   3. Switched-capacitor shift of the sampled reference (run e84b3c7): the blocks bench
      reads the largest step as 4.29, 4.40, 4.52, 3.67 and 3.66 mV and the reach as 41.8,
      49.7, 39.8, 26.5 and 31.8 mV. Its rule reads the thresholds off the code-16 curve
      (Trim thresholds read from one curve); directly measured on one converter at tt the
      steps are 3.5 mV a code and the reach +61.6 and -43.8 mV. The offset bench's 64
      converters all trim at both slow corners.
   Open: a direct threshold at each code would settle the figures.

deskew_duty (at most 2 ps)
   1. First line: 6.2 ps at tt.
   2. 5-fin PMOS against 3-fin NMOS with 35-fin loads (Pulse width along the line).
   3. Switched-plate line, couplers kept (run e84b3c7): 2.53, 4.64, 2.82, 1.72 and
      2.27 ps. Best figure 1.72 ps at ff_cold. Reaching 2 ps under the draw needs a
      duty-cycle corrector after the line (Duty-cycle error under the draw). Open.

phase_quadrature (at most 2 ps)
   1. First divider: 4.0 ps at tt.
   2. Cross-coupled clock inputs: 0.5 ps on clean clocks (Phase divider redesign).
   3. With the redesigned deskew line (run e84b3c7): 2.06, 0.76, 1.44, 4.05 and 3.32 ps.
      The divider passes on the duty-cycle error of the deskew output, so this row follows
      deskew_duty. Open.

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
