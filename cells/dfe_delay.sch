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
C {lab_pin.sym} -380 270 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} -380 330 0 0 {name=l17 lab=codeb2}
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
C {lab_pin.sym} -380 470 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -380 530 0 0 {name=l25 lab=codeb1}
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
C {lab_pin.sym} -380 670 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} -380 730 0 0 {name=l33 lab=codeb0}
C {lab_pin.sym} -420 700 0 0 {name=l34 lab=code0}
C {lab_pin.sym} -380 700 0 0 {name=l35 lab=vdd}
T {1 fin: static code, speed does not matter} -360 680 0 0 0.15 0.15 {}
T {H path, loaded while prev is high} 200 120 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 200 200 0 0 {name=N7 nfin=4 l=20n}
C {lab_pin.sym} 220 170 0 0 {name=l36 lab=first_h}
C {lab_pin.sym} 220 230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=in_h}
C {lab_pin.sym} 220 200 0 0 {name=l39 lab=vss}
T {4 fins: pull-down that the loads slow, sized with them for 8 ps of range at ff_cold} 240 180 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 300 0 0 {name=N8 nfin=4 l=20n}
C {lab_pin.sym} 220 270 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 220 330 0 0 {name=l41 lab=first_h}
C {lab_pin.sym} 180 300 0 0 {name=l42 lab=in_h}
C {lab_pin.sym} 220 300 0 0 {name=l43 lab=vdd}
T {4 fins: resets the first node and a selected load before the converter's next edge at ss_hot} 240 280 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 450 0 0 {name=N9 nfin=2 l=20n}
C {lab_pin.sym} 220 420 0 0 {name=l44 lab=out_h}
C {lab_pin.sym} 220 480 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 180 450 0 0 {name=l46 lab=first_h}
C {lab_pin.sym} 220 450 0 0 {name=l47 lab=vss}
T {2 fins: reset of the output only, its edge is not timed} 240 430 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 550 0 0 {name=N10 nfin=12 l=20n}
C {lab_pin.sym} 220 520 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 220 580 0 0 {name=l49 lab=out_h}
C {lab_pin.sym} 180 550 0 0 {name=l50 lab=first_h}
C {lab_pin.sym} 220 550 0 0 {name=l51 lab=vdd}
T {12 fins: rising edge into the phase detector's 24 fins of gate, 2.6 ps sooner than 6 fins at ss_hot} 240 530 0 0 0.15 0.15 {}
T {weight 1} 1000 120 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1000 200 0 0 {name=N11 nfin=2 l=20n}
C {lab_pin.sym} 1020 170 0 0 {name=l52 lab=first_h}
C {lab_pin.sym} 1020 230 0 0 {name=l53 lab=load_h0}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=gate_h0}
C {lab_pin.sym} 1020 200 0 0 {name=l55 lab=vdd}
T {2 fins: only this device touches the first node, so an idle load adds nothing at any code. A pmos resets the load to vdd} 1040 180 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 300 0 0 {name=N12 nfin=3 l=20n}
C {lab_pin.sym} 1020 270 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1020 330 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l58 lab=load_h0}
C {lab_pin.sym} 1020 300 0 0 {name=l59 lab=vss}
T {3 fins of gate: weight 1 with the switch and holders, a MOS gate tracks the pull-down} 1040 280 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 400 0 0 {name=N13 nfin=1 l=20n}
C {lab_pin.sym} 1020 370 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1020 430 0 0 {name=l61 lab=load_h0}
C {lab_pin.sym} 980 400 0 0 {name=l62 lab=prev}
C {lab_pin.sym} 1020 400 0 0 {name=l63 lab=vdd}
T {1 fin: holds the load at vdd while the other path is selected} 1040 380 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 500 0 0 {name=N14 nfin=1 l=20n}
C {lab_pin.sym} 1020 470 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1020 530 0 0 {name=l65 lab=load_h0}
C {lab_pin.sym} 980 500 0 0 {name=l66 lab=code0}
C {lab_pin.sym} 1020 500 0 0 {name=l67 lab=vdd}
T {1 fin: same while the code bit is off, so no node floats at the operating point} 1040 480 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 650 0 0 {name=N15 nfin=1 l=20n}
C {lab_pin.sym} 1020 620 0 0 {name=l68 lab=gate_h0}
C {lab_pin.sym} 1020 680 0 0 {name=l69 lab=prevb}
C {lab_pin.sym} 980 650 0 0 {name=l70 lab=code0}
C {lab_pin.sym} 1020 650 0 0 {name=l71 lab=vss}
T {1 fin: passes the latch output to the switch while the bit is on, no gate in the loop} 1040 630 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 750 0 0 {name=N16 nfin=1 l=20n}
C {lab_pin.sym} 1020 720 0 0 {name=l72 lab=prevb}
C {lab_pin.sym} 1020 780 0 0 {name=l73 lab=gate_h0}
C {lab_pin.sym} 980 750 0 0 {name=l74 lab=codeb0}
C {lab_pin.sym} 1020 750 0 0 {name=l75 lab=vdd}
T {same as the nmos, so the switch gate reaches both rails} 1040 730 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 850 0 0 {name=N17 nfin=1 l=20n}
C {lab_pin.sym} 1020 820 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1020 880 0 0 {name=l77 lab=gate_h0}
C {lab_pin.sym} 980 850 0 0 {name=l78 lab=code0}
C {lab_pin.sym} 1020 850 0 0 {name=l79 lab=vdd}
T {1 fin: keeps the switch off while the bit is off} 1040 830 0 0 0.15 0.15 {}
T {weight 2} 1900 120 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1900 200 0 0 {name=N18 nfin=3 l=20n}
C {lab_pin.sym} 1920 170 0 0 {name=l80 lab=first_h}
C {lab_pin.sym} 1920 230 0 0 {name=l81 lab=load_h1}
C {lab_pin.sym} 1880 200 0 0 {name=l82 lab=gate_h1}
C {lab_pin.sym} 1920 200 0 0 {name=l83 lab=vdd}
T {3 fins: with its load, about twice the weight 1 step} 1940 180 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1900 300 0 0 {name=N19 nfin=11 l=20n}
C {lab_pin.sym} 1920 270 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1920 330 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1880 300 0 0 {name=l86 lab=load_h1}
C {lab_pin.sym} 1920 300 0 0 {name=l87 lab=vss}
T {11 fins of gate: weight 2 with the switch and holders, a MOS gate tracks the pull-down} 1940 280 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1900 400 0 0 {name=N20 nfin=1 l=20n}
C {lab_pin.sym} 1920 370 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1920 430 0 0 {name=l89 lab=load_h1}
C {lab_pin.sym} 1880 400 0 0 {name=l90 lab=prev}
C {lab_pin.sym} 1920 400 0 0 {name=l91 lab=vdd}
T {1 fin: holds the load at vdd while the other path is selected} 1940 380 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1900 500 0 0 {name=N21 nfin=1 l=20n}
C {lab_pin.sym} 1920 470 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1920 530 0 0 {name=l93 lab=load_h1}
C {lab_pin.sym} 1880 500 0 0 {name=l94 lab=code1}
C {lab_pin.sym} 1920 500 0 0 {name=l95 lab=vdd}
T {1 fin: same while the code bit is off, so no node floats at the operating point} 1940 480 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1900 650 0 0 {name=N22 nfin=1 l=20n}
C {lab_pin.sym} 1920 620 0 0 {name=l96 lab=gate_h1}
C {lab_pin.sym} 1920 680 0 0 {name=l97 lab=prevb}
C {lab_pin.sym} 1880 650 0 0 {name=l98 lab=code1}
C {lab_pin.sym} 1920 650 0 0 {name=l99 lab=vss}
T {1 fin: passes the latch output to the switch while the bit is on, no gate in the loop} 1940 630 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1900 750 0 0 {name=N23 nfin=1 l=20n}
C {lab_pin.sym} 1920 720 0 0 {name=l100 lab=prevb}
C {lab_pin.sym} 1920 780 0 0 {name=l101 lab=gate_h1}
C {lab_pin.sym} 1880 750 0 0 {name=l102 lab=codeb1}
C {lab_pin.sym} 1920 750 0 0 {name=l103 lab=vdd}
T {same as the nmos, so the switch gate reaches both rails} 1940 730 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1900 850 0 0 {name=N24 nfin=1 l=20n}
C {lab_pin.sym} 1920 820 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 1920 880 0 0 {name=l105 lab=gate_h1}
C {lab_pin.sym} 1880 850 0 0 {name=l106 lab=code1}
C {lab_pin.sym} 1920 850 0 0 {name=l107 lab=vdd}
T {1 fin: keeps the switch off while the bit is off} 1940 830 0 0 0.15 0.15 {}
T {weight 4} 2800 120 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2800 200 0 0 {name=N25 nfin=6 l=20n}
C {lab_pin.sym} 2820 170 0 0 {name=l108 lab=first_h}
C {lab_pin.sym} 2820 230 0 0 {name=l109 lab=load_h2}
C {lab_pin.sym} 2780 200 0 0 {name=l110 lab=gate_h2}
C {lab_pin.sym} 2820 200 0 0 {name=l111 lab=vdd}
T {6 fins: with its load, about four times the weight 1 step} 2840 180 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 300 0 0 {name=N26 nfin=26 l=20n}
C {lab_pin.sym} 2820 270 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 2820 330 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 2780 300 0 0 {name=l114 lab=load_h2}
C {lab_pin.sym} 2820 300 0 0 {name=l115 lab=vss}
T {26 fins of gate: weight 4 with the switch and holders, a MOS gate tracks the pull-down} 2840 280 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 400 0 0 {name=N27 nfin=1 l=20n}
C {lab_pin.sym} 2820 370 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 2820 430 0 0 {name=l117 lab=load_h2}
C {lab_pin.sym} 2780 400 0 0 {name=l118 lab=prev}
C {lab_pin.sym} 2820 400 0 0 {name=l119 lab=vdd}
T {1 fin: holds the load at vdd while the other path is selected} 2840 380 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 500 0 0 {name=N28 nfin=1 l=20n}
C {lab_pin.sym} 2820 470 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 2820 530 0 0 {name=l121 lab=load_h2}
C {lab_pin.sym} 2780 500 0 0 {name=l122 lab=code2}
C {lab_pin.sym} 2820 500 0 0 {name=l123 lab=vdd}
T {1 fin: same while the code bit is off, so no node floats at the operating point} 2840 480 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 650 0 0 {name=N29 nfin=2 l=20n}
C {lab_pin.sym} 2820 620 0 0 {name=l124 lab=gate_h2}
C {lab_pin.sym} 2820 680 0 0 {name=l125 lab=prevb}
C {lab_pin.sym} 2780 650 0 0 {name=l126 lab=code2}
C {lab_pin.sym} 2820 650 0 0 {name=l127 lab=vss}
T {2 fins: passes the latch output to the switch while the bit is on, no gate in the loop} 2840 630 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 750 0 0 {name=N30 nfin=2 l=20n}
C {lab_pin.sym} 2820 720 0 0 {name=l128 lab=prevb}
C {lab_pin.sym} 2820 780 0 0 {name=l129 lab=gate_h2}
C {lab_pin.sym} 2780 750 0 0 {name=l130 lab=codeb2}
C {lab_pin.sym} 2820 750 0 0 {name=l131 lab=vdd}
T {same as the nmos, so the switch gate reaches both rails} 2840 730 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 850 0 0 {name=N31 nfin=1 l=20n}
C {lab_pin.sym} 2820 820 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 2820 880 0 0 {name=l133 lab=gate_h2}
C {lab_pin.sym} 2780 850 0 0 {name=l134 lab=code2}
C {lab_pin.sym} 2820 850 0 0 {name=l135 lab=vdd}
T {1 fin: keeps the switch off while the bit is off} 2840 830 0 0 0.15 0.15 {}
T {L path, loaded while prevb is high} 200 1520 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 200 1600 0 0 {name=N32 nfin=4 l=20n}
C {lab_pin.sym} 220 1570 0 0 {name=l136 lab=first_l}
C {lab_pin.sym} 220 1630 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 180 1600 0 0 {name=l138 lab=in_l}
C {lab_pin.sym} 220 1600 0 0 {name=l139 lab=vss}
T {4 fins: pull-down that the loads slow, sized with them for 8 ps of range at ff_cold} 240 1580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 1700 0 0 {name=N33 nfin=4 l=20n}
C {lab_pin.sym} 220 1670 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 220 1730 0 0 {name=l141 lab=first_l}
C {lab_pin.sym} 180 1700 0 0 {name=l142 lab=in_l}
C {lab_pin.sym} 220 1700 0 0 {name=l143 lab=vdd}
T {4 fins: resets the first node and a selected load before the converter's next edge at ss_hot} 240 1680 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 1850 0 0 {name=N34 nfin=2 l=20n}
C {lab_pin.sym} 220 1820 0 0 {name=l144 lab=out_l}
C {lab_pin.sym} 220 1880 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 180 1850 0 0 {name=l146 lab=first_l}
C {lab_pin.sym} 220 1850 0 0 {name=l147 lab=vss}
T {2 fins: reset of the output only, its edge is not timed} 240 1830 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 1950 0 0 {name=N35 nfin=12 l=20n}
C {lab_pin.sym} 220 1920 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 220 1980 0 0 {name=l149 lab=out_l}
C {lab_pin.sym} 180 1950 0 0 {name=l150 lab=first_l}
C {lab_pin.sym} 220 1950 0 0 {name=l151 lab=vdd}
T {12 fins: rising edge into the phase detector's 24 fins of gate, 2.6 ps sooner than 6 fins at ss_hot} 240 1930 0 0 0.15 0.15 {}
T {weight 1} 1000 1520 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1000 1600 0 0 {name=N36 nfin=2 l=20n}
C {lab_pin.sym} 1020 1570 0 0 {name=l152 lab=first_l}
C {lab_pin.sym} 1020 1630 0 0 {name=l153 lab=load_l0}
C {lab_pin.sym} 980 1600 0 0 {name=l154 lab=gate_l0}
C {lab_pin.sym} 1020 1600 0 0 {name=l155 lab=vdd}
T {2 fins: only this device touches the first node, so an idle load adds nothing at any code. A pmos resets the load to vdd} 1040 1580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 1700 0 0 {name=N37 nfin=3 l=20n}
C {lab_pin.sym} 1020 1670 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 1020 1730 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 980 1700 0 0 {name=l158 lab=load_l0}
C {lab_pin.sym} 1020 1700 0 0 {name=l159 lab=vss}
T {3 fins of gate: weight 1 with the switch and holders, a MOS gate tracks the pull-down} 1040 1680 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 1800 0 0 {name=N38 nfin=1 l=20n}
C {lab_pin.sym} 1020 1770 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1020 1830 0 0 {name=l161 lab=load_l0}
C {lab_pin.sym} 980 1800 0 0 {name=l162 lab=prevb}
C {lab_pin.sym} 1020 1800 0 0 {name=l163 lab=vdd}
T {1 fin: holds the load at vdd while the other path is selected} 1040 1780 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 1900 0 0 {name=N39 nfin=1 l=20n}
C {lab_pin.sym} 1020 1870 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 1020 1930 0 0 {name=l165 lab=load_l0}
C {lab_pin.sym} 980 1900 0 0 {name=l166 lab=code0}
C {lab_pin.sym} 1020 1900 0 0 {name=l167 lab=vdd}
T {1 fin: same while the code bit is off, so no node floats at the operating point} 1040 1880 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 2050 0 0 {name=N40 nfin=1 l=20n}
C {lab_pin.sym} 1020 2020 0 0 {name=l168 lab=gate_l0}
C {lab_pin.sym} 1020 2080 0 0 {name=l169 lab=prev}
C {lab_pin.sym} 980 2050 0 0 {name=l170 lab=code0}
C {lab_pin.sym} 1020 2050 0 0 {name=l171 lab=vss}
T {1 fin: passes the latch output to the switch while the bit is on, no gate in the loop} 1040 2030 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 2150 0 0 {name=N41 nfin=1 l=20n}
C {lab_pin.sym} 1020 2120 0 0 {name=l172 lab=prev}
C {lab_pin.sym} 1020 2180 0 0 {name=l173 lab=gate_l0}
C {lab_pin.sym} 980 2150 0 0 {name=l174 lab=codeb0}
C {lab_pin.sym} 1020 2150 0 0 {name=l175 lab=vdd}
T {same as the nmos, so the switch gate reaches both rails} 1040 2130 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 2250 0 0 {name=N42 nfin=1 l=20n}
C {lab_pin.sym} 1020 2220 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 1020 2280 0 0 {name=l177 lab=gate_l0}
C {lab_pin.sym} 980 2250 0 0 {name=l178 lab=code0}
C {lab_pin.sym} 1020 2250 0 0 {name=l179 lab=vdd}
T {1 fin: keeps the switch off while the bit is off} 1040 2230 0 0 0.15 0.15 {}
T {weight 2} 1900 1520 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1900 1600 0 0 {name=N43 nfin=3 l=20n}
C {lab_pin.sym} 1920 1570 0 0 {name=l180 lab=first_l}
C {lab_pin.sym} 1920 1630 0 0 {name=l181 lab=load_l1}
C {lab_pin.sym} 1880 1600 0 0 {name=l182 lab=gate_l1}
C {lab_pin.sym} 1920 1600 0 0 {name=l183 lab=vdd}
T {3 fins: with its load, about twice the weight 1 step} 1940 1580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1900 1700 0 0 {name=N44 nfin=11 l=20n}
C {lab_pin.sym} 1920 1670 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 1920 1730 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1880 1700 0 0 {name=l186 lab=load_l1}
C {lab_pin.sym} 1920 1700 0 0 {name=l187 lab=vss}
T {11 fins of gate: weight 2 with the switch and holders, a MOS gate tracks the pull-down} 1940 1680 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1900 1800 0 0 {name=N45 nfin=1 l=20n}
C {lab_pin.sym} 1920 1770 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 1920 1830 0 0 {name=l189 lab=load_l1}
C {lab_pin.sym} 1880 1800 0 0 {name=l190 lab=prevb}
C {lab_pin.sym} 1920 1800 0 0 {name=l191 lab=vdd}
T {1 fin: holds the load at vdd while the other path is selected} 1940 1780 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1900 1900 0 0 {name=N46 nfin=1 l=20n}
C {lab_pin.sym} 1920 1870 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 1920 1930 0 0 {name=l193 lab=load_l1}
C {lab_pin.sym} 1880 1900 0 0 {name=l194 lab=code1}
C {lab_pin.sym} 1920 1900 0 0 {name=l195 lab=vdd}
T {1 fin: same while the code bit is off, so no node floats at the operating point} 1940 1880 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1900 2050 0 0 {name=N47 nfin=1 l=20n}
C {lab_pin.sym} 1920 2020 0 0 {name=l196 lab=gate_l1}
C {lab_pin.sym} 1920 2080 0 0 {name=l197 lab=prev}
C {lab_pin.sym} 1880 2050 0 0 {name=l198 lab=code1}
C {lab_pin.sym} 1920 2050 0 0 {name=l199 lab=vss}
T {1 fin: passes the latch output to the switch while the bit is on, no gate in the loop} 1940 2030 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1900 2150 0 0 {name=N48 nfin=1 l=20n}
C {lab_pin.sym} 1920 2120 0 0 {name=l200 lab=prev}
C {lab_pin.sym} 1920 2180 0 0 {name=l201 lab=gate_l1}
C {lab_pin.sym} 1880 2150 0 0 {name=l202 lab=codeb1}
C {lab_pin.sym} 1920 2150 0 0 {name=l203 lab=vdd}
T {same as the nmos, so the switch gate reaches both rails} 1940 2130 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1900 2250 0 0 {name=N49 nfin=1 l=20n}
C {lab_pin.sym} 1920 2220 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 1920 2280 0 0 {name=l205 lab=gate_l1}
C {lab_pin.sym} 1880 2250 0 0 {name=l206 lab=code1}
C {lab_pin.sym} 1920 2250 0 0 {name=l207 lab=vdd}
T {1 fin: keeps the switch off while the bit is off} 1940 2230 0 0 0.15 0.15 {}
T {weight 4} 2800 1520 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2800 1600 0 0 {name=N50 nfin=6 l=20n}
C {lab_pin.sym} 2820 1570 0 0 {name=l208 lab=first_l}
C {lab_pin.sym} 2820 1630 0 0 {name=l209 lab=load_l2}
C {lab_pin.sym} 2780 1600 0 0 {name=l210 lab=gate_l2}
C {lab_pin.sym} 2820 1600 0 0 {name=l211 lab=vdd}
T {6 fins: with its load, about four times the weight 1 step} 2840 1580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 1700 0 0 {name=N51 nfin=26 l=20n}
C {lab_pin.sym} 2820 1670 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 2820 1730 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 2780 1700 0 0 {name=l214 lab=load_l2}
C {lab_pin.sym} 2820 1700 0 0 {name=l215 lab=vss}
T {26 fins of gate: weight 4 with the switch and holders, a MOS gate tracks the pull-down} 2840 1680 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 1800 0 0 {name=N52 nfin=1 l=20n}
C {lab_pin.sym} 2820 1770 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 2820 1830 0 0 {name=l217 lab=load_l2}
C {lab_pin.sym} 2780 1800 0 0 {name=l218 lab=prevb}
C {lab_pin.sym} 2820 1800 0 0 {name=l219 lab=vdd}
T {1 fin: holds the load at vdd while the other path is selected} 2840 1780 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 1900 0 0 {name=N53 nfin=1 l=20n}
C {lab_pin.sym} 2820 1870 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 2820 1930 0 0 {name=l221 lab=load_l2}
C {lab_pin.sym} 2780 1900 0 0 {name=l222 lab=code2}
C {lab_pin.sym} 2820 1900 0 0 {name=l223 lab=vdd}
T {1 fin: same while the code bit is off, so no node floats at the operating point} 2840 1880 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 2050 0 0 {name=N54 nfin=2 l=20n}
C {lab_pin.sym} 2820 2020 0 0 {name=l224 lab=gate_l2}
C {lab_pin.sym} 2820 2080 0 0 {name=l225 lab=prev}
C {lab_pin.sym} 2780 2050 0 0 {name=l226 lab=code2}
C {lab_pin.sym} 2820 2050 0 0 {name=l227 lab=vss}
T {2 fins: passes the latch output to the switch while the bit is on, no gate in the loop} 2840 2030 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 2150 0 0 {name=N55 nfin=2 l=20n}
C {lab_pin.sym} 2820 2120 0 0 {name=l228 lab=prev}
C {lab_pin.sym} 2820 2180 0 0 {name=l229 lab=gate_l2}
C {lab_pin.sym} 2780 2150 0 0 {name=l230 lab=codeb2}
C {lab_pin.sym} 2820 2150 0 0 {name=l231 lab=vdd}
T {same as the nmos, so the switch gate reaches both rails} 2840 2130 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 2250 0 0 {name=N56 nfin=1 l=20n}
C {lab_pin.sym} 2820 2220 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 2820 2280 0 0 {name=l233 lab=gate_l2}
C {lab_pin.sym} 2780 2250 0 0 {name=l234 lab=code2}
C {lab_pin.sym} 2820 2250 0 0 {name=l235 lab=vdd}
T {1 fin: keeps the switch off while the bit is off} 2840 2230 0 0 0.15 0.15 {}
