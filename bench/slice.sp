one slice of the lane: track-and-hold, vtc, both dfe_delay branches, phase detector and deserializer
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

* the previous slice's final bit through a latch's drive, and the force inputs
vsel selsrc 0 0
xs1 selsrc seln vdd 0 driver
xs2 seln sel vdd 0 driver
vforce1 force1 0 0
vforce0 force0 0 0

* branch 0 follows a previous 0 and branch 1 a previous 1, their prev tied as in rx_lane
xth dq ph phb held vdd 0 track_hold
xvtc held vref phb trim4 trim3 trim2 trim1 trim0 th tl vdd 0 vtc
xdfe_0 th tl 0 vdd dfe0_2 dfe0_1 dfe0_0 fine0_4 fine0_3 fine0_2 fine0_1 fine0_0 dh_0 dl_0 vdd 0 dfe_delay
xdfe_1 th tl vdd 0 dfe1_2 dfe1_1 dfe1_0 fine1_4 fine1_3 fine1_2 fine1_1 fine1_0 dh_1 dl_1 vdd 0 dfe_delay
xpd dh_0 dl_0 dh_1 dl_1 sel force1 force0 ph q qb vdd 0 phase_detector
xdes q phb ck1g w3 w2 w1 w0 vdd 0 deserializer

.subckt driver a y vdd vss
n1 y a vss vss nmos_lvt l=20n nfin=6
n2 y a vdd vdd pmos_lvt l=20n nfin=6
.ends

.control
source mismatch.ngs
save v(phb) v(dh_0) v(dl_0) v(dh_1) v(dl_1) v(q)
tran 1p $&tstop 0 $&tmax
wrdata slice.txt v(phb) v(dh_0) v(dl_0) v(dh_1) v(dl_1) v(q)
.endc
.end
