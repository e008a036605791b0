v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {track while clk is high, hold for 2 UI while it is low} 0 -200 0 0 0.25 0.25 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=clk}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=clkb}
C {opin.sym} 300 -120 0 0 {name=p4 lab=out}
C {iopin.sym} 300 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} 300 -40 0 0 {name=p6 lab=vss}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 nfin=12 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {12 fins with N2: 17 GHz track bandwidth at ss into 6.6 fF} 40 -20 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 150 0 0 {name=N2 nfin=12 l=20n}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=in}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=out}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vdd}
T {12 fins, equal to N1, so that the two charge injections roughly cancel} 40 130 0 0 0.15 0.15 {}
C {capa.sym} 200 300 0 0 {name=C1 value=\{3f*cscale\} m=1}
C {lab_pin.sym} 200 270 0 0 {name=l9 lab=out}
C {lab_pin.sym} 200 330 0 0 {name=l10 lab=vss}
T {3 fF plus the vtc input gates: 1 mV kT/C noise, droop under 1 mV over the hold} 220 290 0 0 0.15 0.15 {}
