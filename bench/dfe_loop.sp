dfe loop: the decision of one slice switching the dfe loads of the next, at the shortest phase spacing
.include header.spice
.include cells.spice
.include stimulus.spice
.csparam half={vdd/2}

* supply ramped from zero, so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100p {vdd})
vref vref 0 0.35

* phases of the two slices, the second one spacing later (stimulus.spice sets spacing)
.include phases.spice
xd1 pha_src pha_n vdd 0 driver
xd2 pha_n pha vdd 0 driver
xd3 phba_src phba_n vdd 0 driver
xd4 phba_n phba vdd 0 driver
xd5 phb_src phb_n vdd 0 driver
xd6 phb_n phb vdd 0 driver
xd7 phbb_src phbb_n vdd 0 driver
xd8 phbb_n phbb vdd 0 driver
.include word_clock.spice
xd9 ck1gsrc ck1gn vdd 0 driver
xd10 ck1gn ck1g vdd 0 driver

* each slice's own input level through 25 ohm
rina dqa_src dqa {25*rscale}
rinb dqb_src dqb {25*rscale}

* previous decision for the first slice
xp1 preva_src preva_n vdd 0 driver
xp2 preva_n preva vdd 0 driver
xp3 preva prevba vdd 0 driver

xtha dqa pha phba helda vdd 0 track_hold
xvtca helda vref phba trima4 trima3 trima2 trima1 trima0 tha tla vdd 0 vtc
xdfea tha tla preva prevba dfe2 dfe1 dfe0 dha dla vdd 0 dfe_delay
xpda dha dla qa qba vdd 0 phase_detector
xdesa qa phba ck1g wa3 wa2 wa1 wa0 vdd 0 deserializer

xthb dqb phb phbb heldb vdd 0 track_hold
xvtcb heldb vref phbb trimb4 trimb3 trimb2 trimb1 trimb0 thb tlb vdd 0 vtc
xdfeb thb tlb qa qba dfe2 dfe1 dfe0 dhb dlb vdd 0 dfe_delay
xpdb dhb dlb qb qbb vdd 0 phase_detector
xdesb qb phbb ck1g wb3 wb2 wb1 wb0 vdd 0 deserializer

.subckt driver a y vdd vss
n1 y a vss vss nmos_lvt l=20n nfin=6
n2 y a vdd vdd pmos_lvt l=20n nfin=6
.ends

.control
source mismatch.ngs
save v(phba) v(phbb) v(qa) v(qba) v(thb) v(tlb) v(qb) v(xdfeb.gate_h0) v(xdfeb.gate_h1) v(xdfeb.gate_h2) v(xdfeb.gate_l0) v(xdfeb.gate_l1) v(xdfeb.gate_l2)
tran 1p $&tstop 0 $&tmax
wrdata loop.txt v(phba) v(phbb) v(qa) v(qba) v(thb) v(tlb) v(qb) v(xdfeb.gate_h0) v(xdfeb.gate_h1) v(xdfeb.gate_h2) v(xdfeb.gate_l0) v(xdfeb.gate_l1) v(xdfeb.gate_l2)
.endc
.end
