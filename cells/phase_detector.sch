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
C {nmos_lvt.sym} 100 -100 0 0 {name=N1 l=20n nfin=5}
C {lab_pin.sym} 80 -100 0 0 {name=l1 sig_type=std_logic lab=in_h}
C {lab_pin.sym} 120 -130 2 0 {name=l2 sig_type=std_logic lab=ah}
C {lab_pin.sym} 120 -70 2 0 {name=l3 sig_type=std_logic lab=mh}
C {lab_pin.sym} 120 -100 2 0 {name=l4 sig_type=std_logic lab=vss}
T {5 fins: input device next to the node, sets the fall of ah} 40 -55 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 -100 0 0 {name=N2 l=20n nfin=6}
C {lab_pin.sym} 480 -100 0 0 {name=l5 sig_type=std_logic lab=al}
C {lab_pin.sym} 520 -130 2 0 {name=l6 sig_type=std_logic lab=mh}
C {lab_pin.sym} 520 -70 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -100 2 0 {name=l8 sig_type=std_logic lab=vss}
T {6 fins: cross-coupled, gain at the metastable level} 440 -55 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 -100 0 0 {name=N3 l=20n nfin=3}
C {lab_pin.sym} 880 -100 0 0 {name=l9 sig_type=std_logic lab=al}
C {lab_pin.sym} 920 -130 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -70 2 0 {name=l11 sig_type=std_logic lab=ah}
C {lab_pin.sym} 920 -100 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {3 fins: cross-coupled, holds the metastable level near 0.3 V at ss} 840 -55 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 -100 0 0 {name=N6 l=20n nfin=5}
C {lab_pin.sym} 1280 -100 0 0 {name=l13 sig_type=std_logic lab=in_l}
C {lab_pin.sym} 1320 -130 2 0 {name=l14 sig_type=std_logic lab=al}
C {lab_pin.sym} 1320 -70 2 0 {name=l15 sig_type=std_logic lab=ml}
C {lab_pin.sym} 1320 -100 2 0 {name=l16 sig_type=std_logic lab=vss}
T {5 fins: input device next to the node, sets the fall of al} 1240 -55 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1700 -100 0 0 {name=N7 l=20n nfin=6}
C {lab_pin.sym} 1680 -100 0 0 {name=l17 sig_type=std_logic lab=ah}
C {lab_pin.sym} 1720 -130 2 0 {name=l18 sig_type=std_logic lab=ml}
C {lab_pin.sym} 1720 -70 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -100 2 0 {name=l20 sig_type=std_logic lab=vss}
T {6 fins: cross-coupled, gain at the metastable level} 1640 -55 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 -100 0 0 {name=N8 l=20n nfin=3}
C {lab_pin.sym} 2080 -100 0 0 {name=l21 sig_type=std_logic lab=ah}
C {lab_pin.sym} 2120 -130 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -70 2 0 {name=l23 sig_type=std_logic lab=al}
C {lab_pin.sym} 2120 -100 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {3 fins: cross-coupled, holds the metastable level near 0.3 V at ss} 2040 -55 0 0 0.15 0.15 {}
T {reset, both inputs low} 60 400 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 100 500 0 0 {name=N4 l=20n nfin=4}
C {lab_pin.sym} 80 500 0 0 {name=l25 sig_type=std_logic lab=in_l}
C {lab_pin.sym} 120 470 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 530 2 0 {name=l27 sig_type=std_logic lab=rh}
C {lab_pin.sym} 120 500 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {4 fins: series reset, far device} 40 545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 500 0 0 {name=N5 l=20n nfin=4}
C {lab_pin.sym} 480 500 0 0 {name=l29 sig_type=std_logic lab=in_h}
C {lab_pin.sym} 520 470 2 0 {name=l30 sig_type=std_logic lab=rh}
C {lab_pin.sym} 520 530 2 0 {name=l31 sig_type=std_logic lab=ah}
C {lab_pin.sym} 520 500 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {4 fins: series reset next to ah, for inputs that fall 30 ps into the next evaluation} 440 545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 500 0 0 {name=N9 l=20n nfin=4}
C {lab_pin.sym} 880 500 0 0 {name=l33 sig_type=std_logic lab=in_h}
C {lab_pin.sym} 920 470 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 530 2 0 {name=l35 sig_type=std_logic lab=rl}
C {lab_pin.sym} 920 500 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {4 fins: series reset, far device} 840 545 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1300 500 0 0 {name=N10 l=20n nfin=4}
C {lab_pin.sym} 1280 500 0 0 {name=l37 sig_type=std_logic lab=in_l}
C {lab_pin.sym} 1320 470 2 0 {name=l38 sig_type=std_logic lab=rl}
C {lab_pin.sym} 1320 530 2 0 {name=l39 sig_type=std_logic lab=al}
C {lab_pin.sym} 1320 500 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {4 fins: series reset next to al, for inputs that fall 30 ps into the next evaluation} 1240 545 0 0 0.15 0.15 {}
T {set and reset for the far output} 60 1000 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 100 1100 0 0 {name=N11 l=20n nfin=3}
C {lab_pin.sym} 80 1100 0 0 {name=l41 sig_type=std_logic lab=ah}
C {lab_pin.sym} 120 1070 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1130 2 0 {name=l43 sig_type=std_logic lab=ahb}
C {lab_pin.sym} 120 1100 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {3 fins: fast rise into the far pull-down} 40 1145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 1100 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 480 1100 0 0 {name=l45 sig_type=std_logic lab=ah}
C {lab_pin.sym} 520 1070 2 0 {name=l46 sig_type=std_logic lab=ahb}
C {lab_pin.sym} 520 1130 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1100 2 0 {name=l48 sig_type=std_logic lab=vss}
T {1 fin: reset only} 440 1145 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 1100 0 0 {name=N13 l=20n nfin=3}
C {lab_pin.sym} 880 1100 0 0 {name=l49 sig_type=std_logic lab=al}
C {lab_pin.sym} 920 1070 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1130 2 0 {name=l51 sig_type=std_logic lab=alb}
C {lab_pin.sym} 920 1100 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {3 fins: fast rise into the far pull-down} 840 1145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 1100 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 1280 1100 0 0 {name=l53 sig_type=std_logic lab=al}
C {lab_pin.sym} 1320 1070 2 0 {name=l54 sig_type=std_logic lab=alb}
C {lab_pin.sym} 1320 1130 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1100 2 0 {name=l56 sig_type=std_logic lab=vss}
T {1 fin: reset only} 1240 1145 0 0 0.15 0.15 {}
T {sr latch drivers} 60 1600 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 100 1700 0 0 {name=N15 l=20n nfin=4}
C {lab_pin.sym} 80 1700 0 0 {name=l57 sig_type=std_logic lab=ah}
C {lab_pin.sym} 120 1670 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1730 2 0 {name=l59 sig_type=std_logic lab=q}
C {lab_pin.sym} 120 1700 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {4 fins: q rise straight from ah, 5 fins slowed ah more than q} 40 1745 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 1700 0 0 {name=N16 l=20n nfin=5}
C {lab_pin.sym} 480 1700 0 0 {name=l61 sig_type=std_logic lab=alb}
C {lab_pin.sym} 520 1670 2 0 {name=l62 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 1730 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1700 2 0 {name=l64 sig_type=std_logic lab=vss}
T {5 fins: q fall, one stage later than the rise, so stronger} 440 1745 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 1700 0 0 {name=N17 l=20n nfin=4}
C {lab_pin.sym} 880 1700 0 0 {name=l65 sig_type=std_logic lab=al}
C {lab_pin.sym} 920 1670 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1730 2 0 {name=l67 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 1700 2 0 {name=l68 sig_type=std_logic lab=vdd}
T {4 fins: qb rise straight from al, 5 fins slowed al more than qb} 840 1745 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1300 1700 0 0 {name=N18 l=20n nfin=5}
C {lab_pin.sym} 1280 1700 0 0 {name=l69 sig_type=std_logic lab=ahb}
C {lab_pin.sym} 1320 1670 2 0 {name=l70 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 1730 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1700 2 0 {name=l72 sig_type=std_logic lab=vss}
T {5 fins: qb fall, one stage later than the rise, so stronger} 1240 1745 0 0 0.15 0.15 {}
T {sr latch keeper} 60 2200 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 100 2300 0 0 {name=N19 l=20n nfin=1}
C {lab_pin.sym} 80 2300 0 0 {name=l73 sig_type=std_logic lab=qb}
C {lab_pin.sym} 120 2270 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 2330 2 0 {name=l75 sig_type=std_logic lab=q}
C {lab_pin.sym} 120 2300 2 0 {name=l76 sig_type=std_logic lab=vdd}
T {1 fin: weak hold, a stacked hold slowed the second half of the swing} 40 2345 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 500 2300 0 0 {name=N20 l=20n nfin=1}
C {lab_pin.sym} 480 2300 0 0 {name=l77 sig_type=std_logic lab=qb}
C {lab_pin.sym} 520 2270 2 0 {name=l78 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 2330 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2300 2 0 {name=l80 sig_type=std_logic lab=vss}
T {1 fin: weak hold, drivers overpower it} 440 2345 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 2300 0 0 {name=N21 l=20n nfin=1}
C {lab_pin.sym} 880 2300 0 0 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 2270 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2330 2 0 {name=l83 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 2300 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {1 fin: weak hold, drivers overpower it} 840 2345 0 0 0.15 0.15 {}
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
