one slice of the lane: track-and-hold, vtc, dfe_delay, phase detector and deserializer
.include header.spice
.include cells.spice
.include stimulus.spice
.csparam half={vdd/2}

* supply ramped from zero, so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100p {vdd})
vref vref 0 0.35

* quarter-rate phase and its complement through equal inverter drivers
.include phases.spice
xd1 phsrc phn vdd 0 driver
xd2 phn ph vdd 0 driver
xd3 phbsrc phbn vdd 0 driver
xd4 phbn phb vdd 0 driver
.include word_clock.spice
xd5 ck1gsrc ck1gn vdd 0 driver
xd6 ck1gn ck1g vdd 0 driver

* dq level at the pad, 25 ohm Thevenin of termination and channel
rdq dqsrc dq {25*rscale}

* previous decision through the latch's own drive strength
xp1 prevsrc prevn vdd 0 driver
xp2 prevn prev vdd 0 driver
xp3 prev prevb vdd 0 driver

xth dq ph phb held vdd 0 track_hold
xvtc held vref phb trim4 trim3 trim2 trim1 trim0 th tl vdd 0 vtc
xdfe th tl prev prevb dfe2 dfe1 dfe0 dh dl vdd 0 dfe_delay
xpd dh dl q qb vdd 0 phase_detector
xdes q phb ck1g w3 w2 w1 w0 vdd 0 deserializer

.subckt driver a y vdd vss
n1 y a vss vss nmos_lvt l=20n nfin=6
n2 y a vdd vdd pmos_lvt l=20n nfin=6
.ends

.control
source mismatch.ngs
save v(dh) v(dl) v(phb) v(q)
tran 1p $&tstop 0 $&tmax
wrdata slice.txt v(phb) v(dh) v(dl) v(q)
.endc
.end
