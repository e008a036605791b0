offset: trim codes of mismatched converters at V_TT
.include header.spice
.include cells.spice
.include stimulus.spice
.include converters.spice

* supply ramped from zero, so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100p {vdd})
vref vref 0 0.35

* 4 GHz phase and its complement, buffered inside each converter
vph phsrc 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
vphb phbsrc 0 pulse({vdd} 0 0 15p 15p 110p 250p)

.subckt converter dqsrc vref phsrc phbsrc trim4 trim3 trim2 trim1 trim0 vdd vss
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

* dfe code 0, previous decision held at 0
xdfe th tl vss vdd vss vss vss dh dl vdd vss dfe_delay
xpd dh dl q qb vdd vss phase_detector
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
