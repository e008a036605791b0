maywake lane: PRBS7 burst through driver, pads, coupled channel and the transistor lane
.include header.spice
.include cells.spice
.include lane/channel.spice
.include lane/rx_lane.spice
.include stimulus.spice

* supply ramped from zero: the operating point of the lane is then the unpowered one
vdd vdd 0 pwl(0 0 100p {vdd})
.csparam supply={vdd}
* abstol and vntol raised: no gap moves by 0.01 ps, and the run takes 0.9 times the CPU time
.options klu abstol=1e-10 vntol=1e-5
vtt vtt 0 0.35
vref vref 0 0.35

* dq bench drivers, 150 ohm, with near-end pads
rdrv_a1 src_a1 near_a1 150
rdrv_v src_v near_v 150
rdrv_a2 src_a2 near_a2 150
cnear_a1 near_a1 0 150f
cnear_v near_v 0 150f
cnear_a2 near_a2 0 150f
xch near_a1 near_v near_a2 far_a1 far_v far_a2 channel_dq

* aggressor receive ends, terminated like the victim
rterm_a1 far_a1 vtt {50*rscale}
rterm_a2 far_a2 vtt {50*rscale}
cpad_a1 far_a1 0 {150f*cscale}
cpad_a2 far_a2 0 {150f*cscale}

* strobe through 50 ohm and its matched channel
rdqs_p src_p near_p 50
rdqs_n src_n near_n 50
cnear_p near_p 0 150f
cnear_n near_n 0 150f
xst near_p near_n far_p far_n channel_strobe

* enable, gate and codes through 1 kohm
ren en_src en 1k
rgate gate_src gate 1k

xlane far_v far_p far_n vref vtt en gate
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ dfe0_2 dfe0_1 dfe0_0 dfe1_2 dfe1_1 dfe1_0
+ fine0_0_4 fine0_0_3 fine0_0_2 fine0_0_1 fine0_0_0 fine0_1_4 fine0_1_3 fine0_1_2 fine0_1_1 fine0_1_0
+ fine1_0_4 fine1_0_3 fine1_0_2 fine1_0_1 fine1_0_0 fine1_1_4 fine1_1_3 fine1_1_2 fine1_1_1 fine1_1_0
+ fine2_0_4 fine2_0_3 fine2_0_2 fine2_0_1 fine2_0_0 fine2_1_4 fine2_1_3 fine2_1_2 fine2_1_1 fine2_1_0
+ fine3_0_4 fine3_0_3 fine3_0_2 fine3_0_1 fine3_0_0 fine3_1_4 fine3_1_3 fine3_1_2 fine3_1_1 fine3_1_0
+ force1 force0 deskew5 deskew4 deskew3 deskew2 deskew1 deskew0
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ ck1g vdd 0 rx_lane

* logic inputs on the word outputs
.subckt logic_input a vdd
n1 y a 0 0 nmos_lvt l=20n nfin=2
n2 y a vdd vdd pmos_lvt l=20n nfin=2
c1 a 0 1f
* y carries a next gate's input. Left unloaded, the output of the load on ck1g stopped the
* 2 ps step at ff_cold on the first falling ck1g edge
c2 y 0 1f
.ends
xl0 data0 vdd logic_input
xl1 data1 vdd logic_input
xl2 data2 vdd logic_input
xl3 data3 vdd logic_input
xl4 data4 vdd logic_input
xl5 data5 vdd logic_input
xl6 data6 vdd logic_input
xl7 data7 vdd logic_input
xl8 data8 vdd logic_input
xl9 data9 vdd logic_input
xl10 data10 vdd logic_input
xl11 data11 vdd logic_input
xl12 data12 vdd logic_input
xl13 data13 vdd logic_input
xl14 data14 vdd logic_input
xl15 data15 vdd logic_input
xlck ck1g vdd logic_input

.control
source mismatch.ngs
save v(ck1g) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8)
+ v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15) v(xlane.phb0) v(xlane.phb1)
+ v(xlane.phb2) v(xlane.phb3) v(xlane.dh0_0) v(xlane.dh0_1) v(xlane.dh1_0) v(xlane.dh1_1)
+ v(xlane.dh2_0) v(xlane.dh2_1) v(xlane.dh3_0) v(xlane.dh3_1) v(xlane.dl0_0) v(xlane.dl0_1)
+ v(xlane.dl1_0) v(xlane.dl1_1) v(xlane.dl2_0) v(xlane.dl2_1) v(xlane.dl3_0) v(xlane.dl3_1)
+ v(xlane.q0) v(xlane.q1) v(xlane.q2) v(xlane.q3) vdd#branch
tran $&tstep $&tstop
source bench/energy.ngs
let burst_uw = supply_uw

* supply power of the windows before the burst
meas tran istatic_closed avg vdd#branch from=$&static_closed_from to=$&static_closed_to
let static_closed_uw = abs(istatic_closed) * $&supply * 1e6
echo "static_closed_uw = $&static_closed_uw"
meas tran istatic_open avg vdd#branch from=$&static_open_from to=$&static_open_to
let static_open_uw = abs(istatic_open) * $&supply * 1e6
echo "static_open_uw = $&static_open_uw"
meas tran itoggling avg vdd#branch from=$&toggling_from to=$&toggling_to
let toggling_uw = abs(itoggling) * $&supply * 1e6
echo "toggling_uw = $&toggling_uw"
echo "burst_uw = $&burst_uw"

wrdata lane.txt v(ck1g) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7)
+ v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15) v(xlane.phb0)
+ v(xlane.phb1) v(xlane.phb2) v(xlane.phb3) v(xlane.dh0_0) v(xlane.dh0_1) v(xlane.dh1_0)
+ v(xlane.dh1_1) v(xlane.dh2_0) v(xlane.dh2_1) v(xlane.dh3_0) v(xlane.dh3_1) v(xlane.dl0_0)
+ v(xlane.dl0_1) v(xlane.dl1_0) v(xlane.dl1_1) v(xlane.dl2_0) v(xlane.dl2_1) v(xlane.dl3_0)
+ v(xlane.dl3_1) v(xlane.q0) v(xlane.q1) v(xlane.q2) v(xlane.q3)
.endc
.end
