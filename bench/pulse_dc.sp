held levels of the four switching track-and-holds on a stepped dc level at the pad
.include header.spice
.include cells.spice
* no channel: the pad is driven directly
.include stimulus.spice

* supply ramped from zero, so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100p {vdd})
vref vref 0 0.35

* dc level at the pad, 25 ohm Thevenin of termination and channel, as in the slice deck
rdq dqsrc far_v {25*rscale}

* the lane's four slices up to the converters, each on its own phase
xth0 far_v ph0 phb0 held0 vdd 0 track_hold
xvtc0 held0 vref phb0 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 th0 tl0 vdd 0 vtc
xth1 far_v ph1 phb1 held1 vdd 0 track_hold
xvtc1 held1 vref phb1 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 th1 tl1 vdd 0 vtc
xth2 far_v ph2 phb2 held2 vdd 0 track_hold
xvtc2 held2 vref phb2 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 th2 tl2 vdd 0 vtc
xth3 far_v ph3 phb3 held3 vdd 0 track_hold
xvtc3 held3 vref phb3 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 th3 tl3 vdd 0 vtc

* phases and complements through equal inverter drivers, as in the slice deck
xd0a phsrc0 phn0 vdd 0 driver
xd0b phn0 ph0 vdd 0 driver
xd0c phbsrc0 phbn0 vdd 0 driver
xd0d phbn0 phb0 vdd 0 driver
xd1a phsrc1 phn1 vdd 0 driver
xd1b phn1 ph1 vdd 0 driver
xd1c phbsrc1 phbn1 vdd 0 driver
xd1d phbn1 phb1 vdd 0 driver
xd2a phsrc2 phn2 vdd 0 driver
xd2b phn2 ph2 vdd 0 driver
xd2c phbsrc2 phbn2 vdd 0 driver
xd2d phbn2 phb2 vdd 0 driver
xd3a phsrc3 phn3 vdd 0 driver
xd3b phn3 ph3 vdd 0 driver
xd3c phbsrc3 phbn3 vdd 0 driver
xd3d phbn3 phb3 vdd 0 driver

.subckt driver a y vdd vss
n1 y a vss vss nmos_lvt l=20n nfin=6
n2 y a vdd vdd pmos_lvt l=20n nfin=6
.ends

.control
source mismatch.ngs
save v(held0) v(held1) v(held2) v(held3) v(ph0) v(ph1) v(ph2) v(ph3) v(far_v)
tran 1p $&tstop
wrdata pulse_dc.txt v(held0) v(held1) v(held2) v(held3) v(ph0) v(ph1) v(ph2) v(ph3) v(far_v)
.endc
.end
