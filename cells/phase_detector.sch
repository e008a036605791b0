v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=in_h}
N -200 -400 -160 -400 {lab=in_h}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=in_l}
N -200 -360 -160 -360 {lab=in_l}
C {opin.sym} -80 -320 0 0 {name=p3 lab=q}
N -80 -320 -40 -320 {lab=q}
C {opin.sym} -80 -280 0 0 {name=p4 lab=qb}
N -80 -280 -40 -280 {lab=qb}
C {iopin.sym} -80 -240 0 0 {name=p5 lab=vdd}
N -80 -240 -40 -240 {lab=vdd}
C {iopin.sym} -80 -200 0 0 {name=p6 lab=vss}
N -80 -200 -40 -200 {lab=vss}
T {mutual exclusion element} 60 -200 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 100 -100 0 0 {name=N1 l=20n nfin=8}
C {lab_pin.sym} 80 -100 0 0 {name=l1 sig_type=std_logic lab=in_h}
C {lab_pin.sym} 120 -130 2 0 {name=l2 sig_type=std_logic lab=ah}
C {lab_pin.sym} 120 -70 2 0 {name=l3 sig_type=std_logic lab=mh}
C {lab_pin.sym} 120 -100 2 0 {name=l4 sig_type=std_logic lab=vss}
T {8 fins: input device next to the node, sets the fall of ah, 1.2 ps sooner than 5 fins at ss_hot} 40 -55 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 -100 0 0 {name=N2 l=20n nfin=10}
C {lab_pin.sym} 480 -100 0 0 {name=l5 sig_type=std_logic lab=al}
C {lab_pin.sym} 520 -130 2 0 {name=l6 sig_type=std_logic lab=mh}
C {lab_pin.sym} 520 -70 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -100 2 0 {name=l8 sig_type=std_logic lab=vss}
T {10 fins: cross-coupled, in series with the 8-fin input device, gain at the metastable level} 440 -55 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 -100 0 0 {name=N3 l=20n nfin=3}
C {lab_pin.sym} 880 -100 0 0 {name=l9 sig_type=std_logic lab=al}
C {lab_pin.sym} 920 -130 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -70 2 0 {name=l11 sig_type=std_logic lab=ah}
C {lab_pin.sym} 920 -100 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {3 fins: cross-coupled, holds the metastable level near 0.3 V at ss} 840 -55 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 -100 0 0 {name=N6 l=20n nfin=8}
C {lab_pin.sym} 1280 -100 0 0 {name=l13 sig_type=std_logic lab=in_l}
C {lab_pin.sym} 1320 -130 2 0 {name=l14 sig_type=std_logic lab=al}
C {lab_pin.sym} 1320 -70 2 0 {name=l15 sig_type=std_logic lab=ml}
C {lab_pin.sym} 1320 -100 2 0 {name=l16 sig_type=std_logic lab=vss}
T {8 fins: input device next to the node, sets the fall of al, 1.2 ps sooner than 5 fins at ss_hot} 1240 -55 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 -100 0 0 {name=N7 l=20n nfin=10}
C {lab_pin.sym} 1680 -100 0 0 {name=l17 sig_type=std_logic lab=ah}
C {lab_pin.sym} 1720 -130 2 0 {name=l18 sig_type=std_logic lab=ml}
C {lab_pin.sym} 1720 -70 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -100 2 0 {name=l20 sig_type=std_logic lab=vss}
T {10 fins: cross-coupled, in series with the 8-fin input device, gain at the metastable level} 1640 -55 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 -100 0 0 {name=N8 l=20n nfin=3}
C {lab_pin.sym} 2080 -100 0 0 {name=l21 sig_type=std_logic lab=ah}
C {lab_pin.sym} 2120 -130 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -70 2 0 {name=l23 sig_type=std_logic lab=al}
C {lab_pin.sym} 2120 -100 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {3 fins: cross-coupled, holds the metastable level near 0.3 V at ss} 2040 -55 0 0 0.15 0.15 {}
T {reset, both inputs low} 60 400 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 100 500 0 0 {name=N4 l=20n nfin=10}
C {lab_pin.sym} 80 500 0 0 {name=l25 sig_type=std_logic lab=in_l}
C {lab_pin.sym} 120 470 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 530 2 0 {name=l27 sig_type=std_logic lab=rh}
C {lab_pin.sym} 120 500 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {10 fins: series reset, far device, recharges the wider arbiter nodes before the next edges} 40 545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 500 0 0 {name=N5 l=20n nfin=6}
C {lab_pin.sym} 480 500 0 0 {name=l29 sig_type=std_logic lab=in_h}
C {lab_pin.sym} 520 470 2 0 {name=l30 sig_type=std_logic lab=rh}
C {lab_pin.sym} 520 530 2 0 {name=l31 sig_type=std_logic lab=ah}
C {lab_pin.sym} 520 500 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {6 fins: series reset next to ah, for inputs that fall 30 ps into the next evaluation; wider adds to ah} 440 545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 500 0 0 {name=N9 l=20n nfin=10}
C {lab_pin.sym} 880 500 0 0 {name=l33 sig_type=std_logic lab=in_h}
C {lab_pin.sym} 920 470 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 530 2 0 {name=l35 sig_type=std_logic lab=rl}
C {lab_pin.sym} 920 500 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {10 fins: series reset, far device, recharges the wider arbiter nodes before the next edges} 840 545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 500 0 0 {name=N10 l=20n nfin=6}
C {lab_pin.sym} 1280 500 0 0 {name=l37 sig_type=std_logic lab=in_l}
C {lab_pin.sym} 1320 470 2 0 {name=l38 sig_type=std_logic lab=rl}
C {lab_pin.sym} 1320 530 2 0 {name=l39 sig_type=std_logic lab=al}
C {lab_pin.sym} 1320 500 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {6 fins: series reset next to al, for inputs that fall 30 ps into the next evaluation; wider adds to al} 1240 545 0 0 0.15 0.15 {}
T {set and reset for the far output} 60 1000 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 100 1100 0 0 {name=N11 l=20n nfin=6}
C {lab_pin.sym} 80 1100 0 0 {name=l201 sig_type=std_logic lab=ah}
C {lab_pin.sym} 120 1070 2 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1130 2 0 {name=l203 sig_type=std_logic lab=ahb}
C {lab_pin.sym} 120 1100 2 0 {name=l204 sig_type=std_logic lab=vdd}
T {6 fins: switches high on the falling node, so the far pull-down starts early} 40 1145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 1100 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 480 1100 0 0 {name=l205 sig_type=std_logic lab=ah}
C {lab_pin.sym} 520 1070 2 0 {name=l206 sig_type=std_logic lab=ahb}
C {lab_pin.sym} 520 1130 2 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1100 2 0 {name=l208 sig_type=std_logic lab=vss}
T {1 fin: reset only} 440 1145 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 1100 0 0 {name=N13 l=20n nfin=6}
C {lab_pin.sym} 880 1100 0 0 {name=l209 sig_type=std_logic lab=al}
C {lab_pin.sym} 920 1070 2 0 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1130 2 0 {name=l211 sig_type=std_logic lab=alb}
C {lab_pin.sym} 920 1100 2 0 {name=l212 sig_type=std_logic lab=vdd}
T {6 fins: switches high on the falling node, so the far pull-down starts early} 840 1145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 1100 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 1280 1100 0 0 {name=l213 sig_type=std_logic lab=al}
C {lab_pin.sym} 1320 1070 2 0 {name=l214 sig_type=std_logic lab=alb}
C {lab_pin.sym} 1320 1130 2 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1100 2 0 {name=l216 sig_type=std_logic lab=vss}
T {1 fin: reset only} 1240 1145 0 0 0.15 0.15 {}
T {sr latch drivers} 60 1300 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 100 1400 0 0 {name=N15 l=20n nfin=8}
C {lab_pin.sym} 80 1400 0 0 {name=l217 sig_type=std_logic lab=ah}
C {lab_pin.sym} 120 1370 2 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1430 2 0 {name=l219 sig_type=std_logic lab=q}
C {lab_pin.sym} 120 1400 2 0 {name=l220 sig_type=std_logic lab=vdd}
T {8 fins: q rise straight from ah, 4 fins took 16 ps from ah to q at ss_hot} 40 1445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 1400 0 0 {name=N16 l=20n nfin=10}
C {lab_pin.sym} 480 1400 0 0 {name=l221 sig_type=std_logic lab=alb}
C {lab_pin.sym} 520 1370 2 0 {name=l222 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 1430 2 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1400 2 0 {name=l224 sig_type=std_logic lab=vss}
T {10 fins: q fall, one stage later than the rise, so wider} 440 1445 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 1400 0 0 {name=N17 l=20n nfin=8}
C {lab_pin.sym} 880 1400 0 0 {name=l225 sig_type=std_logic lab=al}
C {lab_pin.sym} 920 1370 2 0 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1430 2 0 {name=l227 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 1400 2 0 {name=l228 sig_type=std_logic lab=vdd}
T {8 fins: qb rise straight from al, 4 fins took 16 ps from al to qb at ss_hot} 840 1445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 1400 0 0 {name=N18 l=20n nfin=10}
C {lab_pin.sym} 1280 1400 0 0 {name=l229 sig_type=std_logic lab=ahb}
C {lab_pin.sym} 1320 1370 2 0 {name=l230 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 1430 2 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1400 2 0 {name=l232 sig_type=std_logic lab=vss}
T {10 fins: qb fall, one stage later than the rise, so wider} 1240 1445 0 0 0.15 0.15 {}
T {keeper pull-ups, off while their output is pulled down} 60 1600 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 100 1700 0 0 {name=N23 l=20n nfin=1}
C {lab_pin.sym} 80 1700 0 0 {name=l233 sig_type=std_logic lab=alb}
C {lab_pin.sym} 120 1670 2 0 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1730 2 0 {name=l235 sig_type=std_logic lab=kq}
C {lab_pin.sym} 120 1700 2 0 {name=l236 sig_type=std_logic lab=vdd}
T {1 fin: alb turns off the hold of q while the driver pulls q down} 40 1745 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 1700 0 0 {name=N24 l=20n nfin=1}
C {lab_pin.sym} 480 1700 0 0 {name=l237 sig_type=std_logic lab=ahb}
C {lab_pin.sym} 520 1670 2 0 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1730 2 0 {name=l239 sig_type=std_logic lab=kqb}
C {lab_pin.sym} 520 1700 2 0 {name=l240 sig_type=std_logic lab=vdd}
T {1 fin: ahb turns off the hold of qb while the driver pulls qb down} 440 1745 0 0 0.15 0.15 {}
T {sr latch keeper} 60 2200 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 100 2300 0 0 {name=N19 l=20n nfin=1}
C {lab_pin.sym} 80 2300 0 0 {name=l73 sig_type=std_logic lab=qb}
C {lab_pin.sym} 120 2270 2 0 {name=l74 sig_type=std_logic lab=kq}
C {lab_pin.sym} 120 2330 2 0 {name=l75 sig_type=std_logic lab=q}
C {lab_pin.sym} 120 2300 2 0 {name=l76 sig_type=std_logic lab=vdd}
T {1 fin: weak hold, in series with N23} 40 2345 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 2300 0 0 {name=N20 l=20n nfin=1}
C {lab_pin.sym} 480 2300 0 0 {name=l77 sig_type=std_logic lab=qb}
C {lab_pin.sym} 520 2270 2 0 {name=l78 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 2330 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2300 2 0 {name=l80 sig_type=std_logic lab=vss}
T {1 fin: weak hold, drivers overpower it} 440 2345 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 2300 0 0 {name=N21 l=20n nfin=1}
C {lab_pin.sym} 880 2300 0 0 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 2270 2 0 {name=l82 sig_type=std_logic lab=kqb}
C {lab_pin.sym} 920 2330 2 0 {name=l83 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 2300 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {1 fin: weak hold, in series with N24} 840 2345 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 2300 0 0 {name=N22 l=20n nfin=1}
C {lab_pin.sym} 1280 2300 0 0 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 2270 2 0 {name=l86 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 2330 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2300 2 0 {name=l88 sig_type=std_logic lab=vss}
T {1 fin: weak hold, drivers overpower it} 1240 2345 0 0 0.15 0.15 {}
T {the reset pull-up of ah and al needs both inputs low. with a plain nand pair the winner's input can fall first,
which would hand the grant to the loser and flip q during reset.} 60 -260 0 0 0.15 0.15 {}
T {the device next to each node is gated by that node's own input, so the winner's inner node stays at vdd
through the evaluation and the reset starts from it. the inputs can fall 30 ps into the next evaluation.} 60 320 0 0 0.15 0.15 {}
