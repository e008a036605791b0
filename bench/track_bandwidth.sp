track_hold: step response in track at the low, middle and high input levels
.include header.spice
.include cells.spice
.include stimulus.spice

* supply ramped from zero, so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100p {vdd})
vref vref 0 0.35

* phase and its complement through inverter drivers, held in track
xdrv1 vdd phn vdd 0 clock_driver
xdrv2 phn clk vdd 0 clock_driver
xdrv3 0 phbn vdd 0 clock_driver
xdrv4 phbn clkb vdd 0 clock_driver

* the driver's low, middle and high levels at the far end, through the 50 ohm channel
* beside the termination, with the receive pad and a 20 mV step about each level
.param rterm={50*rscale}
.param swing={0.35*rterm/(150+rterm)}
.param rsource={50*rterm/(50+rterm)}
.param step=20m
vlow low_src 0 pwl(0 {0.35-swing-step/2} {tstep} {0.35-swing-step/2} {tstep+20p} {0.35-swing+step/2})
vmid mid_src 0 pwl(0 {0.35-step/2} {tstep} {0.35-step/2} {tstep+20p} {0.35+step/2})
vhigh high_src 0 pwl(0 {0.35+swing-step/2} {tstep} {0.35+swing-step/2} {tstep+20p} {0.35+swing+step/2})
rlow low_src in_low {rsource}
rmid mid_src in_mid {rsource}
rhigh high_src in_high {rsource}
cpad_low in_low 0 {150f*cscale}
cpad_mid in_mid 0 {150f*cscale}
cpad_high in_high 0 {150f*cscale}

* each track-and-hold loaded by its converter in reset, trim at code 16
xth_low in_low clk clkb held_low vdd 0 track_hold
xth_mid in_mid clk clkb held_mid vdd 0 track_hold
xth_high in_high clk clkb held_high vdd 0 track_hold
xvtc_low held_low vref clkb vdd 0 0 0 0 vh_low vl_low vdd 0 vtc
xvtc_mid held_mid vref clkb vdd 0 0 0 0 vh_mid vl_mid vdd 0 vtc
xvtc_high held_high vref clkb vdd 0 0 0 0 vh_high vl_high vdd 0 vtc

.subckt clock_driver a y vdd vss
n1 y a vss vss nmos_lvt l=20n nfin=8
n2 y a vdd vdd pmos_lvt l=20n nfin=8
.ends

.control
source mismatch.ngs
save v(in_low) v(held_low) v(in_mid) v(held_mid) v(in_high) v(held_high)
tran 1p $&tstop
wrdata track_step.txt v(in_low) v(held_low) v(in_mid) v(held_mid) v(in_high) v(held_high)
.endc
.end
