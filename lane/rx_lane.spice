* maywake receive lane: pads, termination, strobe path and four time-domain slices, each with a loop-unrolled DFE

.subckt rx_lane dq dqs_p dqs_n vref vtt en gate
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ dfe0_2 dfe0_1 dfe0_0 dfe1_2 dfe1_1 dfe1_0
+ fine0_0_4 fine0_0_3 fine0_0_2 fine0_0_1 fine0_0_0 fine0_1_4 fine0_1_3 fine0_1_2 fine0_1_1 fine0_1_0
+ fine1_0_4 fine1_0_3 fine1_0_2 fine1_0_1 fine1_0_0 fine1_1_4 fine1_1_3 fine1_1_2 fine1_1_1 fine1_1_0
+ fine2_0_4 fine2_0_3 fine2_0_2 fine2_0_1 fine2_0_0 fine2_1_4 fine2_1_3 fine2_1_2 fine2_1_1 fine2_1_0
+ fine3_0_4 fine3_0_3 fine3_0_2 fine3_0_1 fine3_0_0 fine3_1_4 fine3_1_3 fine3_1_2 fine3_1_1 fine3_1_0
+ force1 force0 deskew5 deskew4 deskew3 deskew2 deskew1 deskew0
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ ck1g vdd vss

* termination and receive pads
rterm dq vtt {50*rscale}
cpad dq vss {150f*cscale}
rterm_p dqs_p vtt {50*rscale}
cpad_p dqs_p vss {150f*cscale}
rterm_n dqs_n vtt {50*rscale}
cpad_n dqs_n vss {150f*cscale}

* strobe path
xsrx dqs_p dqs_n en gate sclk_p sclk_n vdd vss strobe_receiver
xdsk sclk_p sclk_n deskew5 deskew4 deskew3 deskew2 deskew1 deskew0 dclk_p dclk_n vdd vss deskew_delay
xdiv dclk_p dclk_n rst ph3 ph2 ph1 ph0 phb3 phb2 phb1 phb0 ck1g vdd vss phase_divider

* divider reset while the gate is closed
nrst_n rst gate vss vss nmos_lvt l=20n nfin=2 asej={2*1.08e-15} adej={2*1.08e-15} psej={2*54e-9+80e-9} pdej={2*54e-9+80e-9}
nrst_p rst gate vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.08e-15} adej={2*1.08e-15} psej={2*54e-9+80e-9} pdej={2*54e-9+80e-9}
crst rst vss {cwire*cscale}

* slice 0: bits 4n+0, its select driven by the final bit of the previous cycle's slice 3
xth0 dq ph0 phb0 held0 vdd vss track_hold
xvtc0 held0 vref phb0 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 th0 tl0 vdd vss vtc
xdfe0_0 th0 tl0 vss vdd dfe0_2 dfe0_1 dfe0_0 fine0_0_4 fine0_0_3 fine0_0_2 fine0_0_1 fine0_0_0 dh0_0 dl0_0 vdd vss dfe_delay
xdfe0_1 th0 tl0 vdd vss dfe1_2 dfe1_1 dfe1_0 fine0_1_4 fine0_1_3 fine0_1_2 fine0_1_1 fine0_1_0 dh0_1 dl0_1 vdd vss dfe_delay
xpd0 dh0_0 dl0_0 dh0_1 dl0_1 q3 force1 force0 ph0 q0 qb0 vdd vss phase_detector
xdes0 q0 phb0 ck1g data12 data8 data4 data0 vdd vss deserializer

* slice 1: bits 4n+1, its select driven by the final bit of slice 0
xth1 dq ph1 phb1 held1 vdd vss track_hold
xvtc1 held1 vref phb1 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 th1 tl1 vdd vss vtc
xdfe1_0 th1 tl1 vss vdd dfe0_2 dfe0_1 dfe0_0 fine1_0_4 fine1_0_3 fine1_0_2 fine1_0_1 fine1_0_0 dh1_0 dl1_0 vdd vss dfe_delay
xdfe1_1 th1 tl1 vdd vss dfe1_2 dfe1_1 dfe1_0 fine1_1_4 fine1_1_3 fine1_1_2 fine1_1_1 fine1_1_0 dh1_1 dl1_1 vdd vss dfe_delay
xpd1 dh1_0 dl1_0 dh1_1 dl1_1 q0 force1 force0 ph1 q1 qb1 vdd vss phase_detector
xdes1 q1 phb1 ck1g data13 data9 data5 data1 vdd vss deserializer

* slice 2: bits 4n+2, its select driven by the final bit of slice 1
xth2 dq ph2 phb2 held2 vdd vss track_hold
xvtc2 held2 vref phb2 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 th2 tl2 vdd vss vtc
xdfe2_0 th2 tl2 vss vdd dfe0_2 dfe0_1 dfe0_0 fine2_0_4 fine2_0_3 fine2_0_2 fine2_0_1 fine2_0_0 dh2_0 dl2_0 vdd vss dfe_delay
xdfe2_1 th2 tl2 vdd vss dfe1_2 dfe1_1 dfe1_0 fine2_1_4 fine2_1_3 fine2_1_2 fine2_1_1 fine2_1_0 dh2_1 dl2_1 vdd vss dfe_delay
xpd2 dh2_0 dl2_0 dh2_1 dl2_1 q1 force1 force0 ph2 q2 qb2 vdd vss phase_detector
xdes2 q2 phb2 ck1g data14 data10 data6 data2 vdd vss deserializer

* slice 3: bits 4n+3, its select driven by the final bit of slice 2
xth3 dq ph3 phb3 held3 vdd vss track_hold
xvtc3 held3 vref phb3 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 th3 tl3 vdd vss vtc
xdfe3_0 th3 tl3 vss vdd dfe0_2 dfe0_1 dfe0_0 fine3_0_4 fine3_0_3 fine3_0_2 fine3_0_1 fine3_0_0 dh3_0 dl3_0 vdd vss dfe_delay
xdfe3_1 th3 tl3 vdd vss dfe1_2 dfe1_1 dfe1_0 fine3_1_4 fine3_1_3 fine3_1_2 fine3_1_1 fine3_1_0 dh3_1 dl3_1 vdd vss dfe_delay
xpd3 dh3_0 dl3_0 dh3_1 dl3_1 q2 force1 force0 ph3 q3 qb3 vdd vss phase_detector
xdes3 q3 phb3 ck1g data15 data11 data7 data3 vdd vss deserializer

.ends rx_lane
