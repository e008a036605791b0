pulse responses at the pad's track-and-holds: victim and both aggressors
.include header.spice
.include cells.spice
.include lane/channel.spice
.include stimulus.spice
.include phases.spice

* supply ramped from zero, so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100p {vdd})
vtt vtt 0 0.35
vref vref 0 0.35

* Two copies of drivers, channel and receive ends from the same sources: the tracked
* track-and-hold sits alone on the first, so that the switching ones' kickback on the
* second does not ripple the pulse's shape.
.subckt link src_a1 src_v src_a2 far_a1 far_v far_a2 vtt
* bench drivers, 150 ohm, with near-end pads
rdrv_a1 src_a1 near_a1 150
rdrv_v src_v near_v 150
rdrv_a2 src_a2 near_a2 150
cnear_a1 near_a1 0 150f
cnear_v near_v 0 150f
cnear_a2 near_a2 0 150f
xch near_a1 near_v near_a2 far_a1 far_v far_a2 channel_dq
* receive ends: 50 ohm to vtt and the pad, as in rx_lane
rterm_a1 far_a1 vtt {50*rscale}
rterm_v far_v vtt {50*rscale}
rterm_a2 far_a2 vtt {50*rscale}
cpad_a1 far_a1 0 {150f*cscale}
cpad_v far_v 0 {150f*cscale}
cpad_a2 far_a2 0 {150f*cscale}
.ends

xtracked src_a1 src_v src_a2 tfar_a1 tfar_v tfar_a2 vtt link
xswitched src_a1 src_v src_a2 far_a1 far_v far_a2 vtt link

* track-and-hold held in track, loaded by a vtc in reset, for the pulse's shape
vtrack track 0 {vdd}
vhold hold 0 0
xth tfar_v track hold held vdd 0 track_hold
xvtc held vref hold 0 0 0 0 0 vh vl vdd 0 vtc

* the lane's four slices up to the converters, each switching on its own phase
vtrim trim vdd 0
xth0 far_v ph0 phb0 held0 vdd 0 track_hold
xvtc0 held0 vref phb0 trim 0 0 0 0 th0 tl0 vdd 0 vtc
xth1 far_v ph1 phb1 held1 vdd 0 track_hold
xvtc1 held1 vref phb1 trim 0 0 0 0 th1 tl1 vdd 0 vtc
xth2 far_v ph2 phb2 held2 vdd 0 track_hold
xvtc2 held2 vref phb2 trim 0 0 0 0 th2 tl2 vdd 0 vtc
xth3 far_v ph3 phb3 held3 vdd 0 track_hold
xvtc3 held3 vref phb3 trim 0 0 0 0 th3 tl3 vdd 0 vtc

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
save v(held) v(tfar_v) v(held0) v(held1) v(held2) v(held3) v(ph0) v(ph1) v(ph2) v(ph3)
tran 1p $&tstop
wrdata pulse.txt v(held) v(tfar_v) v(held0) v(held1) v(held2) v(held3) v(ph0) v(ph1) v(ph2) v(ph3)
.endc
.end
