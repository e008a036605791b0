energy check: an inverter chain switching a 200 fF capacitor at 500 MHz, measured as the lane is
.include header.spice

vdd vdd 0 pwl(0 0 100p {vdd})
vbare vdd_bare 0 pwl(0 0 100p {vdd})
.csparam supply={vdd}
.param cload=200f frequency=500e6
.csparam cload={cload}
.csparam frequency={frequency}
.csparam bit_rate=16e9
.csparam tburst=2e-9
.csparam tstop=10e-9
.options klu

vin in 0 pulse(0 {vdd} 1n 20p 20p {0.5/frequency - 20p} {1/frequency})

* the chain that switches cload, on the measured supply
xa1 in a1 vdd inverter nfin=2
xa2 a1 a2 vdd inverter nfin=6
xa3 a2 out vdd inverter nfin=18
cload out 0 {cload}

* the same chain with no load on its own supply: what the chain itself draws
xb1 in b1 vdd_bare inverter nfin=2
xb2 b1 b2 vdd_bare inverter nfin=6
xb3 b2 bare vdd_bare inverter nfin=18

.subckt inverter a y vdd nfin=2
n1 y a 0 0 nmos_lvt l=20n nfin={nfin}
n2 y a vdd vdd pmos_lvt l=20n nfin={nfin}
.ends

.control
save v(out) v(bare) vdd#branch vbare#branch
tran 2p $&tstop
source bench/energy.ngs

meas tran ibare avg vbare#branch from=$&tburst to=$&tstop
let chain_uw = abs(ibare) * $&supply * 1e6
let expected_uw = $&cload * $&supply * $&supply * $&frequency * 1e6
echo "chain_uw = $&chain_uw"
echo "expected_uw = $&expected_uw"
meas tran out_low min v(out) from=$&tburst to=$&tstop
meas tran out_high max v(out) from=$&tburst to=$&tstop
let swing = out_high - out_low
echo "out_swing = $&swing"
.endc
.end
