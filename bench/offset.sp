offset: trim codes and both branches' fine values of mismatched converters at V_TT
.include header.spice
.include cells.spice
.include stimulus.spice
.include converters.spice

* supply ramped from zero, so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100p {vdd})
vref vref 0 0.35
* KLU with abstol and vntol raised: on two converters at tt over twelve evaluations no gap
* moved by 0.001 ps, for 0.78 times the CPU time
.options klu abstol=1e-10 vntol=1e-5

* 4 GHz phase and its complement, buffered inside each converter
vph phsrc 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
vphb phbsrc 0 pulse({vdd} 0 0 15p 15p 110p 250p)

.subckt converter dqsrc vref phsrc phbsrc trim4 trim3 trim2 trim1 trim0
+ fa4 fa3 fa2 fa1 fa0 fb4 fb3 fb2 fb1 fb0 vdd vss
* dq level at the pad, 25 ohm Thevenin of termination and channel
rdq dqsrc dq {25*rscale}

* phase drivers
xd1 phsrc phn vdd vss driver
xd2 phn ph vdd vss driver
xd3 phbsrc phbn vdd vss driver
xd4 phbn phb vdd vss driver

* the deserializer's clock pins on phb (20 n and 12 p fins)
nclkn clkload phb vss vss nmos_lvt l=20n nfin=20 asej={20*1.08e-15} adej={20*1.08e-15} psej={20*54e-9+80e-9} pdej={20*54e-9+80e-9}
nclkp clkload phb vdd vdd pmos_lvt l=20n nfin=12 asej={12*1.08e-15} adej={12*1.08e-15} psej={12*54e-9+80e-9} pdej={12*54e-9+80e-9}

xth dq ph phb held vdd vss track_hold
xvtc held vref phb trim4 trim3 trim2 trim1 trim0 th tl vdd vss vtc

* both branches at DFE code 0 with their prev tied as in the lane, each on its own fine code
xdfe0 th tl vss vdd vss vss vss fa4 fa3 fa2 fa1 fa0 dh0 dl0 vdd vss dfe_delay
xdfe1 th tl vdd vss vss vss vss fb4 fb3 fb2 fb1 fb0 dh1 dl1 vdd vss dfe_delay

* Select forced to branch 0, as in the sequencer's offset step. The bench reads each
* branch's decision at its own dfe_delay outputs, which the select and latch after the
* arbiters do not load, so the fine searches keep this force.
xpd dh0 dl0 dh1 dl1 vss vss vdd ph q qb vdd vss phase_detector
.ends

.subckt driver a y vdd vss
n1 y a vss vss nmos_lvt l=20n nfin=6
n2 y a vdd vdd pmos_lvt l=20n nfin=6
.ends

.control
source draw.ngs
* uic: every node starts at zero with the supply, the unpowered state that the ramp begins
* from; at -40 C an operating point of a deck of unpowered converters can be singular
tran 1p $&tstop 0 $&tmax uic
source record.ngs
.endc
.end
