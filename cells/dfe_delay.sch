v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in_h}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=in_l}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=prev}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=prevb}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=code2}
C {ipin.sym} -400 0 0 0 {name=p6 lab=code1}
C {ipin.sym} -400 40 0 0 {name=p7 lab=code0}
C {opin.sym} -200 -200 0 0 {name=p8 lab=out_h}
C {opin.sym} -200 -160 0 0 {name=p9 lab=out_l}
C {iopin.sym} -200 -120 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p11 lab=vss}
T {code inverses} -400 120 0 0 0.2 0.2 {}
C {nmos_lvt.sym} -400 200 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} -380 170 0 0 {name=l12 lab=codeb2}
C {lab_pin.sym} -380 230 0 0 {name=l13 lab=vss}
C {lab_pin.sym} -420 200 0 0 {name=l14 lab=code2}
C {lab_pin.sym} -380 200 0 0 {name=l15 lab=vss}
T {1 fin: static code, speed does not matter} -360 180 0 0 0.15 0.15 {}
C {pmos_lvt.sym} -400 300 0 0 {name=N2 nfin=1 l=20n}
C {lab_pin.sym} -380 270 0 0 {name=l16 lab=codeb2}
C {lab_pin.sym} -380 330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -420 300 0 0 {name=l18 lab=code2}
C {lab_pin.sym} -380 300 0 0 {name=l19 lab=vdd}
T {1 fin: static code, speed does not matter} -360 280 0 0 0.15 0.15 {}
C {nmos_lvt.sym} -400 400 0 0 {name=N3 nfin=1 l=20n}
C {lab_pin.sym} -380 370 0 0 {name=l20 lab=codeb1}
C {lab_pin.sym} -380 430 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -420 400 0 0 {name=l22 lab=code1}
C {lab_pin.sym} -380 400 0 0 {name=l23 lab=vss}
T {1 fin: static code, speed does not matter} -360 380 0 0 0.15 0.15 {}
C {pmos_lvt.sym} -400 500 0 0 {name=N4 nfin=1 l=20n}
C {lab_pin.sym} -380 470 0 0 {name=l24 lab=codeb1}
C {lab_pin.sym} -380 530 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -420 500 0 0 {name=l26 lab=code1}
C {lab_pin.sym} -380 500 0 0 {name=l27 lab=vdd}
T {1 fin: static code, speed does not matter} -360 480 0 0 0.15 0.15 {}
C {nmos_lvt.sym} -400 600 0 0 {name=N5 nfin=1 l=20n}
C {lab_pin.sym} -380 570 0 0 {name=l28 lab=codeb0}
C {lab_pin.sym} -380 630 0 0 {name=l29 lab=vss}
C {lab_pin.sym} -420 600 0 0 {name=l30 lab=code0}
C {lab_pin.sym} -380 600 0 0 {name=l31 lab=vss}
T {1 fin: static code, speed does not matter} -360 580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} -400 700 0 0 {name=N6 nfin=1 l=20n}
C {lab_pin.sym} -380 670 0 0 {name=l32 lab=codeb0}
C {lab_pin.sym} -380 730 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -420 700 0 0 {name=l34 lab=code0}
C {lab_pin.sym} -380 700 0 0 {name=l35 lab=vdd}
T {1 fin: static code, speed does not matter} -360 680 0 0 0.15 0.15 {}
T {H path, loaded while prev is high} 200 120 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 200 200 0 0 {name=N7 nfin=2 l=20n}
C {lab_pin.sym} 220 170 0 0 {name=l36 lab=first_h}
C {lab_pin.sym} 220 230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=in_h}
C {lab_pin.sym} 220 200 0 0 {name=l39 lab=vss}
T {2 fins: weak pull-down, so the switched loads give about 11 ps at code 7 at tt} 240 180 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 300 0 0 {name=N8 nfin=3 l=20n}
C {lab_pin.sym} 220 270 0 0 {name=l40 lab=first_h}
C {lab_pin.sym} 220 330 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l42 lab=in_h}
C {lab_pin.sym} 220 300 0 0 {name=l43 lab=vdd}
T {3 fins: resets the first node and every connected load within the reset half} 240 280 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 450 0 0 {name=N9 nfin=2 l=20n}
C {lab_pin.sym} 220 420 0 0 {name=l44 lab=out_h}
C {lab_pin.sym} 220 480 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 180 450 0 0 {name=l46 lab=first_h}
C {lab_pin.sym} 220 450 0 0 {name=l47 lab=vss}
T {2 fins: reset of the output only, its edge is not timed} 240 430 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 550 0 0 {name=N10 nfin=4 l=20n}
C {lab_pin.sym} 220 520 0 0 {name=l48 lab=out_h}
C {lab_pin.sym} 220 580 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 180 550 0 0 {name=l50 lab=first_h}
C {lab_pin.sym} 220 550 0 0 {name=l51 lab=vdd}
T {4 fins: rising edge into the arbiter nand (6 fins) plus 0.5 fF, keeps the base delay near 15 ps at tt} 240 530 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 200 0 0 {name=N11 nfin=1 l=20n}
C {lab_pin.sym} 920 170 0 0 {name=l52 lab=first_h}
C {lab_pin.sym} 920 230 0 0 {name=l53 lab=mid_h0}
C {lab_pin.sym} 880 200 0 0 {name=l54 lab=code0}
C {lab_pin.sym} 920 200 0 0 {name=l55 lab=vss}
T {1 fin: scaled with the weight, code switch next to the node so code 0 adds nothing} 940 180 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 300 0 0 {name=N12 nfin=1 l=20n}
C {lab_pin.sym} 920 270 0 0 {name=l56 lab=mid_h0}
C {lab_pin.sym} 920 330 0 0 {name=l57 lab=first_h}
C {lab_pin.sym} 880 300 0 0 {name=l58 lab=codeb0}
C {lab_pin.sym} 920 300 0 0 {name=l59 lab=vdd}
T {same as the nmos: passes the top of the swing, an nmos alone leaves the load at vdd minus vth} 940 280 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 400 0 0 {name=N13 nfin=1 l=20n}
C {lab_pin.sym} 920 370 0 0 {name=l60 lab=mid_h0}
C {lab_pin.sym} 920 430 0 0 {name=l61 lab=cap_h0}
C {lab_pin.sym} 880 400 0 0 {name=l62 lab=prev}
C {lab_pin.sym} 920 400 0 0 {name=l63 lab=vss}
T {1 fin: gate driven straight from the latch, no logic in the loop} 940 380 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 500 0 0 {name=N14 nfin=1 l=20n}
C {lab_pin.sym} 920 470 0 0 {name=l64 lab=cap_h0}
C {lab_pin.sym} 920 530 0 0 {name=l65 lab=mid_h0}
C {lab_pin.sym} 880 500 0 0 {name=l66 lab=prevb}
C {lab_pin.sym} 920 500 0 0 {name=l67 lab=vdd}
T {same as the nmos, full-swing load node} 940 480 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 600 0 0 {name=N15 nfin=3 l=20n}
C {lab_pin.sym} 920 570 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 920 630 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l70 lab=cap_h0}
C {lab_pin.sym} 920 600 0 0 {name=l71 lab=vss}
T {3 fins of gate: weight 1 load, tracks the drive of the first inverter} 940 580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1250 300 0 0 {name=N16 nfin=1 l=20n}
C {lab_pin.sym} 1270 270 0 0 {name=l72 lab=mid_h0}
C {lab_pin.sym} 1270 330 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1230 300 0 0 {name=l74 lab=code0}
C {lab_pin.sym} 1270 300 0 0 {name=l75 lab=vdd}
T {1 fin: holds the idle load at its reset level, so that no node floats at the operating point} 1290 280 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1250 500 0 0 {name=N17 nfin=1 l=20n}
C {lab_pin.sym} 1270 470 0 0 {name=l76 lab=cap_h0}
C {lab_pin.sym} 1270 530 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1230 500 0 0 {name=l78 lab=prev}
C {lab_pin.sym} 1270 500 0 0 {name=l79 lab=vdd}
T {1 fin: same while the load is off, and the load is already charged when it is switched in} 1290 480 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 200 0 0 {name=N18 nfin=2 l=20n}
C {lab_pin.sym} 1620 170 0 0 {name=l80 lab=first_h}
C {lab_pin.sym} 1620 230 0 0 {name=l81 lab=mid_h1}
C {lab_pin.sym} 1580 200 0 0 {name=l82 lab=code1}
C {lab_pin.sym} 1620 200 0 0 {name=l83 lab=vss}
T {2 fins: scaled with the weight, code switch next to the node so code 0 adds nothing} 1640 180 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1600 300 0 0 {name=N19 nfin=2 l=20n}
C {lab_pin.sym} 1620 270 0 0 {name=l84 lab=mid_h1}
C {lab_pin.sym} 1620 330 0 0 {name=l85 lab=first_h}
C {lab_pin.sym} 1580 300 0 0 {name=l86 lab=codeb1}
C {lab_pin.sym} 1620 300 0 0 {name=l87 lab=vdd}
T {same as the nmos: passes the top of the swing, an nmos alone leaves the load at vdd minus vth} 1640 280 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 400 0 0 {name=N20 nfin=2 l=20n}
C {lab_pin.sym} 1620 370 0 0 {name=l88 lab=mid_h1}
C {lab_pin.sym} 1620 430 0 0 {name=l89 lab=cap_h1}
C {lab_pin.sym} 1580 400 0 0 {name=l90 lab=prev}
C {lab_pin.sym} 1620 400 0 0 {name=l91 lab=vss}
T {2 fins: gate driven straight from the latch, no logic in the loop} 1640 380 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1600 500 0 0 {name=N21 nfin=2 l=20n}
C {lab_pin.sym} 1620 470 0 0 {name=l92 lab=cap_h1}
C {lab_pin.sym} 1620 530 0 0 {name=l93 lab=mid_h1}
C {lab_pin.sym} 1580 500 0 0 {name=l94 lab=prevb}
C {lab_pin.sym} 1620 500 0 0 {name=l95 lab=vdd}
T {same as the nmos, full-swing load node} 1640 480 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 600 0 0 {name=N22 nfin=6 l=20n}
C {lab_pin.sym} 1620 570 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1620 630 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l98 lab=cap_h1}
C {lab_pin.sym} 1620 600 0 0 {name=l99 lab=vss}
T {6 fins of gate: weight 2 load, tracks the drive of the first inverter} 1640 580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1950 300 0 0 {name=N23 nfin=1 l=20n}
C {lab_pin.sym} 1970 270 0 0 {name=l100 lab=mid_h1}
C {lab_pin.sym} 1970 330 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1930 300 0 0 {name=l102 lab=code1}
C {lab_pin.sym} 1970 300 0 0 {name=l103 lab=vdd}
T {1 fin: holds the idle load at its reset level, so that no node floats at the operating point} 1990 280 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1950 500 0 0 {name=N24 nfin=1 l=20n}
C {lab_pin.sym} 1970 470 0 0 {name=l104 lab=cap_h1}
C {lab_pin.sym} 1970 530 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1930 500 0 0 {name=l106 lab=prev}
C {lab_pin.sym} 1970 500 0 0 {name=l107 lab=vdd}
T {1 fin: same while the load is off, and the load is already charged when it is switched in} 1990 480 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2300 200 0 0 {name=N25 nfin=4 l=20n}
C {lab_pin.sym} 2320 170 0 0 {name=l108 lab=first_h}
C {lab_pin.sym} 2320 230 0 0 {name=l109 lab=mid_h2}
C {lab_pin.sym} 2280 200 0 0 {name=l110 lab=code2}
C {lab_pin.sym} 2320 200 0 0 {name=l111 lab=vss}
T {4 fins: scaled with the weight, code switch next to the node so code 0 adds nothing} 2340 180 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2300 300 0 0 {name=N26 nfin=4 l=20n}
C {lab_pin.sym} 2320 270 0 0 {name=l112 lab=mid_h2}
C {lab_pin.sym} 2320 330 0 0 {name=l113 lab=first_h}
C {lab_pin.sym} 2280 300 0 0 {name=l114 lab=codeb2}
C {lab_pin.sym} 2320 300 0 0 {name=l115 lab=vdd}
T {same as the nmos: passes the top of the swing, an nmos alone leaves the load at vdd minus vth} 2340 280 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2300 400 0 0 {name=N27 nfin=4 l=20n}
C {lab_pin.sym} 2320 370 0 0 {name=l116 lab=mid_h2}
C {lab_pin.sym} 2320 430 0 0 {name=l117 lab=cap_h2}
C {lab_pin.sym} 2280 400 0 0 {name=l118 lab=prev}
C {lab_pin.sym} 2320 400 0 0 {name=l119 lab=vss}
T {4 fins: gate driven straight from the latch, no logic in the loop} 2340 380 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2300 500 0 0 {name=N28 nfin=4 l=20n}
C {lab_pin.sym} 2320 470 0 0 {name=l120 lab=cap_h2}
C {lab_pin.sym} 2320 530 0 0 {name=l121 lab=mid_h2}
C {lab_pin.sym} 2280 500 0 0 {name=l122 lab=prevb}
C {lab_pin.sym} 2320 500 0 0 {name=l123 lab=vdd}
T {same as the nmos, full-swing load node} 2340 480 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2300 600 0 0 {name=N29 nfin=12 l=20n}
C {lab_pin.sym} 2320 570 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 2320 630 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2280 600 0 0 {name=l126 lab=cap_h2}
C {lab_pin.sym} 2320 600 0 0 {name=l127 lab=vss}
T {12 fins of gate: weight 4 load, tracks the drive of the first inverter} 2340 580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2650 300 0 0 {name=N30 nfin=1 l=20n}
C {lab_pin.sym} 2670 270 0 0 {name=l128 lab=mid_h2}
C {lab_pin.sym} 2670 330 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2630 300 0 0 {name=l130 lab=code2}
C {lab_pin.sym} 2670 300 0 0 {name=l131 lab=vdd}
T {1 fin: holds the idle load at its reset level, so that no node floats at the operating point} 2690 280 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2650 500 0 0 {name=N31 nfin=1 l=20n}
C {lab_pin.sym} 2670 470 0 0 {name=l132 lab=cap_h2}
C {lab_pin.sym} 2670 530 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2630 500 0 0 {name=l134 lab=prev}
C {lab_pin.sym} 2670 500 0 0 {name=l135 lab=vdd}
T {1 fin: same while the load is off, and the load is already charged when it is switched in} 2690 480 0 0 0.15 0.15 {}
T {L path, loaded while prevb is high} 200 820 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 200 900 0 0 {name=N32 nfin=2 l=20n}
C {lab_pin.sym} 220 870 0 0 {name=l136 lab=first_l}
C {lab_pin.sym} 220 930 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 180 900 0 0 {name=l138 lab=in_l}
C {lab_pin.sym} 220 900 0 0 {name=l139 lab=vss}
T {2 fins: weak pull-down, so the switched loads give about 11 ps at code 7 at tt} 240 880 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 1000 0 0 {name=N33 nfin=3 l=20n}
C {lab_pin.sym} 220 970 0 0 {name=l140 lab=first_l}
C {lab_pin.sym} 220 1030 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=l142 lab=in_l}
C {lab_pin.sym} 220 1000 0 0 {name=l143 lab=vdd}
T {3 fins: resets the first node and every connected load within the reset half} 240 980 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 1150 0 0 {name=N34 nfin=2 l=20n}
C {lab_pin.sym} 220 1120 0 0 {name=l144 lab=out_l}
C {lab_pin.sym} 220 1180 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 180 1150 0 0 {name=l146 lab=first_l}
C {lab_pin.sym} 220 1150 0 0 {name=l147 lab=vss}
T {2 fins: reset of the output only, its edge is not timed} 240 1130 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 1250 0 0 {name=N35 nfin=4 l=20n}
C {lab_pin.sym} 220 1220 0 0 {name=l148 lab=out_l}
C {lab_pin.sym} 220 1280 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 180 1250 0 0 {name=l150 lab=first_l}
C {lab_pin.sym} 220 1250 0 0 {name=l151 lab=vdd}
T {4 fins: rising edge into the arbiter nand (6 fins) plus 0.5 fF, keeps the base delay near 15 ps at tt} 240 1230 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 900 0 0 {name=N36 nfin=1 l=20n}
C {lab_pin.sym} 920 870 0 0 {name=l152 lab=first_l}
C {lab_pin.sym} 920 930 0 0 {name=l153 lab=mid_l0}
C {lab_pin.sym} 880 900 0 0 {name=l154 lab=code0}
C {lab_pin.sym} 920 900 0 0 {name=l155 lab=vss}
T {1 fin: scaled with the weight, code switch next to the node so code 0 adds nothing} 940 880 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 1000 0 0 {name=N37 nfin=1 l=20n}
C {lab_pin.sym} 920 970 0 0 {name=l156 lab=mid_l0}
C {lab_pin.sym} 920 1030 0 0 {name=l157 lab=first_l}
C {lab_pin.sym} 880 1000 0 0 {name=l158 lab=codeb0}
C {lab_pin.sym} 920 1000 0 0 {name=l159 lab=vdd}
T {same as the nmos: passes the top of the swing, an nmos alone leaves the load at vdd minus vth} 940 980 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 1100 0 0 {name=N38 nfin=1 l=20n}
C {lab_pin.sym} 920 1070 0 0 {name=l160 lab=mid_l0}
C {lab_pin.sym} 920 1130 0 0 {name=l161 lab=cap_l0}
C {lab_pin.sym} 880 1100 0 0 {name=l162 lab=prevb}
C {lab_pin.sym} 920 1100 0 0 {name=l163 lab=vss}
T {1 fin: gate driven straight from the latch, no logic in the loop} 940 1080 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 1200 0 0 {name=N39 nfin=1 l=20n}
C {lab_pin.sym} 920 1170 0 0 {name=l164 lab=cap_l0}
C {lab_pin.sym} 920 1230 0 0 {name=l165 lab=mid_l0}
C {lab_pin.sym} 880 1200 0 0 {name=l166 lab=prev}
C {lab_pin.sym} 920 1200 0 0 {name=l167 lab=vdd}
T {same as the nmos, full-swing load node} 940 1180 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 1300 0 0 {name=N40 nfin=3 l=20n}
C {lab_pin.sym} 920 1270 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 920 1330 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 880 1300 0 0 {name=l170 lab=cap_l0}
C {lab_pin.sym} 920 1300 0 0 {name=l171 lab=vss}
T {3 fins of gate: weight 1 load, tracks the drive of the first inverter} 940 1280 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1250 1000 0 0 {name=N41 nfin=1 l=20n}
C {lab_pin.sym} 1270 970 0 0 {name=l172 lab=mid_l0}
C {lab_pin.sym} 1270 1030 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1230 1000 0 0 {name=l174 lab=code0}
C {lab_pin.sym} 1270 1000 0 0 {name=l175 lab=vdd}
T {1 fin: holds the idle load at its reset level, so that no node floats at the operating point} 1290 980 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1250 1200 0 0 {name=N42 nfin=1 l=20n}
C {lab_pin.sym} 1270 1170 0 0 {name=l176 lab=cap_l0}
C {lab_pin.sym} 1270 1230 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1230 1200 0 0 {name=l178 lab=prevb}
C {lab_pin.sym} 1270 1200 0 0 {name=l179 lab=vdd}
T {1 fin: same while the load is off, and the load is already charged when it is switched in} 1290 1180 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 900 0 0 {name=N43 nfin=2 l=20n}
C {lab_pin.sym} 1620 870 0 0 {name=l180 lab=first_l}
C {lab_pin.sym} 1620 930 0 0 {name=l181 lab=mid_l1}
C {lab_pin.sym} 1580 900 0 0 {name=l182 lab=code1}
C {lab_pin.sym} 1620 900 0 0 {name=l183 lab=vss}
T {2 fins: scaled with the weight, code switch next to the node so code 0 adds nothing} 1640 880 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1600 1000 0 0 {name=N44 nfin=2 l=20n}
C {lab_pin.sym} 1620 970 0 0 {name=l184 lab=mid_l1}
C {lab_pin.sym} 1620 1030 0 0 {name=l185 lab=first_l}
C {lab_pin.sym} 1580 1000 0 0 {name=l186 lab=codeb1}
C {lab_pin.sym} 1620 1000 0 0 {name=l187 lab=vdd}
T {same as the nmos: passes the top of the swing, an nmos alone leaves the load at vdd minus vth} 1640 980 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 1100 0 0 {name=N45 nfin=2 l=20n}
C {lab_pin.sym} 1620 1070 0 0 {name=l188 lab=mid_l1}
C {lab_pin.sym} 1620 1130 0 0 {name=l189 lab=cap_l1}
C {lab_pin.sym} 1580 1100 0 0 {name=l190 lab=prevb}
C {lab_pin.sym} 1620 1100 0 0 {name=l191 lab=vss}
T {2 fins: gate driven straight from the latch, no logic in the loop} 1640 1080 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1600 1200 0 0 {name=N46 nfin=2 l=20n}
C {lab_pin.sym} 1620 1170 0 0 {name=l192 lab=cap_l1}
C {lab_pin.sym} 1620 1230 0 0 {name=l193 lab=mid_l1}
C {lab_pin.sym} 1580 1200 0 0 {name=l194 lab=prev}
C {lab_pin.sym} 1620 1200 0 0 {name=l195 lab=vdd}
T {same as the nmos, full-swing load node} 1640 1180 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 1300 0 0 {name=N47 nfin=6 l=20n}
C {lab_pin.sym} 1620 1270 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 1620 1330 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1580 1300 0 0 {name=l198 lab=cap_l1}
C {lab_pin.sym} 1620 1300 0 0 {name=l199 lab=vss}
T {6 fins of gate: weight 2 load, tracks the drive of the first inverter} 1640 1280 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1950 1000 0 0 {name=N48 nfin=1 l=20n}
C {lab_pin.sym} 1970 970 0 0 {name=l200 lab=mid_l1}
C {lab_pin.sym} 1970 1030 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1930 1000 0 0 {name=l202 lab=code1}
C {lab_pin.sym} 1970 1000 0 0 {name=l203 lab=vdd}
T {1 fin: holds the idle load at its reset level, so that no node floats at the operating point} 1990 980 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1950 1200 0 0 {name=N49 nfin=1 l=20n}
C {lab_pin.sym} 1970 1170 0 0 {name=l204 lab=cap_l1}
C {lab_pin.sym} 1970 1230 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1930 1200 0 0 {name=l206 lab=prevb}
C {lab_pin.sym} 1970 1200 0 0 {name=l207 lab=vdd}
T {1 fin: same while the load is off, and the load is already charged when it is switched in} 1990 1180 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2300 900 0 0 {name=N50 nfin=4 l=20n}
C {lab_pin.sym} 2320 870 0 0 {name=l208 lab=first_l}
C {lab_pin.sym} 2320 930 0 0 {name=l209 lab=mid_l2}
C {lab_pin.sym} 2280 900 0 0 {name=l210 lab=code2}
C {lab_pin.sym} 2320 900 0 0 {name=l211 lab=vss}
T {4 fins: scaled with the weight, code switch next to the node so code 0 adds nothing} 2340 880 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2300 1000 0 0 {name=N51 nfin=4 l=20n}
C {lab_pin.sym} 2320 970 0 0 {name=l212 lab=mid_l2}
C {lab_pin.sym} 2320 1030 0 0 {name=l213 lab=first_l}
C {lab_pin.sym} 2280 1000 0 0 {name=l214 lab=codeb2}
C {lab_pin.sym} 2320 1000 0 0 {name=l215 lab=vdd}
T {same as the nmos: passes the top of the swing, an nmos alone leaves the load at vdd minus vth} 2340 980 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2300 1100 0 0 {name=N52 nfin=4 l=20n}
C {lab_pin.sym} 2320 1070 0 0 {name=l216 lab=mid_l2}
C {lab_pin.sym} 2320 1130 0 0 {name=l217 lab=cap_l2}
C {lab_pin.sym} 2280 1100 0 0 {name=l218 lab=prevb}
C {lab_pin.sym} 2320 1100 0 0 {name=l219 lab=vss}
T {4 fins: gate driven straight from the latch, no logic in the loop} 2340 1080 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2300 1200 0 0 {name=N53 nfin=4 l=20n}
C {lab_pin.sym} 2320 1170 0 0 {name=l220 lab=cap_l2}
C {lab_pin.sym} 2320 1230 0 0 {name=l221 lab=mid_l2}
C {lab_pin.sym} 2280 1200 0 0 {name=l222 lab=prev}
C {lab_pin.sym} 2320 1200 0 0 {name=l223 lab=vdd}
T {same as the nmos, full-swing load node} 2340 1180 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2300 1300 0 0 {name=N54 nfin=12 l=20n}
C {lab_pin.sym} 2320 1270 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 2320 1330 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 2280 1300 0 0 {name=l226 lab=cap_l2}
C {lab_pin.sym} 2320 1300 0 0 {name=l227 lab=vss}
T {12 fins of gate: weight 4 load, tracks the drive of the first inverter} 2340 1280 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2650 1000 0 0 {name=N55 nfin=1 l=20n}
C {lab_pin.sym} 2670 970 0 0 {name=l228 lab=mid_l2}
C {lab_pin.sym} 2670 1030 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 2630 1000 0 0 {name=l230 lab=code2}
C {lab_pin.sym} 2670 1000 0 0 {name=l231 lab=vdd}
T {1 fin: holds the idle load at its reset level, so that no node floats at the operating point} 2690 980 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2650 1200 0 0 {name=N56 nfin=1 l=20n}
C {lab_pin.sym} 2670 1170 0 0 {name=l232 lab=cap_l2}
C {lab_pin.sym} 2670 1230 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 2630 1200 0 0 {name=l234 lab=prevb}
C {lab_pin.sym} 2670 1200 0 0 {name=l235 lab=vdd}
T {1 fin: same while the load is off, and the load is already charged when it is switched in} 2690 1180 0 0 0.15 0.15 {}
