strobe path wake: sleep, en, the settle count, then the gate in the static preamble
.include header.spice
.include cells.spice
.include lane/channel.spice
.include stimulus.spice

* supplies ramped from zero, so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100p {vdd})
* the receiver on its own supply, so that its start-up shows in its current
vrx vdd_rx 0 pwl(0 0 100p {vdd})
vtt vtt 0 0.35

* strobe through 50 ohm, its channel, and the receive pads as in rx_lane
rdqs_p src_p near_p 50
rdqs_n src_n near_n 50
cnear_p near_p 0 150f
cnear_n near_n 0 150f
xst near_p near_n far_p far_n channel_strobe
rterm_p far_p vtt {50*rscale}
cpad_p far_p 0 {150f*cscale}
rterm_n far_n vtt {50*rscale}
cpad_n far_n 0 {150f*cscale}

* en and gate from the logic
ren en_src en 1k
rgate gate_src gate 1k

xsrx far_p far_n en gate sclk_p sclk_n vdd_rx 0 strobe_receiver
xdsk sclk_p sclk_n deskew5 deskew4 deskew3 deskew2 deskew1 deskew0 dclk_p dclk_n vdd 0 deskew_delay
nrst_n rst gate 0 0 nmos_lvt l=20n nfin=2
nrst_p rst gate vdd vdd pmos_lvt l=20n nfin=2
xdiv dclk_p dclk_n rst ph3 ph2 ph1 ph0 phb3 phb2 phb1 phb0 ck1g vdd 0 phase_divider

* phase loads: the track-and-holds themselves, the vtc and deserializer clock inputs, and
* the phase detector's latch enable on the track phase
xth0 vtt ph0 phb0 held0 vdd 0 track_hold
xth1 vtt ph1 phb1 held1 vdd 0 track_hold
xth2 vtt ph2 phb2 held2 vdd 0 track_hold
xth3 vtt ph3 phb3 held3 vdd 0 track_hold
xlv0 phb0 vdd vtc_clock
xlv1 phb1 vdd vtc_clock
xlv2 phb2 vdd vtc_clock
xlv3 phb3 vdd vtc_clock
xld0 phb0 vdd deserializer_clock
xld1 phb1 vdd deserializer_clock
xld2 phb2 vdd deserializer_clock
xld3 phb3 vdd deserializer_clock
xle0 ph0 vdd latch_clock
xle1 ph1 vdd latch_clock
xle2 ph2 vdd latch_clock
xle3 ph3 vdd latch_clock
xlc ck1g vdd word_clock

* gate loads of the same fins as the real clock inputs
.subckt vtc_clock a vdd
n1 y a 0 0 nmos_lvt l=20n nfin=12
n2 y a vdd vdd pmos_lvt l=20n nfin=7
c1 y 0 0.5f
.ends
.subckt deserializer_clock a vdd
n1 y a 0 0 nmos_lvt l=20n nfin=20
n2 y a vdd vdd pmos_lvt l=20n nfin=12
c1 y 0 0.5f
.ends
.subckt latch_clock a vdd
n1 y a 0 0 nmos_lvt l=20n nfin=2
n2 y a vdd vdd pmos_lvt l=20n nfin=2
n3 z a 0 0 nmos_lvt l=20n nfin=2
n4 w a vdd vdd pmos_lvt l=20n nfin=1
c1 y 0 0.5f
.ends
.subckt word_clock a vdd
n1 y a 0 0 nmos_lvt l=20n nfin=8
n2 y a vdd vdd pmos_lvt l=20n nfin=8
c1 y 0 2f
.ends

.control
source mismatch.ngs
save v(far_p) v(far_n) v(sclk_p) v(ph0) v(ck1g) v(en) v(gate) vrx#branch
* fine steps only where the stimulus sets breakpoints, so the static settle count runs at tmax
tran 1p $&tstop 0 $&tmax
wrdata wake.txt v(far_p) v(far_n) v(sclk_p) v(ph0) v(ck1g) v(en) v(gate) vrx#branch
.endc
.end
