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
C {ipin.sym} -600 -200 0 0 {name=p8 lab=fine4}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=fine3}
C {ipin.sym} -600 -120 0 0 {name=p10 lab=fine2}
C {ipin.sym} -600 -80 0 0 {name=p11 lab=fine1}
C {ipin.sym} -600 -40 0 0 {name=p12 lab=fine0}
C {opin.sym} -200 -200 0 0 {name=p13 lab=out_h}
C {opin.sym} -200 -160 0 0 {name=p14 lab=out_l}
C {iopin.sym} -200 -120 0 0 {name=p15 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p16 lab=vss}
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
T {fine trim, sign fine4 and magnitude fine3..0: fine4 low loads the H path (threshold raised), high loads the L path} -400 2540 0 0 0.2 0.2 {}
T {each load is a gate on the first node whose source and drain are its control. tied low, it inverts while the node falls and adds its channel;
tied high, it never inverts and only its overlap stays, the same on both paths at every code. the weights are counts of fins, so they stay binary at every corner.} -400 2590 0 0 0.15 0.15 {}
T {every control is driven by an inverter: with a nand, the idle controls were held by one or two pmos depending on the sign,
and code 16 read 0.21 ps away from code 0 at tt (schematic, slice deck).} -400 2660 0 0 0.15 0.15 {}
T {fine inverses} -400 2740 0 0 0.2 0.2 {}
C {nmos_lvt.sym} -400 2850 0 0 {name=N57 l=20n nfin=1}
C {lab_pin.sym} -420 2850 0 0 {name=l1001 sig_type=std_logic lab=fine4}
C {lab_pin.sym} -380 2820 2 0 {name=l1002 sig_type=std_logic lab=fineb4}
C {lab_pin.sym} -380 2880 2 0 {name=l1003 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 2850 2 0 {name=l1004 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} -460 2895 0 0 0.15 0.15 {}
C {pmos_lvt.sym} -300 2850 0 0 {name=N58 l=20n nfin=1}
C {lab_pin.sym} -320 2850 0 0 {name=l1005 sig_type=std_logic lab=fine4}
C {lab_pin.sym} -280 2820 2 0 {name=l1006 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 2880 2 0 {name=l1007 sig_type=std_logic lab=fineb4}
C {lab_pin.sym} -280 2850 2 0 {name=l1008 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} -360 2895 0 0 0.15 0.15 {}
C {nmos_lvt.sym} -400 3050 0 0 {name=N59 l=20n nfin=1}
C {lab_pin.sym} -420 3050 0 0 {name=l1009 sig_type=std_logic lab=fine3}
C {lab_pin.sym} -380 3020 2 0 {name=l1010 sig_type=std_logic lab=fineb3}
C {lab_pin.sym} -380 3080 2 0 {name=l1011 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 3050 2 0 {name=l1012 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} -460 3095 0 0 0.15 0.15 {}
C {pmos_lvt.sym} -300 3050 0 0 {name=N60 l=20n nfin=1}
C {lab_pin.sym} -320 3050 0 0 {name=l1013 sig_type=std_logic lab=fine3}
C {lab_pin.sym} -280 3020 2 0 {name=l1014 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 3080 2 0 {name=l1015 sig_type=std_logic lab=fineb3}
C {lab_pin.sym} -280 3050 2 0 {name=l1016 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} -360 3095 0 0 0.15 0.15 {}
C {nmos_lvt.sym} -400 3250 0 0 {name=N61 l=20n nfin=1}
C {lab_pin.sym} -420 3250 0 0 {name=l1017 sig_type=std_logic lab=fine2}
C {lab_pin.sym} -380 3220 2 0 {name=l1018 sig_type=std_logic lab=fineb2}
C {lab_pin.sym} -380 3280 2 0 {name=l1019 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 3250 2 0 {name=l1020 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} -460 3295 0 0 0.15 0.15 {}
C {pmos_lvt.sym} -300 3250 0 0 {name=N62 l=20n nfin=1}
C {lab_pin.sym} -320 3250 0 0 {name=l1021 sig_type=std_logic lab=fine2}
C {lab_pin.sym} -280 3220 2 0 {name=l1022 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 3280 2 0 {name=l1023 sig_type=std_logic lab=fineb2}
C {lab_pin.sym} -280 3250 2 0 {name=l1024 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} -360 3295 0 0 0.15 0.15 {}
C {nmos_lvt.sym} -400 3450 0 0 {name=N63 l=20n nfin=1}
C {lab_pin.sym} -420 3450 0 0 {name=l1025 sig_type=std_logic lab=fine1}
C {lab_pin.sym} -380 3420 2 0 {name=l1026 sig_type=std_logic lab=fineb1}
C {lab_pin.sym} -380 3480 2 0 {name=l1027 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 3450 2 0 {name=l1028 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} -460 3495 0 0 0.15 0.15 {}
C {pmos_lvt.sym} -300 3450 0 0 {name=N64 l=20n nfin=1}
C {lab_pin.sym} -320 3450 0 0 {name=l1029 sig_type=std_logic lab=fine1}
C {lab_pin.sym} -280 3420 2 0 {name=l1030 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 3480 2 0 {name=l1031 sig_type=std_logic lab=fineb1}
C {lab_pin.sym} -280 3450 2 0 {name=l1032 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} -360 3495 0 0 0.15 0.15 {}
C {nmos_lvt.sym} -400 3650 0 0 {name=N65 l=20n nfin=1}
C {lab_pin.sym} -420 3650 0 0 {name=l1033 sig_type=std_logic lab=fine0}
C {lab_pin.sym} -380 3620 2 0 {name=l1034 sig_type=std_logic lab=fineb0}
C {lab_pin.sym} -380 3680 2 0 {name=l1035 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 3650 2 0 {name=l1036 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} -460 3695 0 0 0.15 0.15 {}
C {pmos_lvt.sym} -300 3650 0 0 {name=N66 l=20n nfin=1}
C {lab_pin.sym} -320 3650 0 0 {name=l1037 sig_type=std_logic lab=fine0}
C {lab_pin.sym} -280 3620 2 0 {name=l1038 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 3680 2 0 {name=l1039 sig_type=std_logic lab=fineb0}
C {lab_pin.sym} -280 3650 2 0 {name=l1040 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} -360 3695 0 0 0.15 0.15 {}
T {H path, loaded while fine4 is low} 200 2740 0 0 0.2 0.2 {}
T {weight 1} 200 2780 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 200 2900 0 0 {name=N67 l=20n nfin=4}
C {lab_pin.sym} 180 2900 0 0 {name=l1041 sig_type=std_logic lab=first_h}
C {lab_pin.sym} 220 2870 2 0 {name=l1042 sig_type=std_logic lab=tie_h0}
C {lab_pin.sym} 220 2930 2 0 {name=l1043 sig_type=std_logic lab=tie_h0}
C {lab_pin.sym} 220 2900 2 0 {name=l1044 sig_type=std_logic lab=vss}
T {4 fins of gate: one step, 0.34 to 0.38 ps over the corners, at most 1 mV at ff_hot where the converter's gain is lowest (slice deck, transistors, schematic)} 140 2945 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 3050 0 0 {name=N68 l=20n nfin=1}
C {lab_pin.sym} 180 3050 0 0 {name=l1045 sig_type=std_logic lab=use_h0}
C {lab_pin.sym} 220 3020 2 0 {name=l1046 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 3080 2 0 {name=l1047 sig_type=std_logic lab=tie_h0}
C {lab_pin.sym} 220 3050 2 0 {name=l1048 sig_type=std_logic lab=vdd}
T {1 fin: holds the load off, one device in either sign} 140 3095 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 3150 0 0 {name=N69 l=20n nfin=1}
C {lab_pin.sym} 180 3150 0 0 {name=l1049 sig_type=std_logic lab=use_h0}
C {lab_pin.sym} 220 3120 2 0 {name=l1050 sig_type=std_logic lab=tie_h0}
C {lab_pin.sym} 220 3180 2 0 {name=l1051 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3150 2 0 {name=l1052 sig_type=std_logic lab=vss}
T {1 fin: holds the load's channel at vss while it is on} 140 3195 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 3300 0 0 {name=N70 l=20n nfin=1}
C {lab_pin.sym} 180 3300 0 0 {name=l1053 sig_type=std_logic lab=fineb0}
C {lab_pin.sym} 220 3270 2 0 {name=l1054 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 3330 2 0 {name=l1055 sig_type=std_logic lab=nor_h0}
C {lab_pin.sym} 220 3300 2 0 {name=l1056 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 140 3345 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 3400 0 0 {name=N71 l=20n nfin=1}
C {lab_pin.sym} 180 3400 0 0 {name=l1057 sig_type=std_logic lab=fine4}
C {lab_pin.sym} 220 3370 2 0 {name=l1058 sig_type=std_logic lab=nor_h0}
C {lab_pin.sym} 220 3430 2 0 {name=l1059 sig_type=std_logic lab=use_h0}
C {lab_pin.sym} 220 3400 2 0 {name=l1060 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 140 3445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 3500 0 0 {name=N72 l=20n nfin=1}
C {lab_pin.sym} 180 3500 0 0 {name=l1061 sig_type=std_logic lab=fineb0}
C {lab_pin.sym} 220 3470 2 0 {name=l1062 sig_type=std_logic lab=use_h0}
C {lab_pin.sym} 220 3530 2 0 {name=l1063 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3500 2 0 {name=l1064 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 140 3545 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 3600 0 0 {name=N73 l=20n nfin=1}
C {lab_pin.sym} 180 3600 0 0 {name=l1065 sig_type=std_logic lab=fine4}
C {lab_pin.sym} 220 3570 2 0 {name=l1066 sig_type=std_logic lab=use_h0}
C {lab_pin.sym} 220 3630 2 0 {name=l1067 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3600 2 0 {name=l1068 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 140 3645 0 0 0.15 0.15 {}
T {weight 2} 1000 2780 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1000 2900 0 0 {name=N74 l=20n nfin=8}
C {lab_pin.sym} 980 2900 0 0 {name=l1069 sig_type=std_logic lab=first_h}
C {lab_pin.sym} 1020 2870 2 0 {name=l1070 sig_type=std_logic lab=tie_h1}
C {lab_pin.sym} 1020 2930 2 0 {name=l1071 sig_type=std_logic lab=tie_h1}
C {lab_pin.sym} 1020 2900 2 0 {name=l1072 sig_type=std_logic lab=vss}
T {8 fins of gate: 2 x 4} 940 2945 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 3050 0 0 {name=N75 l=20n nfin=2}
C {lab_pin.sym} 980 3050 0 0 {name=l1073 sig_type=std_logic lab=use_h1}
C {lab_pin.sym} 1020 3020 2 0 {name=l1074 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 3080 2 0 {name=l1075 sig_type=std_logic lab=tie_h1}
C {lab_pin.sym} 1020 3050 2 0 {name=l1076 sig_type=std_logic lab=vdd}
T {2 fins: holds the load off, one device in either sign} 940 3095 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 3150 0 0 {name=N76 l=20n nfin=2}
C {lab_pin.sym} 980 3150 0 0 {name=l1077 sig_type=std_logic lab=use_h1}
C {lab_pin.sym} 1020 3120 2 0 {name=l1078 sig_type=std_logic lab=tie_h1}
C {lab_pin.sym} 1020 3180 2 0 {name=l1079 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 3150 2 0 {name=l1080 sig_type=std_logic lab=vss}
T {2 fins: holds the load's channel at vss while it is on} 940 3195 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 3300 0 0 {name=N77 l=20n nfin=1}
C {lab_pin.sym} 980 3300 0 0 {name=l1081 sig_type=std_logic lab=fineb1}
C {lab_pin.sym} 1020 3270 2 0 {name=l1082 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 3330 2 0 {name=l1083 sig_type=std_logic lab=nor_h1}
C {lab_pin.sym} 1020 3300 2 0 {name=l1084 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 940 3345 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 3400 0 0 {name=N78 l=20n nfin=1}
C {lab_pin.sym} 980 3400 0 0 {name=l1085 sig_type=std_logic lab=fine4}
C {lab_pin.sym} 1020 3370 2 0 {name=l1086 sig_type=std_logic lab=nor_h1}
C {lab_pin.sym} 1020 3430 2 0 {name=l1087 sig_type=std_logic lab=use_h1}
C {lab_pin.sym} 1020 3400 2 0 {name=l1088 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 940 3445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 3500 0 0 {name=N79 l=20n nfin=1}
C {lab_pin.sym} 980 3500 0 0 {name=l1089 sig_type=std_logic lab=fineb1}
C {lab_pin.sym} 1020 3470 2 0 {name=l1090 sig_type=std_logic lab=use_h1}
C {lab_pin.sym} 1020 3530 2 0 {name=l1091 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 3500 2 0 {name=l1092 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 940 3545 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 3600 0 0 {name=N80 l=20n nfin=1}
C {lab_pin.sym} 980 3600 0 0 {name=l1093 sig_type=std_logic lab=fine4}
C {lab_pin.sym} 1020 3570 2 0 {name=l1094 sig_type=std_logic lab=use_h1}
C {lab_pin.sym} 1020 3630 2 0 {name=l1095 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 3600 2 0 {name=l1096 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 940 3645 0 0 0.15 0.15 {}
T {weight 4} 1800 2780 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1800 2900 0 0 {name=N81 l=20n nfin=16}
C {lab_pin.sym} 1780 2900 0 0 {name=l1097 sig_type=std_logic lab=first_h}
C {lab_pin.sym} 1820 2870 2 0 {name=l1098 sig_type=std_logic lab=tie_h2}
C {lab_pin.sym} 1820 2930 2 0 {name=l1099 sig_type=std_logic lab=tie_h2}
C {lab_pin.sym} 1820 2900 2 0 {name=l1100 sig_type=std_logic lab=vss}
T {16 fins of gate: 4 x 4} 1740 2945 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1800 3050 0 0 {name=N82 l=20n nfin=4}
C {lab_pin.sym} 1780 3050 0 0 {name=l1101 sig_type=std_logic lab=use_h2}
C {lab_pin.sym} 1820 3020 2 0 {name=l1102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 3080 2 0 {name=l1103 sig_type=std_logic lab=tie_h2}
C {lab_pin.sym} 1820 3050 2 0 {name=l1104 sig_type=std_logic lab=vdd}
T {4 fins: holds the load off, one device in either sign} 1740 3095 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1800 3150 0 0 {name=N83 l=20n nfin=4}
C {lab_pin.sym} 1780 3150 0 0 {name=l1105 sig_type=std_logic lab=use_h2}
C {lab_pin.sym} 1820 3120 2 0 {name=l1106 sig_type=std_logic lab=tie_h2}
C {lab_pin.sym} 1820 3180 2 0 {name=l1107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 3150 2 0 {name=l1108 sig_type=std_logic lab=vss}
T {4 fins: holds the load's channel at vss while it is on} 1740 3195 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1800 3300 0 0 {name=N84 l=20n nfin=1}
C {lab_pin.sym} 1780 3300 0 0 {name=l1109 sig_type=std_logic lab=fineb2}
C {lab_pin.sym} 1820 3270 2 0 {name=l1110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 3330 2 0 {name=l1111 sig_type=std_logic lab=nor_h2}
C {lab_pin.sym} 1820 3300 2 0 {name=l1112 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 1740 3345 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1800 3400 0 0 {name=N85 l=20n nfin=1}
C {lab_pin.sym} 1780 3400 0 0 {name=l1113 sig_type=std_logic lab=fine4}
C {lab_pin.sym} 1820 3370 2 0 {name=l1114 sig_type=std_logic lab=nor_h2}
C {lab_pin.sym} 1820 3430 2 0 {name=l1115 sig_type=std_logic lab=use_h2}
C {lab_pin.sym} 1820 3400 2 0 {name=l1116 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 1740 3445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1800 3500 0 0 {name=N86 l=20n nfin=1}
C {lab_pin.sym} 1780 3500 0 0 {name=l1117 sig_type=std_logic lab=fineb2}
C {lab_pin.sym} 1820 3470 2 0 {name=l1118 sig_type=std_logic lab=use_h2}
C {lab_pin.sym} 1820 3530 2 0 {name=l1119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 3500 2 0 {name=l1120 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 1740 3545 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1800 3600 0 0 {name=N87 l=20n nfin=1}
C {lab_pin.sym} 1780 3600 0 0 {name=l1121 sig_type=std_logic lab=fine4}
C {lab_pin.sym} 1820 3570 2 0 {name=l1122 sig_type=std_logic lab=use_h2}
C {lab_pin.sym} 1820 3630 2 0 {name=l1123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 3600 2 0 {name=l1124 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 1740 3645 0 0 0.15 0.15 {}
T {weight 8} 2600 2780 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2600 2900 0 0 {name=N88 l=20n nfin=32}
C {lab_pin.sym} 2580 2900 0 0 {name=l1125 sig_type=std_logic lab=first_h}
C {lab_pin.sym} 2620 2870 2 0 {name=l1126 sig_type=std_logic lab=tie_h3}
C {lab_pin.sym} 2620 2930 2 0 {name=l1127 sig_type=std_logic lab=tie_h3}
C {lab_pin.sym} 2620 2900 2 0 {name=l1128 sig_type=std_logic lab=vss}
T {32 fins of gate: 8 x 4} 2540 2945 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2600 3050 0 0 {name=N89 l=20n nfin=8}
C {lab_pin.sym} 2580 3050 0 0 {name=l1129 sig_type=std_logic lab=use_h3}
C {lab_pin.sym} 2620 3020 2 0 {name=l1130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 3080 2 0 {name=l1131 sig_type=std_logic lab=tie_h3}
C {lab_pin.sym} 2620 3050 2 0 {name=l1132 sig_type=std_logic lab=vdd}
T {8 fins: holds the load off, one device in either sign} 2540 3095 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2600 3150 0 0 {name=N90 l=20n nfin=8}
C {lab_pin.sym} 2580 3150 0 0 {name=l1133 sig_type=std_logic lab=use_h3}
C {lab_pin.sym} 2620 3120 2 0 {name=l1134 sig_type=std_logic lab=tie_h3}
C {lab_pin.sym} 2620 3180 2 0 {name=l1135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 3150 2 0 {name=l1136 sig_type=std_logic lab=vss}
T {8 fins: holds the load's channel at vss while it is on} 2540 3195 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2600 3300 0 0 {name=N91 l=20n nfin=1}
C {lab_pin.sym} 2580 3300 0 0 {name=l1137 sig_type=std_logic lab=fineb3}
C {lab_pin.sym} 2620 3270 2 0 {name=l1138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 3330 2 0 {name=l1139 sig_type=std_logic lab=nor_h3}
C {lab_pin.sym} 2620 3300 2 0 {name=l1140 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 2540 3345 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2600 3400 0 0 {name=N92 l=20n nfin=1}
C {lab_pin.sym} 2580 3400 0 0 {name=l1141 sig_type=std_logic lab=fine4}
C {lab_pin.sym} 2620 3370 2 0 {name=l1142 sig_type=std_logic lab=nor_h3}
C {lab_pin.sym} 2620 3430 2 0 {name=l1143 sig_type=std_logic lab=use_h3}
C {lab_pin.sym} 2620 3400 2 0 {name=l1144 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 2540 3445 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2600 3500 0 0 {name=N93 l=20n nfin=1}
C {lab_pin.sym} 2580 3500 0 0 {name=l1145 sig_type=std_logic lab=fineb3}
C {lab_pin.sym} 2620 3470 2 0 {name=l1146 sig_type=std_logic lab=use_h3}
C {lab_pin.sym} 2620 3530 2 0 {name=l1147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 3500 2 0 {name=l1148 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 2540 3545 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2600 3600 0 0 {name=N94 l=20n nfin=1}
C {lab_pin.sym} 2580 3600 0 0 {name=l1149 sig_type=std_logic lab=fine4}
C {lab_pin.sym} 2620 3570 2 0 {name=l1150 sig_type=std_logic lab=use_h3}
C {lab_pin.sym} 2620 3630 2 0 {name=l1151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 3600 2 0 {name=l1152 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 2540 3645 0 0 0.15 0.15 {}
T {L path, loaded while fine4 is high} 200 3840 0 0 0.2 0.2 {}
T {weight 1} 200 3880 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 200 4000 0 0 {name=N95 l=20n nfin=4}
C {lab_pin.sym} 180 4000 0 0 {name=l1153 sig_type=std_logic lab=first_l}
C {lab_pin.sym} 220 3970 2 0 {name=l1154 sig_type=std_logic lab=tie_l0}
C {lab_pin.sym} 220 4030 2 0 {name=l1155 sig_type=std_logic lab=tie_l0}
C {lab_pin.sym} 220 4000 2 0 {name=l1156 sig_type=std_logic lab=vss}
T {4 fins of gate: one step, 0.34 to 0.38 ps over the corners, at most 1 mV at ff_hot where the converter's gain is lowest (slice deck, transistors, schematic)} 140 4045 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 4150 0 0 {name=N96 l=20n nfin=1}
C {lab_pin.sym} 180 4150 0 0 {name=l1157 sig_type=std_logic lab=use_l0}
C {lab_pin.sym} 220 4120 2 0 {name=l1158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 4180 2 0 {name=l1159 sig_type=std_logic lab=tie_l0}
C {lab_pin.sym} 220 4150 2 0 {name=l1160 sig_type=std_logic lab=vdd}
T {1 fin: holds the load off, one device in either sign} 140 4195 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 4250 0 0 {name=N97 l=20n nfin=1}
C {lab_pin.sym} 180 4250 0 0 {name=l1161 sig_type=std_logic lab=use_l0}
C {lab_pin.sym} 220 4220 2 0 {name=l1162 sig_type=std_logic lab=tie_l0}
C {lab_pin.sym} 220 4280 2 0 {name=l1163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 4250 2 0 {name=l1164 sig_type=std_logic lab=vss}
T {1 fin: holds the load's channel at vss while it is on} 140 4295 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 4400 0 0 {name=N98 l=20n nfin=1}
C {lab_pin.sym} 180 4400 0 0 {name=l1165 sig_type=std_logic lab=fineb0}
C {lab_pin.sym} 220 4370 2 0 {name=l1166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 4430 2 0 {name=l1167 sig_type=std_logic lab=nor_l0}
C {lab_pin.sym} 220 4400 2 0 {name=l1168 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 140 4445 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 4500 0 0 {name=N99 l=20n nfin=1}
C {lab_pin.sym} 180 4500 0 0 {name=l1169 sig_type=std_logic lab=fineb4}
C {lab_pin.sym} 220 4470 2 0 {name=l1170 sig_type=std_logic lab=nor_l0}
C {lab_pin.sym} 220 4530 2 0 {name=l1171 sig_type=std_logic lab=use_l0}
C {lab_pin.sym} 220 4500 2 0 {name=l1172 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 140 4545 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 4600 0 0 {name=N100 l=20n nfin=1}
C {lab_pin.sym} 180 4600 0 0 {name=l1173 sig_type=std_logic lab=fineb0}
C {lab_pin.sym} 220 4570 2 0 {name=l1174 sig_type=std_logic lab=use_l0}
C {lab_pin.sym} 220 4630 2 0 {name=l1175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 4600 2 0 {name=l1176 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 140 4645 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 4700 0 0 {name=N101 l=20n nfin=1}
C {lab_pin.sym} 180 4700 0 0 {name=l1177 sig_type=std_logic lab=fineb4}
C {lab_pin.sym} 220 4670 2 0 {name=l1178 sig_type=std_logic lab=use_l0}
C {lab_pin.sym} 220 4730 2 0 {name=l1179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 4700 2 0 {name=l1180 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 140 4745 0 0 0.15 0.15 {}
T {weight 2} 1000 3880 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1000 4000 0 0 {name=N102 l=20n nfin=8}
C {lab_pin.sym} 980 4000 0 0 {name=l1181 sig_type=std_logic lab=first_l}
C {lab_pin.sym} 1020 3970 2 0 {name=l1182 sig_type=std_logic lab=tie_l1}
C {lab_pin.sym} 1020 4030 2 0 {name=l1183 sig_type=std_logic lab=tie_l1}
C {lab_pin.sym} 1020 4000 2 0 {name=l1184 sig_type=std_logic lab=vss}
T {8 fins of gate: 2 x 4} 940 4045 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 4150 0 0 {name=N103 l=20n nfin=2}
C {lab_pin.sym} 980 4150 0 0 {name=l1185 sig_type=std_logic lab=use_l1}
C {lab_pin.sym} 1020 4120 2 0 {name=l1186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 4180 2 0 {name=l1187 sig_type=std_logic lab=tie_l1}
C {lab_pin.sym} 1020 4150 2 0 {name=l1188 sig_type=std_logic lab=vdd}
T {2 fins: holds the load off, one device in either sign} 940 4195 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 4250 0 0 {name=N104 l=20n nfin=2}
C {lab_pin.sym} 980 4250 0 0 {name=l1189 sig_type=std_logic lab=use_l1}
C {lab_pin.sym} 1020 4220 2 0 {name=l1190 sig_type=std_logic lab=tie_l1}
C {lab_pin.sym} 1020 4280 2 0 {name=l1191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 4250 2 0 {name=l1192 sig_type=std_logic lab=vss}
T {2 fins: holds the load's channel at vss while it is on} 940 4295 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 4400 0 0 {name=N105 l=20n nfin=1}
C {lab_pin.sym} 980 4400 0 0 {name=l1193 sig_type=std_logic lab=fineb1}
C {lab_pin.sym} 1020 4370 2 0 {name=l1194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 4430 2 0 {name=l1195 sig_type=std_logic lab=nor_l1}
C {lab_pin.sym} 1020 4400 2 0 {name=l1196 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 940 4445 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 4500 0 0 {name=N106 l=20n nfin=1}
C {lab_pin.sym} 980 4500 0 0 {name=l1197 sig_type=std_logic lab=fineb4}
C {lab_pin.sym} 1020 4470 2 0 {name=l1198 sig_type=std_logic lab=nor_l1}
C {lab_pin.sym} 1020 4530 2 0 {name=l1199 sig_type=std_logic lab=use_l1}
C {lab_pin.sym} 1020 4500 2 0 {name=l1200 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 940 4545 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 4600 0 0 {name=N107 l=20n nfin=1}
C {lab_pin.sym} 980 4600 0 0 {name=l1201 sig_type=std_logic lab=fineb1}
C {lab_pin.sym} 1020 4570 2 0 {name=l1202 sig_type=std_logic lab=use_l1}
C {lab_pin.sym} 1020 4630 2 0 {name=l1203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 4600 2 0 {name=l1204 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 940 4645 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 4700 0 0 {name=N108 l=20n nfin=1}
C {lab_pin.sym} 980 4700 0 0 {name=l1205 sig_type=std_logic lab=fineb4}
C {lab_pin.sym} 1020 4670 2 0 {name=l1206 sig_type=std_logic lab=use_l1}
C {lab_pin.sym} 1020 4730 2 0 {name=l1207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 4700 2 0 {name=l1208 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 940 4745 0 0 0.15 0.15 {}
T {weight 4} 1800 3880 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1800 4000 0 0 {name=N109 l=20n nfin=16}
C {lab_pin.sym} 1780 4000 0 0 {name=l1209 sig_type=std_logic lab=first_l}
C {lab_pin.sym} 1820 3970 2 0 {name=l1210 sig_type=std_logic lab=tie_l2}
C {lab_pin.sym} 1820 4030 2 0 {name=l1211 sig_type=std_logic lab=tie_l2}
C {lab_pin.sym} 1820 4000 2 0 {name=l1212 sig_type=std_logic lab=vss}
T {16 fins of gate: 4 x 4} 1740 4045 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1800 4150 0 0 {name=N110 l=20n nfin=4}
C {lab_pin.sym} 1780 4150 0 0 {name=l1213 sig_type=std_logic lab=use_l2}
C {lab_pin.sym} 1820 4120 2 0 {name=l1214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 4180 2 0 {name=l1215 sig_type=std_logic lab=tie_l2}
C {lab_pin.sym} 1820 4150 2 0 {name=l1216 sig_type=std_logic lab=vdd}
T {4 fins: holds the load off, one device in either sign} 1740 4195 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1800 4250 0 0 {name=N111 l=20n nfin=4}
C {lab_pin.sym} 1780 4250 0 0 {name=l1217 sig_type=std_logic lab=use_l2}
C {lab_pin.sym} 1820 4220 2 0 {name=l1218 sig_type=std_logic lab=tie_l2}
C {lab_pin.sym} 1820 4280 2 0 {name=l1219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 4250 2 0 {name=l1220 sig_type=std_logic lab=vss}
T {4 fins: holds the load's channel at vss while it is on} 1740 4295 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1800 4400 0 0 {name=N112 l=20n nfin=1}
C {lab_pin.sym} 1780 4400 0 0 {name=l1221 sig_type=std_logic lab=fineb2}
C {lab_pin.sym} 1820 4370 2 0 {name=l1222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 4430 2 0 {name=l1223 sig_type=std_logic lab=nor_l2}
C {lab_pin.sym} 1820 4400 2 0 {name=l1224 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 1740 4445 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1800 4500 0 0 {name=N113 l=20n nfin=1}
C {lab_pin.sym} 1780 4500 0 0 {name=l1225 sig_type=std_logic lab=fineb4}
C {lab_pin.sym} 1820 4470 2 0 {name=l1226 sig_type=std_logic lab=nor_l2}
C {lab_pin.sym} 1820 4530 2 0 {name=l1227 sig_type=std_logic lab=use_l2}
C {lab_pin.sym} 1820 4500 2 0 {name=l1228 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 1740 4545 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1800 4600 0 0 {name=N114 l=20n nfin=1}
C {lab_pin.sym} 1780 4600 0 0 {name=l1229 sig_type=std_logic lab=fineb2}
C {lab_pin.sym} 1820 4570 2 0 {name=l1230 sig_type=std_logic lab=use_l2}
C {lab_pin.sym} 1820 4630 2 0 {name=l1231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 4600 2 0 {name=l1232 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 1740 4645 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1800 4700 0 0 {name=N115 l=20n nfin=1}
C {lab_pin.sym} 1780 4700 0 0 {name=l1233 sig_type=std_logic lab=fineb4}
C {lab_pin.sym} 1820 4670 2 0 {name=l1234 sig_type=std_logic lab=use_l2}
C {lab_pin.sym} 1820 4730 2 0 {name=l1235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 4700 2 0 {name=l1236 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 1740 4745 0 0 0.15 0.15 {}
T {weight 8} 2600 3880 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2600 4000 0 0 {name=N116 l=20n nfin=32}
C {lab_pin.sym} 2580 4000 0 0 {name=l1237 sig_type=std_logic lab=first_l}
C {lab_pin.sym} 2620 3970 2 0 {name=l1238 sig_type=std_logic lab=tie_l3}
C {lab_pin.sym} 2620 4030 2 0 {name=l1239 sig_type=std_logic lab=tie_l3}
C {lab_pin.sym} 2620 4000 2 0 {name=l1240 sig_type=std_logic lab=vss}
T {32 fins of gate: 8 x 4} 2540 4045 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2600 4150 0 0 {name=N117 l=20n nfin=8}
C {lab_pin.sym} 2580 4150 0 0 {name=l1241 sig_type=std_logic lab=use_l3}
C {lab_pin.sym} 2620 4120 2 0 {name=l1242 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 4180 2 0 {name=l1243 sig_type=std_logic lab=tie_l3}
C {lab_pin.sym} 2620 4150 2 0 {name=l1244 sig_type=std_logic lab=vdd}
T {8 fins: holds the load off, one device in either sign} 2540 4195 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2600 4250 0 0 {name=N118 l=20n nfin=8}
C {lab_pin.sym} 2580 4250 0 0 {name=l1245 sig_type=std_logic lab=use_l3}
C {lab_pin.sym} 2620 4220 2 0 {name=l1246 sig_type=std_logic lab=tie_l3}
C {lab_pin.sym} 2620 4280 2 0 {name=l1247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 4250 2 0 {name=l1248 sig_type=std_logic lab=vss}
T {8 fins: holds the load's channel at vss while it is on} 2540 4295 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2600 4400 0 0 {name=N119 l=20n nfin=1}
C {lab_pin.sym} 2580 4400 0 0 {name=l1249 sig_type=std_logic lab=fineb3}
C {lab_pin.sym} 2620 4370 2 0 {name=l1250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 4430 2 0 {name=l1251 sig_type=std_logic lab=nor_l3}
C {lab_pin.sym} 2620 4400 2 0 {name=l1252 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 2540 4445 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2600 4500 0 0 {name=N120 l=20n nfin=1}
C {lab_pin.sym} 2580 4500 0 0 {name=l1253 sig_type=std_logic lab=fineb4}
C {lab_pin.sym} 2620 4470 2 0 {name=l1254 sig_type=std_logic lab=nor_l3}
C {lab_pin.sym} 2620 4530 2 0 {name=l1255 sig_type=std_logic lab=use_l3}
C {lab_pin.sym} 2620 4500 2 0 {name=l1256 sig_type=std_logic lab=vdd}
T {1 fin: static code, speed does not matter} 2540 4545 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2600 4600 0 0 {name=N121 l=20n nfin=1}
C {lab_pin.sym} 2580 4600 0 0 {name=l1257 sig_type=std_logic lab=fineb3}
C {lab_pin.sym} 2620 4570 2 0 {name=l1258 sig_type=std_logic lab=use_l3}
C {lab_pin.sym} 2620 4630 2 0 {name=l1259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 4600 2 0 {name=l1260 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 2540 4645 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2600 4700 0 0 {name=N122 l=20n nfin=1}
C {lab_pin.sym} 2580 4700 0 0 {name=l1261 sig_type=std_logic lab=fineb4}
C {lab_pin.sym} 2620 4670 2 0 {name=l1262 sig_type=std_logic lab=use_l3}
C {lab_pin.sym} 2620 4730 2 0 {name=l1263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 4700 2 0 {name=l1264 sig_type=std_logic lab=vss}
T {1 fin: static code, speed does not matter} 2540 4745 0 0 0.15 0.15 {}
