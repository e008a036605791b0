dfe loop: the final bit of one slice through the selects of the next two into their latches, at the shortest phase spacing
.include header.spice
.include cells.spice
.include stimulus.spice

* supply ramped from zero, so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100p {vdd})
vref vref 0 0.35

* phases and their complements, one spacing apart, through equal inverter drivers
xd1 pha_src pha_n vdd 0 driver
xd2 pha_n pha vdd 0 driver
xd3 phba_src phba_n vdd 0 driver
xd4 phba_n phba vdd 0 driver
xd5 phb_src phb_n vdd 0 driver
xd6 phb_n phb vdd 0 driver
xd7 phbb_src phbb_n vdd 0 driver
xd8 phbb_n phbb vdd 0 driver
xd9 phc_src phc_n vdd 0 driver
xd10 phc_n phc vdd 0 driver
xd11 phbc_src phbc_n vdd 0 driver
xd12 phbc_n phbc vdd 0 driver
xd13 ck1gsrc ck1gn vdd 0 driver
xd14 ck1gn ck1g vdd 0 driver

* each slice's own level at the pad, 25 ohm Thevenin of termination and channel
rdqa dqa_src dqa {25*rscale}
rdqb dqb_src dqb {25*rscale}
rdqc dqc_src dqc {25*rscale}

* the final bit of the slice before the first, through a latch's drive
xs1 sela_src sela_n vdd 0 driver
xs2 sela_n sela vdd 0 driver

* slice a, its select from the source above
xtha dqa pha phba helda vdd 0 track_hold
xvtca helda vref phba trima4 trima3 trima2 trima1 trima0 tha tla vdd 0 vtc
xdfea_0 tha tla 0 vdd dfe0_2 dfe0_1 dfe0_0 finea_0_4 finea_0_3 finea_0_2 finea_0_1 finea_0_0 dha_0 dla_0 vdd 0 dfe_delay
xdfea_1 tha tla vdd 0 dfe1_2 dfe1_1 dfe1_0 finea_1_4 finea_1_3 finea_1_2 finea_1_1 finea_1_0 dha_1 dla_1 vdd 0 dfe_delay
xpda dha_0 dla_0 dha_1 dla_1 sela 0 0 pha qa qba vdd 0 phase_detector
xdesa qa phba ck1g wa3 wa2 wa1 wa0 vdd 0 deserializer

* slice b, its select from slice a
xthb dqb phb phbb heldb vdd 0 track_hold
xvtcb heldb vref phbb trimb4 trimb3 trimb2 trimb1 trimb0 thb tlb vdd 0 vtc
xdfeb_0 thb tlb 0 vdd dfe0_2 dfe0_1 dfe0_0 fineb_0_4 fineb_0_3 fineb_0_2 fineb_0_1 fineb_0_0 dhb_0 dlb_0 vdd 0 dfe_delay
xdfeb_1 thb tlb vdd 0 dfe1_2 dfe1_1 dfe1_0 fineb_1_4 fineb_1_3 fineb_1_2 fineb_1_1 fineb_1_0 dhb_1 dlb_1 vdd 0 dfe_delay
xpdb dhb_0 dlb_0 dhb_1 dlb_1 qa 0 0 phb qb qbb vdd 0 phase_detector
xdesb qb phbb ck1g wb3 wb2 wb1 wb0 vdd 0 deserializer

* slice c, its select from slice b
xthc dqc phc phbc heldc vdd 0 track_hold
xvtcc heldc vref phbc trimc4 trimc3 trimc2 trimc1 trimc0 thc tlc vdd 0 vtc
xdfec_0 thc tlc 0 vdd dfe0_2 dfe0_1 dfe0_0 finec_0_4 finec_0_3 finec_0_2 finec_0_1 finec_0_0 dhc_0 dlc_0 vdd 0 dfe_delay
xdfec_1 thc tlc vdd 0 dfe1_2 dfe1_1 dfe1_0 finec_1_4 finec_1_3 finec_1_2 finec_1_1 finec_1_0 dhc_1 dlc_1 vdd 0 dfe_delay
xpdc dhc_0 dlc_0 dhc_1 dlc_1 qb 0 0 phc qc qbc vdd 0 phase_detector
xdesc qc phbc ck1g wc3 wc2 wc1 wc0 vdd 0 deserializer

* the next slice's select input on slice c's q, as in the lane
nqload_n qload qc 0 0 nmos_lvt l=20n nfin=2 asej={2*1.08e-15} adej={2*1.08e-15} psej={2*54e-9+80e-9} pdej={2*54e-9+80e-9}
nqload_p qload qc vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.08e-15} adej={2*1.08e-15} psej={2*54e-9+80e-9} pdej={2*54e-9+80e-9}

.subckt driver a y vdd vss
n1 y a vss vss nmos_lvt l=20n nfin=6
n2 y a vdd vdd pmos_lvt l=20n nfin=6
.ends

.control
source mismatch.ngs
save v(sela) v(pha) v(phba) v(qa) v(xpda.d) v(xpda.b0) v(xpda.b1) v(dha_0) v(dla_0) v(dha_1) v(dla_1)
+ v(phb) v(phbb) v(qb) v(xpdb.d) v(xpdb.b0) v(xpdb.b1) v(dhb_0) v(dlb_0) v(dhb_1) v(dlb_1)
+ v(phc) v(phbc) v(qc) v(xpdc.d) v(xpdc.b0) v(xpdc.b1) v(dhc_0) v(dlc_0) v(dhc_1) v(dlc_1)
tran 1p $&tstop 0 $&tmax
wrdata loop.txt v(sela) v(pha) v(phba) v(qa) v(xpda.d) v(xpda.b0) v(xpda.b1) v(dha_0) v(dla_0) v(dha_1) v(dla_1)
+ v(phb) v(phbb) v(qb) v(xpdb.d) v(xpdb.b0) v(xpdb.b1) v(dhb_0) v(dlb_0) v(dhb_1) v(dlb_1)
+ v(phc) v(phbc) v(qc) v(xpdc.d) v(xpdc.b0) v(xpdc.b1) v(dhc_0) v(dlc_0) v(dhc_1) v(dlc_1)
.endc
.end
