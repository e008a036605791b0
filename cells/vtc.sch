v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=ref}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=trim4}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=trim3}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=trim2}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=trim1}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=trim0}
C {opin.sym} 2000 -80 0 0 {name=p9 lab=out_h}
C {opin.sym} 2000 -40 0 0 {name=p10 lab=out_l}
C {iopin.sym} 2000 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} 2000 40 0 0 {name=p12 lab=vss}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=clk}
T {2 fins: local clkb for the p tail and the p reset} 40 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 0 0 0 {name=N2 nfin=3 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=clk}
T {3 fins: clkb rise ends the p evaluation} 440 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 0 0 0 {name=N3 nfin=2 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=nh}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=clk}
T {2 fins: precharge nh to vdd within the 125 ps reset} 840 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 0 0 0 {name=N4 nfin=5 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=nh}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=ntail}
C {lab_pin.sym} 1220 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=in}
T {5 fins: sets the n discharge time and so the gain, 0.3 fF on in} 1240 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1600 0 0 0 {name=N5 nfin=2 l=20n}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=nl}
C {lab_pin.sym} 1620 0 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=clk}
T {2 fins: precharge nl to vdd within the 125 ps reset} 1640 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2000 0 0 0 {name=N6 nfin=5 l=20n}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=nl}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=ntail}
C {lab_pin.sym} 2020 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l24 lab=ref}
T {5 fins: sets the n discharge time and so the gain, 0.3 fF on in} 2040 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2400 0 0 0 {name=N7 nfin=10 l=20n}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=ntail}
C {lab_pin.sym} 2420 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l28 lab=clk}
T {10 fins: tail twice the pair, so that the pair sets the current} 2440 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 0 0 0 {name=N8 nfin=2 l=20n}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=ph}
C {lab_pin.sym} 2820 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l32 lab=clkb}
T {2 fins: discharge ph to vss within the reset} 2840 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 200 0 0 {name=N9 nfin=9 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=ptail}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=ph}
C {lab_pin.sym} 20 200 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=in}
T {9 fins: p charge as fast as the n side at ss_cold, 0.5 fF on in} 40 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 200 0 0 {name=N10 nfin=2 l=20n}
C {lab_pin.sym} 420 170 0 0 {name=l37 lab=pl}
C {lab_pin.sym} 420 230 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l40 lab=clkb}
T {2 fins: discharge pl to vss within the reset} 440 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 200 0 0 {name=N11 nfin=9 l=20n}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=ptail}
C {lab_pin.sym} 820 230 0 0 {name=l42 lab=pl}
C {lab_pin.sym} 820 200 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l44 lab=ref}
T {9 fins: p charge as fast as the n side at ss_cold, 0.5 fF on in} 840 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 200 0 0 {name=N12 nfin=14 l=20n}
C {lab_pin.sym} 1220 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l46 lab=ptail}
C {lab_pin.sym} 1220 200 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l48 lab=clkb}
T {14 fins: tail larger than the pair, so that the pair sets the current} 1240 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 200 0 0 {name=N13 nfin=1 l=20n}
C {lab_pin.sym} 1620 170 0 0 {name=l49 lab=trimb4}
C {lab_pin.sym} 1620 230 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l52 lab=trim4}
T {1 fin: static trim inversion} 1640 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 200 0 0 {name=N14 nfin=1 l=20n}
C {lab_pin.sym} 2020 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2020 230 0 0 {name=l54 lab=trimb4}
C {lab_pin.sym} 2020 200 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l56 lab=trim4}
T {1 fin: static trim inversion} 2040 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2400 200 0 0 {name=N15 nfin=1 l=20n}
C {lab_pin.sym} 2420 170 0 0 {name=l57 lab=trimb3}
C {lab_pin.sym} 2420 230 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l60 lab=trim3}
T {1 fin: static trim inversion} 2440 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 200 0 0 {name=N16 nfin=1 l=20n}
C {lab_pin.sym} 2820 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2820 230 0 0 {name=l62 lab=trimb3}
C {lab_pin.sym} 2820 200 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2780 200 0 0 {name=l64 lab=trim3}
T {1 fin: static trim inversion} 2840 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 400 0 0 {name=N17 nfin=1 l=20n}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=trimb2}
C {lab_pin.sym} 20 430 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l68 lab=trim2}
T {1 fin: static trim inversion} 40 340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 400 0 0 {name=N18 nfin=1 l=20n}
C {lab_pin.sym} 420 370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 420 430 0 0 {name=l70 lab=trimb2}
C {lab_pin.sym} 420 400 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l72 lab=trim2}
T {1 fin: static trim inversion} 440 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 400 0 0 {name=N19 nfin=1 l=20n}
C {lab_pin.sym} 820 370 0 0 {name=l73 lab=trimb1}
C {lab_pin.sym} 820 430 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l76 lab=trim1}
T {1 fin: static trim inversion} 840 340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 400 0 0 {name=N20 nfin=1 l=20n}
C {lab_pin.sym} 1220 370 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1220 430 0 0 {name=l78 lab=trimb1}
C {lab_pin.sym} 1220 400 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l80 lab=trim1}
T {1 fin: static trim inversion} 1240 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 400 0 0 {name=N21 nfin=1 l=20n}
C {lab_pin.sym} 1620 370 0 0 {name=l81 lab=trimb0}
C {lab_pin.sym} 1620 430 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l84 lab=trim0}
T {1 fin: static trim inversion} 1640 340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 400 0 0 {name=N22 nfin=1 l=20n}
C {lab_pin.sym} 2020 370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2020 430 0 0 {name=l86 lab=trimb0}
C {lab_pin.sym} 2020 400 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l88 lab=trim0}
T {1 fin: static trim inversion} 2040 340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2400 400 0 0 {name=N23 nfin=2 l=20n}
C {lab_pin.sym} 2420 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2420 430 0 0 {name=l90 lab=kuhb}
C {lab_pin.sym} 2420 400 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l92 lab=vss}
T {2 fins: always-on leg} 2440 340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 400 0 0 {name=N24 nfin=2 l=20n}
C {lab_pin.sym} 2820 370 0 0 {name=l93 lab=kuhb}
C {lab_pin.sym} 2820 430 0 0 {name=l94 lab=yh}
C {lab_pin.sym} 2820 400 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2780 400 0 0 {name=l96 lab=nh}
T {2 fins: pull-up on the slow nh ramp} 2840 340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 600 0 0 {name=N25 nfin=16 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l98 lab=kuh4}
C {lab_pin.sym} 20 600 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l100 lab=trimb4}
T {16 fins: binary-weighted trim switch, bit 4} 40 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 600 0 0 {name=N26 nfin=16 l=20n}
C {lab_pin.sym} 420 570 0 0 {name=l101 lab=kuh4}
C {lab_pin.sym} 420 630 0 0 {name=l102 lab=yh}
C {lab_pin.sym} 420 600 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l104 lab=nh}
T {16 fins: pull-up on the slow nh ramp} 440 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 600 0 0 {name=N27 nfin=8 l=20n}
C {lab_pin.sym} 820 570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 820 630 0 0 {name=l106 lab=kuh3}
C {lab_pin.sym} 820 600 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l108 lab=trimb3}
T {8 fins: binary-weighted trim switch, bit 3} 840 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 600 0 0 {name=N28 nfin=8 l=20n}
C {lab_pin.sym} 1220 570 0 0 {name=l109 lab=kuh3}
C {lab_pin.sym} 1220 630 0 0 {name=l110 lab=yh}
C {lab_pin.sym} 1220 600 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l112 lab=nh}
T {8 fins: pull-up on the slow nh ramp} 1240 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1600 600 0 0 {name=N29 nfin=4 l=20n}
C {lab_pin.sym} 1620 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1620 630 0 0 {name=l114 lab=kuh2}
C {lab_pin.sym} 1620 600 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l116 lab=trimb2}
T {4 fins: binary-weighted trim switch, bit 2} 1640 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 600 0 0 {name=N30 nfin=4 l=20n}
C {lab_pin.sym} 2020 570 0 0 {name=l117 lab=kuh2}
C {lab_pin.sym} 2020 630 0 0 {name=l118 lab=yh}
C {lab_pin.sym} 2020 600 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l120 lab=nh}
T {4 fins: pull-up on the slow nh ramp} 2040 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2400 600 0 0 {name=N31 nfin=2 l=20n}
C {lab_pin.sym} 2420 570 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2420 630 0 0 {name=l122 lab=kuh1}
C {lab_pin.sym} 2420 600 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l124 lab=trimb1}
T {2 fins: binary-weighted trim switch, bit 1} 2440 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 600 0 0 {name=N32 nfin=2 l=20n}
C {lab_pin.sym} 2820 570 0 0 {name=l125 lab=kuh1}
C {lab_pin.sym} 2820 630 0 0 {name=l126 lab=yh}
C {lab_pin.sym} 2820 600 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2780 600 0 0 {name=l128 lab=nh}
T {2 fins: pull-up on the slow nh ramp} 2840 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 800 0 0 {name=N33 nfin=1 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l130 lab=kuh0}
C {lab_pin.sym} 20 800 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l132 lab=trimb0}
T {1 fins: binary-weighted trim switch, bit 0} 40 740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 800 0 0 {name=N34 nfin=1 l=20n}
C {lab_pin.sym} 420 770 0 0 {name=l133 lab=kuh0}
C {lab_pin.sym} 420 830 0 0 {name=l134 lab=yh}
C {lab_pin.sym} 420 800 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l136 lab=nh}
T {1 fins: pull-up on the slow nh ramp} 440 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 800 0 0 {name=N35 nfin=14 l=20n}
C {lab_pin.sym} 820 770 0 0 {name=l137 lab=yh}
C {lab_pin.sym} 820 830 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l140 lab=nh}
T {14 fins: fixed pull-down, the legs move the trip point on the ramp against it} 840 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 800 0 0 {name=N36 nfin=2 l=20n}
C {lab_pin.sym} 1220 770 0 0 {name=l141 lab=kdhb}
C {lab_pin.sym} 1220 830 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l144 lab=vdd}
T {2 fins: always-on leg} 1240 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 800 0 0 {name=N37 nfin=2 l=20n}
C {lab_pin.sym} 1620 770 0 0 {name=l145 lab=wh}
C {lab_pin.sym} 1620 830 0 0 {name=l146 lab=kdhb}
C {lab_pin.sym} 1620 800 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l148 lab=pl}
T {2 fins: pull-down on the slow pl ramp} 1640 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2000 800 0 0 {name=N38 nfin=16 l=20n}
C {lab_pin.sym} 2020 770 0 0 {name=l149 lab=kdh4}
C {lab_pin.sym} 2020 830 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1980 800 0 0 {name=l152 lab=trim4}
T {16 fins: binary-weighted trim switch, bit 4} 2040 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2400 800 0 0 {name=N39 nfin=16 l=20n}
C {lab_pin.sym} 2420 770 0 0 {name=l153 lab=wh}
C {lab_pin.sym} 2420 830 0 0 {name=l154 lab=kdh4}
C {lab_pin.sym} 2420 800 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2380 800 0 0 {name=l156 lab=pl}
T {16 fins: pull-down on the slow pl ramp} 2440 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 800 0 0 {name=N40 nfin=8 l=20n}
C {lab_pin.sym} 2820 770 0 0 {name=l157 lab=kdh3}
C {lab_pin.sym} 2820 830 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2820 800 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2780 800 0 0 {name=l160 lab=trim3}
T {8 fins: binary-weighted trim switch, bit 3} 2840 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 1000 0 0 {name=N41 nfin=8 l=20n}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=wh}
C {lab_pin.sym} 20 1030 0 0 {name=l162 lab=kdh3}
C {lab_pin.sym} 20 1000 0 0 {name=l163 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l164 lab=pl}
T {8 fins: pull-down on the slow pl ramp} 40 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 1000 0 0 {name=N42 nfin=4 l=20n}
C {lab_pin.sym} 420 970 0 0 {name=l165 lab=kdh2}
C {lab_pin.sym} 420 1030 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l168 lab=trim2}
T {4 fins: binary-weighted trim switch, bit 2} 440 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 1000 0 0 {name=N43 nfin=4 l=20n}
C {lab_pin.sym} 820 970 0 0 {name=l169 lab=wh}
C {lab_pin.sym} 820 1030 0 0 {name=l170 lab=kdh2}
C {lab_pin.sym} 820 1000 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l172 lab=pl}
T {4 fins: pull-down on the slow pl ramp} 840 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 1000 0 0 {name=N44 nfin=2 l=20n}
C {lab_pin.sym} 1220 970 0 0 {name=l173 lab=kdh1}
C {lab_pin.sym} 1220 1030 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l176 lab=trim1}
T {2 fins: binary-weighted trim switch, bit 1} 1240 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 1000 0 0 {name=N45 nfin=2 l=20n}
C {lab_pin.sym} 1620 970 0 0 {name=l177 lab=wh}
C {lab_pin.sym} 1620 1030 0 0 {name=l178 lab=kdh1}
C {lab_pin.sym} 1620 1000 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l180 lab=pl}
T {2 fins: pull-down on the slow pl ramp} 1640 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2000 1000 0 0 {name=N46 nfin=1 l=20n}
C {lab_pin.sym} 2020 970 0 0 {name=l181 lab=kdh0}
C {lab_pin.sym} 2020 1030 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1980 1000 0 0 {name=l184 lab=trim0}
T {1 fins: binary-weighted trim switch, bit 0} 2040 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2400 1000 0 0 {name=N47 nfin=1 l=20n}
C {lab_pin.sym} 2420 970 0 0 {name=l185 lab=wh}
C {lab_pin.sym} 2420 1030 0 0 {name=l186 lab=kdh0}
C {lab_pin.sym} 2420 1000 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2380 1000 0 0 {name=l188 lab=pl}
T {1 fins: pull-down on the slow pl ramp} 2440 940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 1000 0 0 {name=N48 nfin=14 l=20n}
C {lab_pin.sym} 2820 970 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 2820 1030 0 0 {name=l190 lab=wh}
C {lab_pin.sym} 2820 1000 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2780 1000 0 0 {name=l192 lab=pl}
T {14 fins: fixed pull-up, the legs move the trip point on the ramp against it} 2840 940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 1200 0 0 {name=N49 nfin=3 l=20n}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l194 lab=kulb}
C {lab_pin.sym} 20 1200 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l196 lab=vss}
T {3 fins: always-on leg, one more than h so that code 16 is balanced} 40 1140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 1200 0 0 {name=N50 nfin=3 l=20n}
C {lab_pin.sym} 420 1170 0 0 {name=l197 lab=kulb}
C {lab_pin.sym} 420 1230 0 0 {name=l198 lab=yl}
C {lab_pin.sym} 420 1200 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l200 lab=nl}
T {3 fins: pull-up on the slow nl ramp} 440 1140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 1200 0 0 {name=N51 nfin=16 l=20n}
C {lab_pin.sym} 820 1170 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 820 1230 0 0 {name=l202 lab=kul4}
C {lab_pin.sym} 820 1200 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l204 lab=trim4}
T {16 fins: binary-weighted trim switch, bit 4} 840 1140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 1200 0 0 {name=N52 nfin=16 l=20n}
C {lab_pin.sym} 1220 1170 0 0 {name=l205 lab=kul4}
C {lab_pin.sym} 1220 1230 0 0 {name=l206 lab=yl}
C {lab_pin.sym} 1220 1200 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l208 lab=nl}
T {16 fins: pull-up on the slow nl ramp} 1240 1140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1600 1200 0 0 {name=N53 nfin=8 l=20n}
C {lab_pin.sym} 1620 1170 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1620 1230 0 0 {name=l210 lab=kul3}
C {lab_pin.sym} 1620 1200 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l212 lab=trim3}
T {8 fins: binary-weighted trim switch, bit 3} 1640 1140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 1200 0 0 {name=N54 nfin=8 l=20n}
C {lab_pin.sym} 2020 1170 0 0 {name=l213 lab=kul3}
C {lab_pin.sym} 2020 1230 0 0 {name=l214 lab=yl}
C {lab_pin.sym} 2020 1200 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l216 lab=nl}
T {8 fins: pull-up on the slow nl ramp} 2040 1140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2400 1200 0 0 {name=N55 nfin=4 l=20n}
C {lab_pin.sym} 2420 1170 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 2420 1230 0 0 {name=l218 lab=kul2}
C {lab_pin.sym} 2420 1200 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 2380 1200 0 0 {name=l220 lab=trim2}
T {4 fins: binary-weighted trim switch, bit 2} 2440 1140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 1200 0 0 {name=N56 nfin=4 l=20n}
C {lab_pin.sym} 2820 1170 0 0 {name=l221 lab=kul2}
C {lab_pin.sym} 2820 1230 0 0 {name=l222 lab=yl}
C {lab_pin.sym} 2820 1200 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 2780 1200 0 0 {name=l224 lab=nl}
T {4 fins: pull-up on the slow nl ramp} 2840 1140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 1400 0 0 {name=N57 nfin=2 l=20n}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 20 1430 0 0 {name=l226 lab=kul1}
C {lab_pin.sym} 20 1400 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l228 lab=trim1}
T {2 fins: binary-weighted trim switch, bit 1} 40 1340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 1400 0 0 {name=N58 nfin=2 l=20n}
C {lab_pin.sym} 420 1370 0 0 {name=l229 lab=kul1}
C {lab_pin.sym} 420 1430 0 0 {name=l230 lab=yl}
C {lab_pin.sym} 420 1400 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l232 lab=nl}
T {2 fins: pull-up on the slow nl ramp} 440 1340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 1400 0 0 {name=N59 nfin=1 l=20n}
C {lab_pin.sym} 820 1370 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 820 1430 0 0 {name=l234 lab=kul0}
C {lab_pin.sym} 820 1400 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 780 1400 0 0 {name=l236 lab=trim0}
T {1 fins: binary-weighted trim switch, bit 0} 840 1340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 1400 0 0 {name=N60 nfin=1 l=20n}
C {lab_pin.sym} 1220 1370 0 0 {name=l237 lab=kul0}
C {lab_pin.sym} 1220 1430 0 0 {name=l238 lab=yl}
C {lab_pin.sym} 1220 1400 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l240 lab=nl}
T {1 fins: pull-up on the slow nl ramp} 1240 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 1400 0 0 {name=N61 nfin=14 l=20n}
C {lab_pin.sym} 1620 1370 0 0 {name=l241 lab=yl}
C {lab_pin.sym} 1620 1430 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 1620 1400 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=l244 lab=nl}
T {14 fins: fixed pull-down, the legs move the trip point on the ramp against it} 1640 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2000 1400 0 0 {name=N62 nfin=3 l=20n}
C {lab_pin.sym} 2020 1370 0 0 {name=l245 lab=kdlb}
C {lab_pin.sym} 2020 1430 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 2020 1400 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1980 1400 0 0 {name=l248 lab=vdd}
T {3 fins: always-on leg, one more than h so that code 16 is balanced} 2040 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2400 1400 0 0 {name=N63 nfin=3 l=20n}
C {lab_pin.sym} 2420 1370 0 0 {name=l249 lab=wl}
C {lab_pin.sym} 2420 1430 0 0 {name=l250 lab=kdlb}
C {lab_pin.sym} 2420 1400 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 2380 1400 0 0 {name=l252 lab=ph}
T {3 fins: pull-down on the slow ph ramp} 2440 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 1400 0 0 {name=N64 nfin=16 l=20n}
C {lab_pin.sym} 2820 1370 0 0 {name=l253 lab=kdl4}
C {lab_pin.sym} 2820 1430 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 2820 1400 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2780 1400 0 0 {name=l256 lab=trimb4}
T {16 fins: binary-weighted trim switch, bit 4} 2840 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 1600 0 0 {name=N65 nfin=16 l=20n}
C {lab_pin.sym} 20 1570 0 0 {name=l257 lab=wl}
C {lab_pin.sym} 20 1630 0 0 {name=l258 lab=kdl4}
C {lab_pin.sym} 20 1600 0 0 {name=l259 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l260 lab=ph}
T {16 fins: pull-down on the slow ph ramp} 40 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 1600 0 0 {name=N66 nfin=8 l=20n}
C {lab_pin.sym} 420 1570 0 0 {name=l261 lab=kdl3}
C {lab_pin.sym} 420 1630 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 380 1600 0 0 {name=l264 lab=trimb3}
T {8 fins: binary-weighted trim switch, bit 3} 440 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 1600 0 0 {name=N67 nfin=8 l=20n}
C {lab_pin.sym} 820 1570 0 0 {name=l265 lab=wl}
C {lab_pin.sym} 820 1630 0 0 {name=l266 lab=kdl3}
C {lab_pin.sym} 820 1600 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 780 1600 0 0 {name=l268 lab=ph}
T {8 fins: pull-down on the slow ph ramp} 840 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 1600 0 0 {name=N68 nfin=4 l=20n}
C {lab_pin.sym} 1220 1570 0 0 {name=l269 lab=kdl2}
C {lab_pin.sym} 1220 1630 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l272 lab=trimb2}
T {4 fins: binary-weighted trim switch, bit 2} 1240 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 1600 0 0 {name=N69 nfin=4 l=20n}
C {lab_pin.sym} 1620 1570 0 0 {name=l273 lab=wl}
C {lab_pin.sym} 1620 1630 0 0 {name=l274 lab=kdl2}
C {lab_pin.sym} 1620 1600 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1580 1600 0 0 {name=l276 lab=ph}
T {4 fins: pull-down on the slow ph ramp} 1640 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2000 1600 0 0 {name=N70 nfin=2 l=20n}
C {lab_pin.sym} 2020 1570 0 0 {name=l277 lab=kdl1}
C {lab_pin.sym} 2020 1630 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 2020 1600 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1980 1600 0 0 {name=l280 lab=trimb1}
T {2 fins: binary-weighted trim switch, bit 1} 2040 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2400 1600 0 0 {name=N71 nfin=2 l=20n}
C {lab_pin.sym} 2420 1570 0 0 {name=l281 lab=wl}
C {lab_pin.sym} 2420 1630 0 0 {name=l282 lab=kdl1}
C {lab_pin.sym} 2420 1600 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 2380 1600 0 0 {name=l284 lab=ph}
T {2 fins: pull-down on the slow ph ramp} 2440 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 1600 0 0 {name=N72 nfin=1 l=20n}
C {lab_pin.sym} 2820 1570 0 0 {name=l285 lab=kdl0}
C {lab_pin.sym} 2820 1630 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 2820 1600 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 2780 1600 0 0 {name=l288 lab=trimb0}
T {1 fins: binary-weighted trim switch, bit 0} 2840 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 1800 0 0 {name=N73 nfin=1 l=20n}
C {lab_pin.sym} 20 1770 0 0 {name=l289 lab=wl}
C {lab_pin.sym} 20 1830 0 0 {name=l290 lab=kdl0}
C {lab_pin.sym} 20 1800 0 0 {name=l291 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l292 lab=ph}
T {1 fins: pull-down on the slow ph ramp} 40 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 1800 0 0 {name=N74 nfin=14 l=20n}
C {lab_pin.sym} 420 1770 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 420 1830 0 0 {name=l294 lab=wl}
C {lab_pin.sym} 420 1800 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 380 1800 0 0 {name=l296 lab=ph}
T {14 fins: fixed pull-up, the legs move the trip point on the ramp against it} 440 1740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 1800 0 0 {name=N75 nfin=2 l=20n}
C {lab_pin.sym} 820 1770 0 0 {name=l297 lab=ybh}
C {lab_pin.sym} 820 1830 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 780 1800 0 0 {name=l300 lab=yh}
T {2 fins: inverts yh so that both paths fall} 840 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 1800 0 0 {name=N76 nfin=2 l=20n}
C {lab_pin.sym} 1220 1770 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 1220 1830 0 0 {name=l302 lab=ybh}
C {lab_pin.sym} 1220 1800 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l304 lab=yh}
T {2 fins: restores ybh high in reset} 1240 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1600 1800 0 0 {name=N77 nfin=3 l=20n}
C {lab_pin.sym} 1620 1770 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 1620 1830 0 0 {name=l306 lab=kohb}
C {lab_pin.sym} 1620 1800 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 1580 1800 0 0 {name=l308 lab=vss}
T {3 fins: always-on output leg, keeps out_h rising within the evaluation at code 0 or 31} 1640 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 1800 0 0 {name=N78 nfin=3 l=20n}
C {lab_pin.sym} 2020 1770 0 0 {name=l309 lab=kohb}
C {lab_pin.sym} 2020 1830 0 0 {name=l310 lab=out_h}
C {lab_pin.sym} 2020 1800 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 1980 1800 0 0 {name=l312 lab=ybh}
T {3 fins: n-path pull-up of out_h, trimmed} 2040 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2400 1800 0 0 {name=N79 nfin=3 l=20n}
C {lab_pin.sym} 2420 1770 0 0 {name=l313 lab=kohb}
C {lab_pin.sym} 2420 1830 0 0 {name=l314 lab=out_h}
C {lab_pin.sym} 2420 1800 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 2380 1800 0 0 {name=l316 lab=wh}
T {3 fins: p-path pull-up of out_h, trimmed} 2440 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 1800 0 0 {name=N80 nfin=16 l=20n}
C {lab_pin.sym} 2820 1770 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 2820 1830 0 0 {name=l318 lab=koh4}
C {lab_pin.sym} 2820 1800 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 2780 1800 0 0 {name=l320 lab=trimb4}
T {16 fins: binary-weighted output trim switch, bit 4} 2840 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 2000 0 0 {name=N81 nfin=16 l=20n}
C {lab_pin.sym} 20 1970 0 0 {name=l321 lab=koh4}
C {lab_pin.sym} 20 2030 0 0 {name=l322 lab=out_h}
C {lab_pin.sym} 20 2000 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l324 lab=ybh}
T {16 fins: n-path pull-up of out_h, trimmed} 40 1940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 2000 0 0 {name=N82 nfin=16 l=20n}
C {lab_pin.sym} 420 1970 0 0 {name=l325 lab=koh4}
C {lab_pin.sym} 420 2030 0 0 {name=l326 lab=out_h}
C {lab_pin.sym} 420 2000 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 380 2000 0 0 {name=l328 lab=wh}
T {16 fins: p-path pull-up of out_h, trimmed} 440 1940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 2000 0 0 {name=N83 nfin=8 l=20n}
C {lab_pin.sym} 820 1970 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 820 2030 0 0 {name=l330 lab=koh3}
C {lab_pin.sym} 820 2000 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 780 2000 0 0 {name=l332 lab=trimb3}
T {8 fins: binary-weighted output trim switch, bit 3} 840 1940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 2000 0 0 {name=N84 nfin=8 l=20n}
C {lab_pin.sym} 1220 1970 0 0 {name=l333 lab=koh3}
C {lab_pin.sym} 1220 2030 0 0 {name=l334 lab=out_h}
C {lab_pin.sym} 1220 2000 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 1180 2000 0 0 {name=l336 lab=ybh}
T {8 fins: n-path pull-up of out_h, trimmed} 1240 1940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1600 2000 0 0 {name=N85 nfin=8 l=20n}
C {lab_pin.sym} 1620 1970 0 0 {name=l337 lab=koh3}
C {lab_pin.sym} 1620 2030 0 0 {name=l338 lab=out_h}
C {lab_pin.sym} 1620 2000 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 1580 2000 0 0 {name=l340 lab=wh}
T {8 fins: p-path pull-up of out_h, trimmed} 1640 1940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 2000 0 0 {name=N86 nfin=4 l=20n}
C {lab_pin.sym} 2020 1970 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 2020 2030 0 0 {name=l342 lab=koh2}
C {lab_pin.sym} 2020 2000 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 1980 2000 0 0 {name=l344 lab=trimb2}
T {4 fins: binary-weighted output trim switch, bit 2} 2040 1940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2400 2000 0 0 {name=N87 nfin=4 l=20n}
C {lab_pin.sym} 2420 1970 0 0 {name=l345 lab=koh2}
C {lab_pin.sym} 2420 2030 0 0 {name=l346 lab=out_h}
C {lab_pin.sym} 2420 2000 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 2380 2000 0 0 {name=l348 lab=ybh}
T {4 fins: n-path pull-up of out_h, trimmed} 2440 1940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 2000 0 0 {name=N88 nfin=4 l=20n}
C {lab_pin.sym} 2820 1970 0 0 {name=l349 lab=koh2}
C {lab_pin.sym} 2820 2030 0 0 {name=l350 lab=out_h}
C {lab_pin.sym} 2820 2000 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 2780 2000 0 0 {name=l352 lab=wh}
T {4 fins: p-path pull-up of out_h, trimmed} 2840 1940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 2200 0 0 {name=N89 nfin=2 l=20n}
C {lab_pin.sym} 20 2170 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 20 2230 0 0 {name=l354 lab=koh1}
C {lab_pin.sym} 20 2200 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l356 lab=trimb1}
T {2 fins: binary-weighted output trim switch, bit 1} 40 2140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 2200 0 0 {name=N90 nfin=2 l=20n}
C {lab_pin.sym} 420 2170 0 0 {name=l357 lab=koh1}
C {lab_pin.sym} 420 2230 0 0 {name=l358 lab=out_h}
C {lab_pin.sym} 420 2200 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 380 2200 0 0 {name=l360 lab=ybh}
T {2 fins: n-path pull-up of out_h, trimmed} 440 2140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 2200 0 0 {name=N91 nfin=2 l=20n}
C {lab_pin.sym} 820 2170 0 0 {name=l361 lab=koh1}
C {lab_pin.sym} 820 2230 0 0 {name=l362 lab=out_h}
C {lab_pin.sym} 820 2200 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 780 2200 0 0 {name=l364 lab=wh}
T {2 fins: p-path pull-up of out_h, trimmed} 840 2140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 2200 0 0 {name=N92 nfin=1 l=20n}
C {lab_pin.sym} 1220 2170 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 1220 2230 0 0 {name=l366 lab=koh0}
C {lab_pin.sym} 1220 2200 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 1180 2200 0 0 {name=l368 lab=trimb0}
T {1 fins: binary-weighted output trim switch, bit 0} 1240 2140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1600 2200 0 0 {name=N93 nfin=1 l=20n}
C {lab_pin.sym} 1620 2170 0 0 {name=l369 lab=koh0}
C {lab_pin.sym} 1620 2230 0 0 {name=l370 lab=out_h}
C {lab_pin.sym} 1620 2200 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 1580 2200 0 0 {name=l372 lab=ybh}
T {1 fins: n-path pull-up of out_h, trimmed} 1640 2140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 2200 0 0 {name=N94 nfin=1 l=20n}
C {lab_pin.sym} 2020 2170 0 0 {name=l373 lab=koh0}
C {lab_pin.sym} 2020 2230 0 0 {name=l374 lab=out_h}
C {lab_pin.sym} 2020 2200 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 1980 2200 0 0 {name=l376 lab=wh}
T {1 fins: p-path pull-up of out_h, trimmed} 2040 2140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2400 2200 0 0 {name=N95 nfin=4 l=20n}
C {lab_pin.sym} 2420 2170 0 0 {name=l377 lab=out_h}
C {lab_pin.sym} 2420 2230 0 0 {name=l378 lab=sh}
C {lab_pin.sym} 2420 2200 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 2380 2200 0 0 {name=l380 lab=ybh}
T {4 fins: pulls out_h low at the start of reset} 2440 2140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 2200 0 0 {name=N96 nfin=4 l=20n}
C {lab_pin.sym} 2820 2170 0 0 {name=l381 lab=sh}
C {lab_pin.sym} 2820 2230 0 0 {name=l382 lab=vss}
C {lab_pin.sym} 2820 2200 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 2780 2200 0 0 {name=l384 lab=wh}
T {4 fins: series with the reset pull-down} 2840 2140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 2400 0 0 {name=N97 nfin=2 l=20n}
C {lab_pin.sym} 20 2370 0 0 {name=l385 lab=ybl}
C {lab_pin.sym} 20 2430 0 0 {name=l386 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l387 lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l388 lab=yl}
T {2 fins: inverts yl so that both paths fall} 40 2340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 2400 0 0 {name=N98 nfin=2 l=20n}
C {lab_pin.sym} 420 2370 0 0 {name=l389 lab=vdd}
C {lab_pin.sym} 420 2430 0 0 {name=l390 lab=ybl}
C {lab_pin.sym} 420 2400 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 380 2400 0 0 {name=l392 lab=yl}
T {2 fins: restores ybl high in reset} 440 2340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 2400 0 0 {name=N99 nfin=3 l=20n}
C {lab_pin.sym} 820 2370 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} 820 2430 0 0 {name=l394 lab=kolb}
C {lab_pin.sym} 820 2400 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 780 2400 0 0 {name=l396 lab=vss}
T {3 fins: always-on output leg, keeps out_l rising within the evaluation at code 0 or 31} 840 2340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 2400 0 0 {name=N100 nfin=3 l=20n}
C {lab_pin.sym} 1220 2370 0 0 {name=l397 lab=kolb}
C {lab_pin.sym} 1220 2430 0 0 {name=l398 lab=out_l}
C {lab_pin.sym} 1220 2400 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 1180 2400 0 0 {name=l400 lab=ybl}
T {3 fins: n-path pull-up of out_l, trimmed} 1240 2340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1600 2400 0 0 {name=N101 nfin=3 l=20n}
C {lab_pin.sym} 1620 2370 0 0 {name=l401 lab=kolb}
C {lab_pin.sym} 1620 2430 0 0 {name=l402 lab=out_l}
C {lab_pin.sym} 1620 2400 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 1580 2400 0 0 {name=l404 lab=wl}
T {3 fins: p-path pull-up of out_l, trimmed} 1640 2340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 2400 0 0 {name=N102 nfin=16 l=20n}
C {lab_pin.sym} 2020 2370 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} 2020 2430 0 0 {name=l406 lab=kol4}
C {lab_pin.sym} 2020 2400 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 1980 2400 0 0 {name=l408 lab=trim4}
T {16 fins: binary-weighted output trim switch, bit 4} 2040 2340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2400 2400 0 0 {name=N103 nfin=16 l=20n}
C {lab_pin.sym} 2420 2370 0 0 {name=l409 lab=kol4}
C {lab_pin.sym} 2420 2430 0 0 {name=l410 lab=out_l}
C {lab_pin.sym} 2420 2400 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 2380 2400 0 0 {name=l412 lab=ybl}
T {16 fins: n-path pull-up of out_l, trimmed} 2440 2340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 2400 0 0 {name=N104 nfin=16 l=20n}
C {lab_pin.sym} 2820 2370 0 0 {name=l413 lab=kol4}
C {lab_pin.sym} 2820 2430 0 0 {name=l414 lab=out_l}
C {lab_pin.sym} 2820 2400 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 2780 2400 0 0 {name=l416 lab=wl}
T {16 fins: p-path pull-up of out_l, trimmed} 2840 2340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 2600 0 0 {name=N105 nfin=8 l=20n}
C {lab_pin.sym} 20 2570 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 20 2630 0 0 {name=l418 lab=kol3}
C {lab_pin.sym} 20 2600 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l420 lab=trim3}
T {8 fins: binary-weighted output trim switch, bit 3} 40 2540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 2600 0 0 {name=N106 nfin=8 l=20n}
C {lab_pin.sym} 420 2570 0 0 {name=l421 lab=kol3}
C {lab_pin.sym} 420 2630 0 0 {name=l422 lab=out_l}
C {lab_pin.sym} 420 2600 0 0 {name=l423 lab=vdd}
C {lab_pin.sym} 380 2600 0 0 {name=l424 lab=ybl}
T {8 fins: n-path pull-up of out_l, trimmed} 440 2540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 2600 0 0 {name=N107 nfin=8 l=20n}
C {lab_pin.sym} 820 2570 0 0 {name=l425 lab=kol3}
C {lab_pin.sym} 820 2630 0 0 {name=l426 lab=out_l}
C {lab_pin.sym} 820 2600 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 780 2600 0 0 {name=l428 lab=wl}
T {8 fins: p-path pull-up of out_l, trimmed} 840 2540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 2600 0 0 {name=N108 nfin=4 l=20n}
C {lab_pin.sym} 1220 2570 0 0 {name=l429 lab=vdd}
C {lab_pin.sym} 1220 2630 0 0 {name=l430 lab=kol2}
C {lab_pin.sym} 1220 2600 0 0 {name=l431 lab=vdd}
C {lab_pin.sym} 1180 2600 0 0 {name=l432 lab=trim2}
T {4 fins: binary-weighted output trim switch, bit 2} 1240 2540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1600 2600 0 0 {name=N109 nfin=4 l=20n}
C {lab_pin.sym} 1620 2570 0 0 {name=l433 lab=kol2}
C {lab_pin.sym} 1620 2630 0 0 {name=l434 lab=out_l}
C {lab_pin.sym} 1620 2600 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 1580 2600 0 0 {name=l436 lab=ybl}
T {4 fins: n-path pull-up of out_l, trimmed} 1640 2540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 2600 0 0 {name=N110 nfin=4 l=20n}
C {lab_pin.sym} 2020 2570 0 0 {name=l437 lab=kol2}
C {lab_pin.sym} 2020 2630 0 0 {name=l438 lab=out_l}
C {lab_pin.sym} 2020 2600 0 0 {name=l439 lab=vdd}
C {lab_pin.sym} 1980 2600 0 0 {name=l440 lab=wl}
T {4 fins: p-path pull-up of out_l, trimmed} 2040 2540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2400 2600 0 0 {name=N111 nfin=2 l=20n}
C {lab_pin.sym} 2420 2570 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} 2420 2630 0 0 {name=l442 lab=kol1}
C {lab_pin.sym} 2420 2600 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 2380 2600 0 0 {name=l444 lab=trim1}
T {2 fins: binary-weighted output trim switch, bit 1} 2440 2540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 2600 0 0 {name=N112 nfin=2 l=20n}
C {lab_pin.sym} 2820 2570 0 0 {name=l445 lab=kol1}
C {lab_pin.sym} 2820 2630 0 0 {name=l446 lab=out_l}
C {lab_pin.sym} 2820 2600 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 2780 2600 0 0 {name=l448 lab=ybl}
T {2 fins: n-path pull-up of out_l, trimmed} 2840 2540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 2800 0 0 {name=N113 nfin=2 l=20n}
C {lab_pin.sym} 20 2770 0 0 {name=l449 lab=kol1}
C {lab_pin.sym} 20 2830 0 0 {name=l450 lab=out_l}
C {lab_pin.sym} 20 2800 0 0 {name=l451 lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=l452 lab=wl}
T {2 fins: p-path pull-up of out_l, trimmed} 40 2740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 2800 0 0 {name=N114 nfin=1 l=20n}
C {lab_pin.sym} 420 2770 0 0 {name=l453 lab=vdd}
C {lab_pin.sym} 420 2830 0 0 {name=l454 lab=kol0}
C {lab_pin.sym} 420 2800 0 0 {name=l455 lab=vdd}
C {lab_pin.sym} 380 2800 0 0 {name=l456 lab=trim0}
T {1 fins: binary-weighted output trim switch, bit 0} 440 2740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 2800 0 0 {name=N115 nfin=1 l=20n}
C {lab_pin.sym} 820 2770 0 0 {name=l457 lab=kol0}
C {lab_pin.sym} 820 2830 0 0 {name=l458 lab=out_l}
C {lab_pin.sym} 820 2800 0 0 {name=l459 lab=vdd}
C {lab_pin.sym} 780 2800 0 0 {name=l460 lab=ybl}
T {1 fins: n-path pull-up of out_l, trimmed} 840 2740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 2800 0 0 {name=N116 nfin=1 l=20n}
C {lab_pin.sym} 1220 2770 0 0 {name=l461 lab=kol0}
C {lab_pin.sym} 1220 2830 0 0 {name=l462 lab=out_l}
C {lab_pin.sym} 1220 2800 0 0 {name=l463 lab=vdd}
C {lab_pin.sym} 1180 2800 0 0 {name=l464 lab=wl}
T {1 fins: p-path pull-up of out_l, trimmed} 1240 2740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 2800 0 0 {name=N117 nfin=4 l=20n}
C {lab_pin.sym} 1620 2770 0 0 {name=l465 lab=out_l}
C {lab_pin.sym} 1620 2830 0 0 {name=l466 lab=sl}
C {lab_pin.sym} 1620 2800 0 0 {name=l467 lab=vss}
C {lab_pin.sym} 1580 2800 0 0 {name=l468 lab=ybl}
T {4 fins: pulls out_l low at the start of reset} 1640 2740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2000 2800 0 0 {name=N118 nfin=4 l=20n}
C {lab_pin.sym} 2020 2770 0 0 {name=l469 lab=sl}
C {lab_pin.sym} 2020 2830 0 0 {name=l470 lab=vss}
C {lab_pin.sym} 2020 2800 0 0 {name=l471 lab=vss}
C {lab_pin.sym} 1980 2800 0 0 {name=l472 lab=wl}
T {4 fins: series with the reset pull-down} 2040 2740 0 0 0.15 0.15 {}
