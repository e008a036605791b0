v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=in_h0}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=in_l0}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=in_h1}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=in_l1}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=sel}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=force1}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=force0}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=en}
C {opin.sym} -400 -480 0 0 {name=p9 lab=q}
C {opin.sym} -400 -440 0 0 {name=p10 lab=qb}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p12 lab=vss}
T {arbiter of branch 0, its bit b0 high when in_h0 leads} 60 -300 0 0 0.25 0.25 {}
T {mutual exclusion element} 60 -200 0 0 0.2 0.2 {}
T {reset, both inputs low} 60 400 0 0 0.2 0.2 {}
T {set and reset for the far output} 60 1000 0 0 0.2 0.2 {}
T {sr latch drivers} 60 1300 0 0 0.2 0.2 {}
T {keeper pull-ups, off while their output is pulled down} 60 1600 0 0 0.2 0.2 {}
T {sr latch keeper} 60 2200 0 0 0.2 0.2 {}
T {the reset pull-up of ah and al needs both inputs low. with a plain nand pair the winner's input can fall first,
which would hand the grant to the loser and flip the bit during reset.} 60 -260 0 0 0.15 0.15 {}
T {the device next to each node is gated by that node's own input, so the winner's inner node stays at vdd
through the evaluation and the reset starts from it. the inputs can fall 30 ps into the next evaluation.} 60 320 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 -100 0 0 {name=N1 l=20n nfin=8}
C {lab_pin.sym} 80 -100 0 0 {name=l1 sig_type=std_logic lab=in_h0}
C {lab_pin.sym} 120 -130 2 0 {name=l2 sig_type=std_logic lab=ah0}
C {lab_pin.sym} 120 -70 2 0 {name=l3 sig_type=std_logic lab=mh0}
C {lab_pin.sym} 120 -100 2 0 {name=l4 sig_type=std_logic lab=vss}
T {8 fins: input device next to the node, sets the fall of ah, 1.2 ps sooner than 5 fins at ss_hot} 40 -55 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 -100 0 0 {name=N2 l=20n nfin=10}
C {lab_pin.sym} 480 -100 0 0 {name=l5 sig_type=std_logic lab=al0}
C {lab_pin.sym} 520 -130 2 0 {name=l6 sig_type=std_logic lab=mh0}
C {lab_pin.sym} 520 -70 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -100 2 0 {name=l8 sig_type=std_logic lab=vss}
T {10 fins: cross-coupled, in series with the 8-fin input device, gain at the metastable level} 440 -55 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 -100 0 0 {name=N3 l=20n nfin=3}
C {lab_pin.sym} 880 -100 0 0 {name=l9 sig_type=std_logic lab=al0}
C {lab_pin.sym} 920 -130 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -70 2 0 {name=l11 sig_type=std_logic lab=ah0}
C {lab_pin.sym} 920 -100 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {3 fins: cross-coupled, holds the metastable level near 0.3 V at ss} 840 -55 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 -100 0 0 {name=N6 l=20n nfin=8}
C {lab_pin.sym} 1280 -100 0 0 {name=l13 sig_type=std_logic lab=in_l0}
C {lab_pin.sym} 1320 -130 2 0 {name=l14 sig_type=std_logic lab=al0}
C {lab_pin.sym} 1320 -70 2 0 {name=l15 sig_type=std_logic lab=ml0}
C {lab_pin.sym} 1320 -100 2 0 {name=l16 sig_type=std_logic lab=vss}
T {8 fins: input device next to the node, sets the fall of al, 1.2 ps sooner than 5 fins at ss_hot} 1240 -55 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 -100 0 0 {name=N7 l=20n nfin=10}
C {lab_pin.sym} 1680 -100 0 0 {name=l17 sig_type=std_logic lab=ah0}
C {lab_pin.sym} 1720 -130 2 0 {name=l18 sig_type=std_logic lab=ml0}
C {lab_pin.sym} 1720 -70 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -100 2 0 {name=l20 sig_type=std_logic lab=vss}
T {10 fins: cross-coupled, in series with the 8-fin input device, gain at the metastable level} 1640 -55 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 -100 0 0 {name=N8 l=20n nfin=3}
C {lab_pin.sym} 2080 -100 0 0 {name=l21 sig_type=std_logic lab=ah0}
C {lab_pin.sym} 2120 -130 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -70 2 0 {name=l23 sig_type=std_logic lab=al0}
C {lab_pin.sym} 2120 -100 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {3 fins: cross-coupled, holds the metastable level near 0.3 V at ss} 2040 -55 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 500 0 0 {name=N4 l=20n nfin=10}
C {lab_pin.sym} 80 500 0 0 {name=l25 sig_type=std_logic lab=in_l0}
C {lab_pin.sym} 120 470 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 530 2 0 {name=l27 sig_type=std_logic lab=rh0}
C {lab_pin.sym} 120 500 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {10 fins: series reset, far device, recharges the wider arbiter nodes before the next edges} 40 545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 500 0 0 {name=N5 l=20n nfin=6}
C {lab_pin.sym} 480 500 0 0 {name=l29 sig_type=std_logic lab=in_h0}
C {lab_pin.sym} 520 470 2 0 {name=l30 sig_type=std_logic lab=rh0}
C {lab_pin.sym} 520 530 2 0 {name=l31 sig_type=std_logic lab=ah0}
C {lab_pin.sym} 520 500 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {6 fins: series reset next to ah, for inputs that fall 30 ps into the next evaluation; wider adds to ah} 440 545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 500 0 0 {name=N9 l=20n nfin=10}
C {lab_pin.sym} 880 500 0 0 {name=l33 sig_type=std_logic lab=in_h0}
C {lab_pin.sym} 920 470 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 530 2 0 {name=l35 sig_type=std_logic lab=rl0}
C {lab_pin.sym} 920 500 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {10 fins: series reset, far device, recharges the wider arbiter nodes before the next edges} 840 545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 500 0 0 {name=N10 l=20n nfin=6}
C {lab_pin.sym} 1280 500 0 0 {name=l37 sig_type=std_logic lab=in_l0}
C {lab_pin.sym} 1320 470 2 0 {name=l38 sig_type=std_logic lab=rl0}
C {lab_pin.sym} 1320 530 2 0 {name=l39 sig_type=std_logic lab=al0}
C {lab_pin.sym} 1320 500 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {6 fins: series reset next to al, for inputs that fall 30 ps into the next evaluation; wider adds to al} 1240 545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 1100 0 0 {name=N11 l=20n nfin=6}
C {lab_pin.sym} 80 1100 0 0 {name=l41 sig_type=std_logic lab=ah0}
C {lab_pin.sym} 120 1070 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1130 2 0 {name=l43 sig_type=std_logic lab=ahb0}
C {lab_pin.sym} 120 1100 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {6 fins: switches high on the falling node, so the far pull-down starts early} 40 1145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 1100 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 480 1100 0 0 {name=l45 sig_type=std_logic lab=ah0}
C {lab_pin.sym} 520 1070 2 0 {name=l46 sig_type=std_logic lab=ahb0}
C {lab_pin.sym} 520 1130 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1100 2 0 {name=l48 sig_type=std_logic lab=vss}
T {1 fin: reset only} 440 1145 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 1100 0 0 {name=N13 l=20n nfin=6}
C {lab_pin.sym} 880 1100 0 0 {name=l49 sig_type=std_logic lab=al0}
C {lab_pin.sym} 920 1070 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1130 2 0 {name=l51 sig_type=std_logic lab=alb0}
C {lab_pin.sym} 920 1100 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {6 fins: switches high on the falling node, so the far pull-down starts early} 840 1145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 1100 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 1280 1100 0 0 {name=l53 sig_type=std_logic lab=al0}
C {lab_pin.sym} 1320 1070 2 0 {name=l54 sig_type=std_logic lab=alb0}
C {lab_pin.sym} 1320 1130 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1100 2 0 {name=l56 sig_type=std_logic lab=vss}
T {1 fin: reset only} 1240 1145 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 1400 0 0 {name=N15 l=20n nfin=8}
C {lab_pin.sym} 80 1400 0 0 {name=l57 sig_type=std_logic lab=ah0}
C {lab_pin.sym} 120 1370 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1430 2 0 {name=l59 sig_type=std_logic lab=b0}
C {lab_pin.sym} 120 1400 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {8 fins: bit rise straight from ah, 4 fins took 16 ps from ah to the output at ss_hot} 40 1445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 1400 0 0 {name=N16 l=20n nfin=10}
C {lab_pin.sym} 480 1400 0 0 {name=l61 sig_type=std_logic lab=alb0}
C {lab_pin.sym} 520 1370 2 0 {name=l62 sig_type=std_logic lab=b0}
C {lab_pin.sym} 520 1430 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1400 2 0 {name=l64 sig_type=std_logic lab=vss}
T {10 fins: bit fall, one stage later than the rise, so wider} 440 1445 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 1400 0 0 {name=N17 l=20n nfin=8}
C {lab_pin.sym} 880 1400 0 0 {name=l65 sig_type=std_logic lab=al0}
C {lab_pin.sym} 920 1370 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1430 2 0 {name=l67 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 920 1400 2 0 {name=l68 sig_type=std_logic lab=vdd}
T {8 fins: complement rise straight from al, 4 fins took 16 ps from al to the output at ss_hot} 840 1445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 1400 0 0 {name=N18 l=20n nfin=10}
C {lab_pin.sym} 1280 1400 0 0 {name=l69 sig_type=std_logic lab=ahb0}
C {lab_pin.sym} 1320 1370 2 0 {name=l70 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1320 1430 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1400 2 0 {name=l72 sig_type=std_logic lab=vss}
T {10 fins: complement fall, one stage later than the rise, so wider} 1240 1445 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 1700 0 0 {name=N23 l=20n nfin=1}
C {lab_pin.sym} 80 1700 0 0 {name=l73 sig_type=std_logic lab=alb0}
C {lab_pin.sym} 120 1670 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1730 2 0 {name=l75 sig_type=std_logic lab=kq0}
C {lab_pin.sym} 120 1700 2 0 {name=l76 sig_type=std_logic lab=vdd}
T {1 fin: alb turns off the hold of the bit while the driver pulls the bit down} 40 1745 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 1700 0 0 {name=N24 l=20n nfin=1}
C {lab_pin.sym} 480 1700 0 0 {name=l77 sig_type=std_logic lab=ahb0}
C {lab_pin.sym} 520 1670 2 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1730 2 0 {name=l79 sig_type=std_logic lab=kqb0}
C {lab_pin.sym} 520 1700 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {1 fin: ahb turns off the hold of the complement while the driver pulls the complement down} 440 1745 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 2300 0 0 {name=N19 l=20n nfin=1}
C {lab_pin.sym} 80 2300 0 0 {name=l81 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 120 2270 2 0 {name=l82 sig_type=std_logic lab=kq0}
C {lab_pin.sym} 120 2330 2 0 {name=l83 sig_type=std_logic lab=b0}
C {lab_pin.sym} 120 2300 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {1 fin: weak hold, in series with N23} 40 2345 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 2300 0 0 {name=N20 l=20n nfin=1}
C {lab_pin.sym} 480 2300 0 0 {name=l85 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 520 2270 2 0 {name=l86 sig_type=std_logic lab=b0}
C {lab_pin.sym} 520 2330 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2300 2 0 {name=l88 sig_type=std_logic lab=vss}
T {1 fin: weak hold, drivers overpower it} 440 2345 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 2300 0 0 {name=N21 l=20n nfin=1}
C {lab_pin.sym} 880 2300 0 0 {name=l89 sig_type=std_logic lab=b0}
C {lab_pin.sym} 920 2270 2 0 {name=l90 sig_type=std_logic lab=kqb0}
C {lab_pin.sym} 920 2330 2 0 {name=l91 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 920 2300 2 0 {name=l92 sig_type=std_logic lab=vdd}
T {1 fin: weak hold, in series with N24} 840 2345 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 2300 0 0 {name=N22 l=20n nfin=1}
C {lab_pin.sym} 1280 2300 0 0 {name=l93 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1320 2270 2 0 {name=l94 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1320 2330 2 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2300 2 0 {name=l96 sig_type=std_logic lab=vss}
T {1 fin: weak hold, drivers overpower it} 1240 2345 0 0 0.15 0.15 {}
T {arbiter of branch 1, its bit b1 high when in_h1 leads} 2660 -300 0 0 0.25 0.25 {}
T {mutual exclusion element} 2660 -200 0 0 0.2 0.2 {}
T {reset, both inputs low} 2660 400 0 0 0.2 0.2 {}
T {set and reset for the far output} 2660 1000 0 0 0.2 0.2 {}
T {sr latch drivers} 2660 1300 0 0 0.2 0.2 {}
T {keeper pull-ups, off while their output is pulled down} 2660 1600 0 0 0.2 0.2 {}
T {sr latch keeper} 2660 2200 0 0 0.2 0.2 {}
T {the reset pull-up of ah and al needs both inputs low. with a plain nand pair the winner's input can fall first,
which would hand the grant to the loser and flip the bit during reset.} 2660 -260 0 0 0.15 0.15 {}
T {the device next to each node is gated by that node's own input, so the winner's inner node stays at vdd
through the evaluation and the reset starts from it. the inputs can fall 30 ps into the next evaluation.} 2660 320 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2700 -100 0 0 {name=N101 l=20n nfin=8}
C {lab_pin.sym} 2680 -100 0 0 {name=l97 sig_type=std_logic lab=in_h1}
C {lab_pin.sym} 2720 -130 2 0 {name=l98 sig_type=std_logic lab=ah1}
C {lab_pin.sym} 2720 -70 2 0 {name=l99 sig_type=std_logic lab=mh1}
C {lab_pin.sym} 2720 -100 2 0 {name=l100 sig_type=std_logic lab=vss}
T {8 fins: input device next to the node, sets the fall of ah, 1.2 ps sooner than 5 fins at ss_hot} 2640 -55 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 3100 -100 0 0 {name=N102 l=20n nfin=10}
C {lab_pin.sym} 3080 -100 0 0 {name=l101 sig_type=std_logic lab=al1}
C {lab_pin.sym} 3120 -130 2 0 {name=l102 sig_type=std_logic lab=mh1}
C {lab_pin.sym} 3120 -70 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 -100 2 0 {name=l104 sig_type=std_logic lab=vss}
T {10 fins: cross-coupled, in series with the 8-fin input device, gain at the metastable level} 3040 -55 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3500 -100 0 0 {name=N103 l=20n nfin=3}
C {lab_pin.sym} 3480 -100 0 0 {name=l105 sig_type=std_logic lab=al1}
C {lab_pin.sym} 3520 -130 2 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 -70 2 0 {name=l107 sig_type=std_logic lab=ah1}
C {lab_pin.sym} 3520 -100 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {3 fins: cross-coupled, holds the metastable level near 0.3 V at ss} 3440 -55 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 3900 -100 0 0 {name=N106 l=20n nfin=8}
C {lab_pin.sym} 3880 -100 0 0 {name=l109 sig_type=std_logic lab=in_l1}
C {lab_pin.sym} 3920 -130 2 0 {name=l110 sig_type=std_logic lab=al1}
C {lab_pin.sym} 3920 -70 2 0 {name=l111 sig_type=std_logic lab=ml1}
C {lab_pin.sym} 3920 -100 2 0 {name=l112 sig_type=std_logic lab=vss}
T {8 fins: input device next to the node, sets the fall of al, 1.2 ps sooner than 5 fins at ss_hot} 3840 -55 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 4300 -100 0 0 {name=N107 l=20n nfin=10}
C {lab_pin.sym} 4280 -100 0 0 {name=l113 sig_type=std_logic lab=ah1}
C {lab_pin.sym} 4320 -130 2 0 {name=l114 sig_type=std_logic lab=ml1}
C {lab_pin.sym} 4320 -70 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 -100 2 0 {name=l116 sig_type=std_logic lab=vss}
T {10 fins: cross-coupled, in series with the 8-fin input device, gain at the metastable level} 4240 -55 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 4700 -100 0 0 {name=N108 l=20n nfin=3}
C {lab_pin.sym} 4680 -100 0 0 {name=l117 sig_type=std_logic lab=ah1}
C {lab_pin.sym} 4720 -130 2 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4720 -70 2 0 {name=l119 sig_type=std_logic lab=al1}
C {lab_pin.sym} 4720 -100 2 0 {name=l120 sig_type=std_logic lab=vdd}
T {3 fins: cross-coupled, holds the metastable level near 0.3 V at ss} 4640 -55 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2700 500 0 0 {name=N104 l=20n nfin=10}
C {lab_pin.sym} 2680 500 0 0 {name=l121 sig_type=std_logic lab=in_l1}
C {lab_pin.sym} 2720 470 2 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 530 2 0 {name=l123 sig_type=std_logic lab=rh1}
C {lab_pin.sym} 2720 500 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {10 fins: series reset, far device, recharges the wider arbiter nodes before the next edges} 2640 545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3100 500 0 0 {name=N105 l=20n nfin=6}
C {lab_pin.sym} 3080 500 0 0 {name=l125 sig_type=std_logic lab=in_h1}
C {lab_pin.sym} 3120 470 2 0 {name=l126 sig_type=std_logic lab=rh1}
C {lab_pin.sym} 3120 530 2 0 {name=l127 sig_type=std_logic lab=ah1}
C {lab_pin.sym} 3120 500 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {6 fins: series reset next to ah, for inputs that fall 30 ps into the next evaluation; wider adds to ah} 3040 545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3500 500 0 0 {name=N109 l=20n nfin=10}
C {lab_pin.sym} 3480 500 0 0 {name=l129 sig_type=std_logic lab=in_h1}
C {lab_pin.sym} 3520 470 2 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 530 2 0 {name=l131 sig_type=std_logic lab=rl1}
C {lab_pin.sym} 3520 500 2 0 {name=l132 sig_type=std_logic lab=vdd}
T {10 fins: series reset, far device, recharges the wider arbiter nodes before the next edges} 3440 545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3900 500 0 0 {name=N110 l=20n nfin=6}
C {lab_pin.sym} 3880 500 0 0 {name=l133 sig_type=std_logic lab=in_l1}
C {lab_pin.sym} 3920 470 2 0 {name=l134 sig_type=std_logic lab=rl1}
C {lab_pin.sym} 3920 530 2 0 {name=l135 sig_type=std_logic lab=al1}
C {lab_pin.sym} 3920 500 2 0 {name=l136 sig_type=std_logic lab=vdd}
T {6 fins: series reset next to al, for inputs that fall 30 ps into the next evaluation; wider adds to al} 3840 545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2700 1100 0 0 {name=N111 l=20n nfin=6}
C {lab_pin.sym} 2680 1100 0 0 {name=l137 sig_type=std_logic lab=ah1}
C {lab_pin.sym} 2720 1070 2 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 1130 2 0 {name=l139 sig_type=std_logic lab=ahb1}
C {lab_pin.sym} 2720 1100 2 0 {name=l140 sig_type=std_logic lab=vdd}
T {6 fins: switches high on the falling node, so the far pull-down starts early} 2640 1145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 3100 1100 0 0 {name=N112 l=20n nfin=1}
C {lab_pin.sym} 3080 1100 0 0 {name=l141 sig_type=std_logic lab=ah1}
C {lab_pin.sym} 3120 1070 2 0 {name=l142 sig_type=std_logic lab=ahb1}
C {lab_pin.sym} 3120 1130 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 1100 2 0 {name=l144 sig_type=std_logic lab=vss}
T {1 fin: reset only} 3040 1145 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3500 1100 0 0 {name=N113 l=20n nfin=6}
C {lab_pin.sym} 3480 1100 0 0 {name=l145 sig_type=std_logic lab=al1}
C {lab_pin.sym} 3520 1070 2 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 1130 2 0 {name=l147 sig_type=std_logic lab=alb1}
C {lab_pin.sym} 3520 1100 2 0 {name=l148 sig_type=std_logic lab=vdd}
T {6 fins: switches high on the falling node, so the far pull-down starts early} 3440 1145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 3900 1100 0 0 {name=N114 l=20n nfin=1}
C {lab_pin.sym} 3880 1100 0 0 {name=l149 sig_type=std_logic lab=al1}
C {lab_pin.sym} 3920 1070 2 0 {name=l150 sig_type=std_logic lab=alb1}
C {lab_pin.sym} 3920 1130 2 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 1100 2 0 {name=l152 sig_type=std_logic lab=vss}
T {1 fin: reset only} 3840 1145 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2700 1400 0 0 {name=N115 l=20n nfin=8}
C {lab_pin.sym} 2680 1400 0 0 {name=l153 sig_type=std_logic lab=ah1}
C {lab_pin.sym} 2720 1370 2 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 1430 2 0 {name=l155 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2720 1400 2 0 {name=l156 sig_type=std_logic lab=vdd}
T {8 fins: bit rise straight from ah, 4 fins took 16 ps from ah to the output at ss_hot} 2640 1445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 3100 1400 0 0 {name=N116 l=20n nfin=10}
C {lab_pin.sym} 3080 1400 0 0 {name=l157 sig_type=std_logic lab=alb1}
C {lab_pin.sym} 3120 1370 2 0 {name=l158 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3120 1430 2 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 1400 2 0 {name=l160 sig_type=std_logic lab=vss}
T {10 fins: bit fall, one stage later than the rise, so wider} 3040 1445 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3500 1400 0 0 {name=N117 l=20n nfin=8}
C {lab_pin.sym} 3480 1400 0 0 {name=l161 sig_type=std_logic lab=al1}
C {lab_pin.sym} 3520 1370 2 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 1430 2 0 {name=l163 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 3520 1400 2 0 {name=l164 sig_type=std_logic lab=vdd}
T {8 fins: complement rise straight from al, 4 fins took 16 ps from al to the output at ss_hot} 3440 1445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 3900 1400 0 0 {name=N118 l=20n nfin=10}
C {lab_pin.sym} 3880 1400 0 0 {name=l165 sig_type=std_logic lab=ahb1}
C {lab_pin.sym} 3920 1370 2 0 {name=l166 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 3920 1430 2 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 1400 2 0 {name=l168 sig_type=std_logic lab=vss}
T {10 fins: complement fall, one stage later than the rise, so wider} 3840 1445 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2700 1700 0 0 {name=N123 l=20n nfin=1}
C {lab_pin.sym} 2680 1700 0 0 {name=l169 sig_type=std_logic lab=alb1}
C {lab_pin.sym} 2720 1670 2 0 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 1730 2 0 {name=l171 sig_type=std_logic lab=kq1}
C {lab_pin.sym} 2720 1700 2 0 {name=l172 sig_type=std_logic lab=vdd}
T {1 fin: alb turns off the hold of the bit while the driver pulls the bit down} 2640 1745 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3100 1700 0 0 {name=N124 l=20n nfin=1}
C {lab_pin.sym} 3080 1700 0 0 {name=l173 sig_type=std_logic lab=ahb1}
C {lab_pin.sym} 3120 1670 2 0 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 1730 2 0 {name=l175 sig_type=std_logic lab=kqb1}
C {lab_pin.sym} 3120 1700 2 0 {name=l176 sig_type=std_logic lab=vdd}
T {1 fin: ahb turns off the hold of the complement while the driver pulls the complement down} 3040 1745 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2700 2300 0 0 {name=N119 l=20n nfin=1}
C {lab_pin.sym} 2680 2300 0 0 {name=l177 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 2720 2270 2 0 {name=l178 sig_type=std_logic lab=kq1}
C {lab_pin.sym} 2720 2330 2 0 {name=l179 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2720 2300 2 0 {name=l180 sig_type=std_logic lab=vdd}
T {1 fin: weak hold, in series with N23} 2640 2345 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 3100 2300 0 0 {name=N120 l=20n nfin=1}
C {lab_pin.sym} 3080 2300 0 0 {name=l181 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 3120 2270 2 0 {name=l182 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3120 2330 2 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 2300 2 0 {name=l184 sig_type=std_logic lab=vss}
T {1 fin: weak hold, drivers overpower it} 3040 2345 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3500 2300 0 0 {name=N121 l=20n nfin=1}
C {lab_pin.sym} 3480 2300 0 0 {name=l185 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3520 2270 2 0 {name=l186 sig_type=std_logic lab=kqb1}
C {lab_pin.sym} 3520 2330 2 0 {name=l187 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 3520 2300 2 0 {name=l188 sig_type=std_logic lab=vdd}
T {1 fin: weak hold, in series with N24} 3440 2345 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 3900 2300 0 0 {name=N122 l=20n nfin=1}
C {lab_pin.sym} 3880 2300 0 0 {name=l189 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3920 2270 2 0 {name=l190 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 3920 2330 2 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 2300 2 0 {name=l192 sig_type=std_logic lab=vss}
T {1 fin: weak hold, drivers overpower it} 3840 2345 0 0 0.15 0.15 {}
T {select: branch1 high passes b1, low passes b0} 60 2600 0 0 0.2 0.2 {}
T {branch1 = force1 or (sel and not force0). sel is the previous slice's q, settled about one ui before en rises.} 60 2640 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 2700 0 0 {name=N201 l=20n nfin=1}
C {lab_pin.sym} 80 2700 0 0 {name=l193 sig_type=std_logic lab=force0}
C {lab_pin.sym} 120 2670 2 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 2730 2 0 {name=l195 sig_type=std_logic lab=force0b}
C {lab_pin.sym} 120 2700 2 0 {name=l196 sig_type=std_logic lab=vdd}
T {1 fin: static force level, speed does not matter} 40 2745 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 2700 0 0 {name=N202 l=20n nfin=1}
C {lab_pin.sym} 480 2700 0 0 {name=l197 sig_type=std_logic lab=force0}
C {lab_pin.sym} 520 2670 2 0 {name=l198 sig_type=std_logic lab=force0b}
C {lab_pin.sym} 520 2730 2 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2700 2 0 {name=l200 sig_type=std_logic lab=vss}
T {1 fin: static force level, speed does not matter} 440 2745 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 2700 0 0 {name=N203 l=20n nfin=2}
C {lab_pin.sym} 880 2700 0 0 {name=l201 sig_type=std_logic lab=force1}
C {lab_pin.sym} 920 2670 2 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2730 2 0 {name=l203 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 920 2700 2 0 {name=l204 sig_type=std_logic lab=vdd}
T {2 fins: series with the sel pull-ups, so the rise of branch1b is not slower than its fall} 840 2745 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 2700 0 0 {name=N204 l=20n nfin=2}
C {lab_pin.sym} 1280 2700 0 0 {name=l205 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1320 2670 2 0 {name=l206 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 1320 2730 2 0 {name=l207 sig_type=std_logic lab=branch1b}
C {lab_pin.sym} 1320 2700 2 0 {name=l208 sig_type=std_logic lab=vdd}
T {2 fins: sel raises branch1b, the gate that sel loads in the previous slice} 1240 2745 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1700 2700 0 0 {name=N205 l=20n nfin=2}
C {lab_pin.sym} 1680 2700 0 0 {name=l209 sig_type=std_logic lab=force0b}
C {lab_pin.sym} 1720 2670 2 0 {name=l210 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 1720 2730 2 0 {name=l211 sig_type=std_logic lab=branch1b}
C {lab_pin.sym} 1720 2700 2 0 {name=l212 sig_type=std_logic lab=vdd}
T {2 fins: parallel with the sel pull-up, matched to it} 1640 2745 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 2700 0 0 {name=N206 l=20n nfin=2}
C {lab_pin.sym} 2080 2700 0 0 {name=l213 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2120 2670 2 0 {name=l214 sig_type=std_logic lab=branch1b}
C {lab_pin.sym} 2120 2730 2 0 {name=l215 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 2120 2700 2 0 {name=l216 sig_type=std_logic lab=vss}
T {2 fins: sel lowers branch1b, next to the output} 2040 2745 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 2700 0 0 {name=N207 l=20n nfin=2}
C {lab_pin.sym} 2480 2700 0 0 {name=l217 sig_type=std_logic lab=force0b}
C {lab_pin.sym} 2520 2670 2 0 {name=l218 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 2520 2730 2 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 2700 2 0 {name=l220 sig_type=std_logic lab=vss}
T {2 fins: series with the sel pull-down, matched to it} 2440 2745 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 100 2900 0 0 {name=N208 l=20n nfin=1}
C {lab_pin.sym} 80 2900 0 0 {name=l221 sig_type=std_logic lab=force1}
C {lab_pin.sym} 120 2870 2 0 {name=l222 sig_type=std_logic lab=branch1b}
C {lab_pin.sym} 120 2930 2 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2900 2 0 {name=l224 sig_type=std_logic lab=vss}
T {1 fin: force only, static} 40 2945 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 2900 0 0 {name=N209 l=20n nfin=2}
C {lab_pin.sym} 480 2900 0 0 {name=l225 sig_type=std_logic lab=branch1b}
C {lab_pin.sym} 520 2870 2 0 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2930 2 0 {name=l227 sig_type=std_logic lab=branch1}
C {lab_pin.sym} 520 2900 2 0 {name=l228 sig_type=std_logic lab=vdd}
T {2 fins: drives two transmission-gate gates} 440 2945 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 2900 0 0 {name=N210 l=20n nfin=2}
C {lab_pin.sym} 880 2900 0 0 {name=l229 sig_type=std_logic lab=branch1b}
C {lab_pin.sym} 920 2870 2 0 {name=l230 sig_type=std_logic lab=branch1}
C {lab_pin.sym} 920 2930 2 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2900 2 0 {name=l232 sig_type=std_logic lab=vss}
T {2 fins: drives two transmission-gate gates} 840 2945 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 2900 0 0 {name=N211 l=20n nfin=2}
C {lab_pin.sym} 1280 2900 0 0 {name=l233 sig_type=std_logic lab=branch1b}
C {lab_pin.sym} 1320 2870 2 0 {name=l234 sig_type=std_logic lab=d}
C {lab_pin.sym} 1320 2930 2 0 {name=l235 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1320 2900 2 0 {name=l236 sig_type=std_logic lab=vss}
T {2 fins: passes b0 into the latch's 2-fin gate within a few ps} 1240 2945 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1700 2900 0 0 {name=N212 l=20n nfin=2}
C {lab_pin.sym} 1680 2900 0 0 {name=l237 sig_type=std_logic lab=branch1}
C {lab_pin.sym} 1720 2870 2 0 {name=l238 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1720 2930 2 0 {name=l239 sig_type=std_logic lab=d}
C {lab_pin.sym} 1720 2900 2 0 {name=l240 sig_type=std_logic lab=vdd}
T {2 fins: the pmos half, so d reaches both rails} 1640 2945 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 2900 0 0 {name=N213 l=20n nfin=2}
C {lab_pin.sym} 2080 2900 0 0 {name=l241 sig_type=std_logic lab=branch1}
C {lab_pin.sym} 2120 2870 2 0 {name=l242 sig_type=std_logic lab=d}
C {lab_pin.sym} 2120 2930 2 0 {name=l243 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2120 2900 2 0 {name=l244 sig_type=std_logic lab=vss}
T {2 fins: passes b1 into the latch's 2-fin gate within a few ps} 2040 2945 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2500 2900 0 0 {name=N214 l=20n nfin=2}
C {lab_pin.sym} 2480 2900 0 0 {name=l245 sig_type=std_logic lab=branch1b}
C {lab_pin.sym} 2520 2870 2 0 {name=l246 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2520 2930 2 0 {name=l247 sig_type=std_logic lab=d}
C {lab_pin.sym} 2520 2900 2 0 {name=l248 sig_type=std_logic lab=vdd}
T {2 fins: the pmos half, so d reaches both rails} 2440 2945 0 0 0.15 0.15 {}
T {latch: transparent while en is high, holding while en is low} 60 3200 0 0 0.2 0.2 {}
T {the feedback is a clocked inverter that is off while the gate is open, so d never fights it.
q changes only after en rises. the branch bits change only in the next evaluation, after en has fallen.} 60 3240 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 3300 0 0 {name=N301 l=20n nfin=2}
C {lab_pin.sym} 80 3300 0 0 {name=l249 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 3270 2 0 {name=l250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 3330 2 0 {name=l251 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 3300 2 0 {name=l252 sig_type=std_logic lab=vdd}
T {2 fins: enb for the input gate and the feedback, a few ps behind en} 40 3345 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 3300 0 0 {name=N302 l=20n nfin=2}
C {lab_pin.sym} 480 3300 0 0 {name=l253 sig_type=std_logic lab=en}
C {lab_pin.sym} 520 3270 2 0 {name=l254 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 3330 2 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 3300 2 0 {name=l256 sig_type=std_logic lab=vss}
T {2 fins: enb for the input gate and the feedback, a few ps behind en} 440 3345 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 3300 0 0 {name=N303 l=20n nfin=2}
C {lab_pin.sym} 880 3300 0 0 {name=l257 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 3270 2 0 {name=l258 sig_type=std_logic lab=store}
C {lab_pin.sym} 920 3330 2 0 {name=l259 sig_type=std_logic lab=d}
C {lab_pin.sym} 920 3300 2 0 {name=l260 sig_type=std_logic lab=vss}
T {2 fins: input gate, charges the storage node within a few ps} 840 3345 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 3300 0 0 {name=N304 l=20n nfin=2}
C {lab_pin.sym} 1280 3300 0 0 {name=l261 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 3270 2 0 {name=l262 sig_type=std_logic lab=d}
C {lab_pin.sym} 1320 3330 2 0 {name=l263 sig_type=std_logic lab=store}
C {lab_pin.sym} 1320 3300 2 0 {name=l264 sig_type=std_logic lab=vdd}
T {2 fins: the pmos half, so the storage node reaches both rails} 1240 3345 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1700 3300 0 0 {name=N305 l=20n nfin=2}
C {lab_pin.sym} 1680 3300 0 0 {name=l265 sig_type=std_logic lab=store}
C {lab_pin.sym} 1720 3270 2 0 {name=l266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 3330 2 0 {name=l267 sig_type=std_logic lab=storeb}
C {lab_pin.sym} 1720 3300 2 0 {name=l268 sig_type=std_logic lab=vdd}
T {2 fins: drives the feedback and the output stage} 1640 3345 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 3300 0 0 {name=N306 l=20n nfin=2}
C {lab_pin.sym} 2080 3300 0 0 {name=l269 sig_type=std_logic lab=store}
C {lab_pin.sym} 2120 3270 2 0 {name=l270 sig_type=std_logic lab=storeb}
C {lab_pin.sym} 2120 3330 2 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 3300 2 0 {name=l272 sig_type=std_logic lab=vss}
T {2 fins: drives the feedback and the output stage} 2040 3345 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2500 3300 0 0 {name=N307 l=20n nfin=1}
C {lab_pin.sym} 2480 3300 0 0 {name=l273 sig_type=std_logic lab=storeb}
C {lab_pin.sym} 2520 3270 2 0 {name=l274 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 3330 2 0 {name=l275 sig_type=std_logic lab=keep_p}
C {lab_pin.sym} 2520 3300 2 0 {name=l276 sig_type=std_logic lab=vdd}
T {1 fin: feedback, only holds the node} 2440 3345 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 100 3500 0 0 {name=N308 l=20n nfin=1}
C {lab_pin.sym} 80 3500 0 0 {name=l277 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 3470 2 0 {name=l278 sig_type=std_logic lab=keep_p}
C {lab_pin.sym} 120 3530 2 0 {name=l279 sig_type=std_logic lab=store}
C {lab_pin.sym} 120 3500 2 0 {name=l280 sig_type=std_logic lab=vdd}
T {1 fin: feedback off while en is high, next to the node} 40 3545 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 3500 0 0 {name=N309 l=20n nfin=1}
C {lab_pin.sym} 480 3500 0 0 {name=l281 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 3470 2 0 {name=l282 sig_type=std_logic lab=store}
C {lab_pin.sym} 520 3530 2 0 {name=l283 sig_type=std_logic lab=keep_n}
C {lab_pin.sym} 520 3500 2 0 {name=l284 sig_type=std_logic lab=vss}
T {1 fin: feedback off while en is high, next to the node} 440 3545 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 3500 0 0 {name=N310 l=20n nfin=1}
C {lab_pin.sym} 880 3500 0 0 {name=l285 sig_type=std_logic lab=storeb}
C {lab_pin.sym} 920 3470 2 0 {name=l286 sig_type=std_logic lab=keep_n}
C {lab_pin.sym} 920 3530 2 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 3500 2 0 {name=l288 sig_type=std_logic lab=vss}
T {1 fin: feedback, only holds the node} 840 3545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 3500 0 0 {name=N311 l=20n nfin=4}
C {lab_pin.sym} 1280 3500 0 0 {name=l289 sig_type=std_logic lab=storeb}
C {lab_pin.sym} 1320 3470 2 0 {name=l290 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 3530 2 0 {name=l291 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 3500 2 0 {name=l292 sig_type=std_logic lab=vdd}
T {4 fins: q into the deserializer's 4 fins and the next slice's select} 1240 3545 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 3500 0 0 {name=N312 l=20n nfin=4}
C {lab_pin.sym} 1680 3500 0 0 {name=l293 sig_type=std_logic lab=storeb}
C {lab_pin.sym} 1720 3470 2 0 {name=l294 sig_type=std_logic lab=q}
C {lab_pin.sym} 1720 3530 2 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 3500 2 0 {name=l296 sig_type=std_logic lab=vss}
T {4 fins: q into the deserializer's 4 fins and the next slice's select} 1640 3545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 3500 0 0 {name=N313 l=20n nfin=1}
C {lab_pin.sym} 2080 3500 0 0 {name=l297 sig_type=std_logic lab=store}
C {lab_pin.sym} 2120 3470 2 0 {name=l298 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3530 2 0 {name=l299 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 3500 2 0 {name=l300 sig_type=std_logic lab=vdd}
T {1 fin: qb has no load in the lane} 2040 3545 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2500 3500 0 0 {name=N314 l=20n nfin=1}
C {lab_pin.sym} 2480 3500 0 0 {name=l301 sig_type=std_logic lab=store}
C {lab_pin.sym} 2520 3470 2 0 {name=l302 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2520 3530 2 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 3500 2 0 {name=l304 sig_type=std_logic lab=vss}
T {1 fin: qb has no load in the lane} 2440 3545 0 0 0.15 0.15 {}
