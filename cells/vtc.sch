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
C {nmos_lvt.sym} 0 0 0 0 {name=N1 nfin=6 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=clk}
T {6 fins: local clock complement for the p tail, the window and the shift} 40 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 0 0 0 {name=N2 nfin=8 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=clk}
T {8 fins: clkb fall starts the p evaluation, its rise opens the window} 440 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 0 0 0 {name=N3 nfin=1 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=nh}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=clk}
T {1 fin: precharges nh within the reset} 840 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 0 0 0 {name=N4 nfin=1 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=nl}
C {lab_pin.sym} 1220 0 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=clk}
T {1 fin: precharges nl within the reset} 1240 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 0 0 0 {name=N5 nfin=14 l=20n}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=nh}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=ntail}
C {lab_pin.sym} 1620 0 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=in}
T {14 fins: wide pair in weak inversion: gm/I and so the gain} 1640 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2000 0 0 0 {name=N6 nfin=14 l=20n}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=nl}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=ntail}
C {lab_pin.sym} 2020 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l24 lab=sref}
T {14 fins: matches the input device} 2040 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2400 0 0 0 {name=N7 nfin=3 l=20n}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=ntail}
C {lab_pin.sym} 2420 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l28 lab=clk}
T {3 fins: tail that limits the pair current: sets the ramp time} 2440 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 0 0 0 {name=N8 nfin=1 l=20n}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=ph}
C {lab_pin.sym} 2820 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l32 lab=clkb}
T {1 fin: discharges ph within the reset} 2840 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 200 0 0 {name=N9 nfin=1 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=pl}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=clkb}
T {1 fin: discharges pl within the reset} 40 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 200 0 0 {name=N10 nfin=4 l=20n}
C {lab_pin.sym} 420 170 0 0 {name=l37 lab=ptail}
C {lab_pin.sym} 420 230 0 0 {name=l38 lab=ph}
C {lab_pin.sym} 420 200 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l40 lab=in}
T {4 fins: p pair, strong at low inputs where the n pair saturates} 440 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 200 0 0 {name=N11 nfin=4 l=20n}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=ptail}
C {lab_pin.sym} 820 230 0 0 {name=l42 lab=pl}
C {lab_pin.sym} 820 200 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l44 lab=sref}
T {4 fins: matches the p input device} 840 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 200 0 0 {name=N12 nfin=2 l=20n}
C {lab_pin.sym} 1220 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l46 lab=ptail}
C {lab_pin.sym} 1220 200 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l48 lab=clkb}
T {2 fins: tail that keeps the p edge behind the n edge within 60 mV} 1240 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 200 0 0 {name=N13 nfin=1 l=20n}
C {lab_pin.sym} 1620 170 0 0 {name=l49 lab=wh}
C {lab_pin.sym} 1620 230 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l52 lab=pl}
T {1 fin: load on pl equal to that on ph} 1640 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 200 0 0 {name=N14 nfin=1 l=20n}
C {lab_pin.sym} 2020 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2020 230 0 0 {name=l54 lab=wh}
C {lab_pin.sym} 2020 200 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l56 lab=pl}
T {1 fin: load on pl equal to that on ph} 2040 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2400 200 0 0 {name=N15 nfin=1 l=20n}
C {lab_pin.sym} 2420 170 0 0 {name=l57 lab=wl}
C {lab_pin.sym} 2420 230 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l60 lab=ph}
T {1 fin: turns the rising ph into a falling edge for the nand, the transition-direction aligner} 2440 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 200 0 0 {name=N16 nfin=1 l=20n}
C {lab_pin.sym} 2820 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2820 230 0 0 {name=l62 lab=wl}
C {lab_pin.sym} 2820 200 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2780 200 0 0 {name=l64 lab=ph}
T {1 fin: restores wl in the reset} 2840 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 400 0 0 {name=N17 nfin=1 l=20n}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l66 lab=timer}
C {lab_pin.sym} 20 400 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l68 lab=clk}
T {1 fin: precharges the timer node} 40 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 400 0 0 {name=N18 nfin=1 l=20n}
C {lab_pin.sym} 420 370 0 0 {name=l69 lab=timer}
C {lab_pin.sym} 420 430 0 0 {name=l70 lab=tstack}
C {lab_pin.sym} 420 400 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l72 lab=clk}
T {1 fin: stacked full-drive discharge, nearly flat over the corners} 440 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 400 0 0 {name=N19 nfin=1 l=20n}
C {lab_pin.sym} 820 370 0 0 {name=l73 lab=tstack}
C {lab_pin.sym} 820 430 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l76 lab=clk}
T {1 fin: second device of the stack} 840 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 400 0 0 {name=N20 nfin=22 l=20n}
C {lab_pin.sym} 1220 370 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1220 430 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l80 lab=timer}
T {22 fins: MOS-gate load that sets the clamp time} 1240 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 400 0 0 {name=N21 nfin=3 l=20n}
C {lab_pin.sym} 1620 370 0 0 {name=l81 lab=clamp}
C {lab_pin.sym} 1620 430 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l84 lab=timer}
T {3 fins: sharpens the slow timer ramp} 1640 340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 400 0 0 {name=N22 nfin=3 l=20n}
C {lab_pin.sym} 2020 370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2020 430 0 0 {name=l86 lab=clamp}
C {lab_pin.sym} 2020 400 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l88 lab=timer}
T {3 fins: drives both clamp devices} 2040 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2400 400 0 0 {name=N23 nfin=3 l=20n}
C {lab_pin.sym} 2420 370 0 0 {name=l89 lab=nh}
C {lab_pin.sym} 2420 430 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2380 400 0 0 {name=l92 lab=clamp}
T {3 fins: ends a late nh ramp, so the later edge never passes the hold} 2440 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 400 0 0 {name=N24 nfin=3 l=20n}
C {lab_pin.sym} 2820 370 0 0 {name=l93 lab=nl}
C {lab_pin.sym} 2820 430 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2820 400 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2780 400 0 0 {name=l96 lab=clamp}
T {3 fins: ends a late nl ramp} 2840 340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 600 0 0 {name=N25 nfin=4 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l98 lab=out_h}
C {lab_pin.sym} 20 600 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l100 lab=nh}
T {4 fins: rising out_h on the falling nh, drives the dfe input} 40 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 600 0 0 {name=N26 nfin=2 l=20n}
C {lab_pin.sym} 420 570 0 0 {name=l101 lab=lock_h}
C {lab_pin.sym} 420 630 0 0 {name=l102 lab=out_h}
C {lab_pin.sym} 420 600 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l104 lab=wh}
T {2 fins: rising out_h from the p path, which sets the earlier edge above about +60 mV} 440 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 600 0 0 {name=N27 nfin=3 l=20n}
C {lab_pin.sym} 820 570 0 0 {name=l105 lab=out_h}
C {lab_pin.sym} 820 630 0 0 {name=l106 lab=stack_h}
C {lab_pin.sym} 820 600 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l108 lab=nh}
T {3 fins: resets out_h, stacked with the p path} 840 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 600 0 0 {name=N28 nfin=3 l=20n}
C {lab_pin.sym} 1220 570 0 0 {name=l109 lab=stack_h}
C {lab_pin.sym} 1220 630 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l112 lab=wh}
T {3 fins: second device of the reset stack} 1240 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1600 600 0 0 {name=N29 nfin=4 l=20n}
C {lab_pin.sym} 1620 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1620 630 0 0 {name=l114 lab=out_l}
C {lab_pin.sym} 1620 600 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l116 lab=nl}
T {4 fins: rising out_l on the falling nl, drives the dfe input} 1640 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 600 0 0 {name=N30 nfin=2 l=20n}
C {lab_pin.sym} 2020 570 0 0 {name=l117 lab=lock_l}
C {lab_pin.sym} 2020 630 0 0 {name=l118 lab=out_l}
C {lab_pin.sym} 2020 600 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l120 lab=wl}
T {2 fins: rising out_l from the p path, which sets the earlier edge below about -60 mV} 2040 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2400 600 0 0 {name=N31 nfin=3 l=20n}
C {lab_pin.sym} 2420 570 0 0 {name=l121 lab=out_l}
C {lab_pin.sym} 2420 630 0 0 {name=l122 lab=stack_l}
C {lab_pin.sym} 2420 600 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2380 600 0 0 {name=l124 lab=nl}
T {3 fins: resets out_l, stacked with the p path} 2440 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 600 0 0 {name=N32 nfin=3 l=20n}
C {lab_pin.sym} 2820 570 0 0 {name=l125 lab=stack_l}
C {lab_pin.sym} 2820 630 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2820 600 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2780 600 0 0 {name=l128 lab=wl}
T {3 fins: second device of the reset stack} 2840 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 800 0 0 {name=N33 nfin=2 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=delay2}
C {lab_pin.sym} 20 830 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l131 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l132 lab=clkb}
T {2 fins: window delay stage} 40 740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 800 0 0 {name=N34 nfin=2 l=20n}
C {lab_pin.sym} 420 770 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 420 830 0 0 {name=l134 lab=delay2}
C {lab_pin.sym} 420 800 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l136 lab=clkb}
T {2 fins: window delay stage} 440 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 800 0 0 {name=N35 nfin=2 l=20n}
C {lab_pin.sym} 820 770 0 0 {name=l137 lab=delay3}
C {lab_pin.sym} 820 830 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l140 lab=delay2}
T {2 fins: delay stage ahead of the window's end} 840 740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 800 0 0 {name=N36 nfin=2 l=20n}
C {lab_pin.sym} 1220 770 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1220 830 0 0 {name=l142 lab=delay3}
C {lab_pin.sym} 1220 800 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l144 lab=delay2}
T {2 fins: delay stage ahead of the window's end} 1240 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 800 0 0 {name=N37 nfin=2 l=20n}
C {lab_pin.sym} 1620 770 0 0 {name=l145 lab=delay4}
C {lab_pin.sym} 1620 830 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l148 lab=delay3}
T {2 fins: window delay stage} 1640 740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 800 0 0 {name=N38 nfin=2 l=20n}
C {lab_pin.sym} 2020 770 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 2020 830 0 0 {name=l150 lab=delay4}
C {lab_pin.sym} 2020 800 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1980 800 0 0 {name=l152 lab=delay3}
T {2 fins: window delay stage} 2040 740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2400 800 0 0 {name=N39 nfin=2 l=20n}
C {lab_pin.sym} 2420 770 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2420 830 0 0 {name=l154 lab=lock_h}
C {lab_pin.sym} 2420 800 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 2380 800 0 0 {name=l156 lab=out_l}
T {2 fins: lockout, once out_l has risen the p path can no longer raise out_h} 2440 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 800 0 0 {name=N40 nfin=2 l=20n}
C {lab_pin.sym} 2820 770 0 0 {name=l157 lab=delay5}
C {lab_pin.sym} 2820 830 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2820 800 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2780 800 0 0 {name=l160 lab=delay4}
T {2 fins: window delay stage} 2840 740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 1000 0 0 {name=N41 nfin=2 l=20n}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l162 lab=delay5}
C {lab_pin.sym} 20 1000 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l164 lab=delay4}
T {2 fins: window delay stage} 40 940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 1000 0 0 {name=N42 nfin=2 l=20n}
C {lab_pin.sym} 420 970 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 420 1030 0 0 {name=l166 lab=lock_l}
C {lab_pin.sym} 420 1000 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l168 lab=out_h}
T {2 fins: lockout, once out_h has risen the p path can no longer raise out_l} 440 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 1000 0 0 {name=N43 nfin=2 l=20n}
C {lab_pin.sym} 820 970 0 0 {name=l169 lab=delay6}
C {lab_pin.sym} 820 1030 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l172 lab=delay5}
T {2 fins: window delay stage} 840 940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 1000 0 0 {name=N44 nfin=2 l=20n}
C {lab_pin.sym} 1220 970 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1220 1030 0 0 {name=l174 lab=delay6}
C {lab_pin.sym} 1220 1000 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l176 lab=delay5}
T {2 fins: window delay stage} 1240 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 1000 0 0 {name=N45 nfin=4 l=20n}
C {lab_pin.sym} 1620 970 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1620 1030 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l180 lab=delay7}
T {4 fins: MOS-gate load that holds the trim shift until the window has closed} 1640 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2000 1000 0 0 {name=N46 nfin=4 l=20n}
C {lab_pin.sym} 2020 970 0 0 {name=l181 lab=delay7}
C {lab_pin.sym} 2020 1030 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1980 1000 0 0 {name=l184 lab=delay6}
T {4 fins: delays the trim shift past the end of the window} 2040 940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2400 1000 0 0 {name=N47 nfin=4 l=20n}
C {lab_pin.sym} 2420 970 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 2420 1030 0 0 {name=l186 lab=delay7}
C {lab_pin.sym} 2420 1000 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2380 1000 0 0 {name=l188 lab=delay6}
T {4 fins: delays the trim shift past the end of the window} 2440 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 1000 0 0 {name=N48 nfin=8 l=20n}
C {lab_pin.sym} 2820 970 0 0 {name=l189 lab=delay8}
C {lab_pin.sym} 2820 1030 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 2820 1000 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2780 1000 0 0 {name=l192 lab=delay7}
T {8 fins: drives the 16-fin shift gate} 2840 940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 1200 0 0 {name=N49 nfin=8 l=20n}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l194 lab=delay8}
C {lab_pin.sym} 20 1200 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l196 lab=delay7}
T {8 fins: drives the 16-fin shift gate} 40 1140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 1200 0 0 {name=N50 nfin=10 l=20n}
C {lab_pin.sym} 420 1170 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 420 1230 0 0 {name=l198 lab=win_b}
C {lab_pin.sym} 420 1200 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l200 lab=clkb}
T {10 fins: win_b low from the end of the evaluation while delay6 is still high} 440 1140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 1200 0 0 {name=N51 nfin=10 l=20n}
C {lab_pin.sym} 820 1170 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 820 1230 0 0 {name=l202 lab=win_b}
C {lab_pin.sym} 820 1200 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l204 lab=delay6}
T {10 fins: ends the window} 840 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 1200 0 0 {name=N52 nfin=10 l=20n}
C {lab_pin.sym} 1220 1170 0 0 {name=l205 lab=win_b}
C {lab_pin.sym} 1220 1230 0 0 {name=l206 lab=wstack}
C {lab_pin.sym} 1220 1200 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l208 lab=clkb}
T {10 fins: opens the window as the evaluation ends} 1240 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 1200 0 0 {name=N53 nfin=10 l=20n}
C {lab_pin.sym} 1620 1170 0 0 {name=l209 lab=wstack}
C {lab_pin.sym} 1620 1230 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l212 lab=delay6}
T {10 fins: second device of the window stack} 1640 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2000 1200 0 0 {name=N54 nfin=10 l=20n}
C {lab_pin.sym} 2020 1170 0 0 {name=l213 lab=win}
C {lab_pin.sym} 2020 1230 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1980 1200 0 0 {name=l216 lab=win_b}
T {10 fins: gate of the n switch} 2040 1140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2400 1200 0 0 {name=N55 nfin=14 l=20n}
C {lab_pin.sym} 2420 1170 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 2420 1230 0 0 {name=l218 lab=win}
C {lab_pin.sym} 2420 1200 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 2380 1200 0 0 {name=l220 lab=win_b}
T {14 fins: gate of the n switch} 2440 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 1200 0 0 {name=N56 nfin=56 l=20n}
C {lab_pin.sym} 2820 1170 0 0 {name=l221 lab=sref}
C {lab_pin.sym} 2820 1230 0 0 {name=l222 lab=ref}
C {lab_pin.sym} 2820 1200 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2780 1200 0 0 {name=l224 lab=win}
T {56 fins: samples ref onto about 20 fF within the window at ss_cold, wider than the p half so that sref's pedestal is negative like the held node's} 2840 1140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 1400 0 0 {name=N57 nfin=40 l=20n}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=ref}
C {lab_pin.sym} 20 1430 0 0 {name=l226 lab=sref}
C {lab_pin.sym} 20 1400 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l228 lab=win_b}
T {40 fins: p half of the sampling switch, near both thresholds at ss} 40 1340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 1400 0 0 {name=N58 nfin=16 l=20n}
C {lab_pin.sym} 420 1370 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 420 1430 0 0 {name=l230 lab=shift}
C {lab_pin.sym} 420 1400 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l232 lab=clkb}
T {16 fins: shift low from the end of the evaluation until after the window} 440 1340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 1400 0 0 {name=N59 nfin=16 l=20n}
C {lab_pin.sym} 820 1370 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 820 1430 0 0 {name=l234 lab=shift}
C {lab_pin.sym} 820 1400 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 780 1400 0 0 {name=l236 lab=delay8}
T {16 fins: raises shift and the 1.92 fF centring plate after the window, ahead of the evaluation} 840 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 1400 0 0 {name=N60 nfin=16 l=20n}
C {lab_pin.sym} 1220 1370 0 0 {name=l237 lab=shift}
C {lab_pin.sym} 1220 1430 0 0 {name=l238 lab=sstack}
C {lab_pin.sym} 1220 1400 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l240 lab=clkb}
T {16 fins: resets the plates as soon as the evaluation ends} 1240 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 1400 0 0 {name=N61 nfin=16 l=20n}
C {lab_pin.sym} 1620 1370 0 0 {name=l241 lab=sstack}
C {lab_pin.sym} 1620 1430 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 1620 1400 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=l244 lab=delay8}
T {16 fins: second device of the shift stack} 1640 1340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 1400 0 0 {name=N62 nfin=1 l=20n}
C {lab_pin.sym} 2020 1370 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 2020 1430 0 0 {name=l246 lab=dac0}
C {lab_pin.sym} 2020 1400 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1980 1400 0 0 {name=l248 lab=shift}
T {1 fin: plate 0 high while the reference is sampled} 2040 1340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2400 1400 0 0 {name=N63 nfin=1 l=20n}
C {lab_pin.sym} 2420 1370 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 2420 1430 0 0 {name=l250 lab=dac0}
C {lab_pin.sym} 2420 1400 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 2380 1400 0 0 {name=l252 lab=trim0}
T {1 fin: holds plate 0 high while trim0 is low} 2440 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 1400 0 0 {name=N64 nfin=2 l=20n}
C {lab_pin.sym} 2820 1370 0 0 {name=l253 lab=dac0}
C {lab_pin.sym} 2820 1430 0 0 {name=l254 lab=dstack0}
C {lab_pin.sym} 2820 1400 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2780 1400 0 0 {name=l256 lab=shift}
T {2 fins: pulls plate 0 low after the window} 2840 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 1600 0 0 {name=N65 nfin=2 l=20n}
C {lab_pin.sym} 20 1570 0 0 {name=l257 lab=dstack0}
C {lab_pin.sym} 20 1630 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l259 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l260 lab=trim0}
T {2 fins: selects plate 0} 40 1540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 1600 0 0 {name=N66 nfin=2 l=20n}
C {lab_pin.sym} 420 1570 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 420 1630 0 0 {name=l262 lab=dac1}
C {lab_pin.sym} 420 1600 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l264 lab=shift}
T {2 fins: plate 1 high while the reference is sampled} 440 1540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 1600 0 0 {name=N67 nfin=2 l=20n}
C {lab_pin.sym} 820 1570 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 820 1630 0 0 {name=l266 lab=dac1}
C {lab_pin.sym} 820 1600 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 780 1600 0 0 {name=l268 lab=trim1}
T {2 fins: holds plate 1 high while trim1 is low} 840 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 1600 0 0 {name=N68 nfin=2 l=20n}
C {lab_pin.sym} 1220 1570 0 0 {name=l269 lab=dac1}
C {lab_pin.sym} 1220 1630 0 0 {name=l270 lab=dstack1}
C {lab_pin.sym} 1220 1600 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l272 lab=shift}
T {2 fins: pulls the 0.24 fF plate 1 low after the window} 1240 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 1600 0 0 {name=N69 nfin=2 l=20n}
C {lab_pin.sym} 1620 1570 0 0 {name=l273 lab=dstack1}
C {lab_pin.sym} 1620 1630 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 1620 1600 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1580 1600 0 0 {name=l276 lab=trim1}
T {2 fins: selects plate 1} 1640 1540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 1600 0 0 {name=N70 nfin=2 l=20n}
C {lab_pin.sym} 2020 1570 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 2020 1630 0 0 {name=l278 lab=dac2}
C {lab_pin.sym} 2020 1600 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 1980 1600 0 0 {name=l280 lab=shift}
T {2 fins: plate 2 high while the reference is sampled} 2040 1540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2400 1600 0 0 {name=N71 nfin=2 l=20n}
C {lab_pin.sym} 2420 1570 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 2420 1630 0 0 {name=l282 lab=dac2}
C {lab_pin.sym} 2420 1600 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 2380 1600 0 0 {name=l284 lab=trim2}
T {2 fins: holds plate 2 high while trim2 is low} 2440 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 1600 0 0 {name=N72 nfin=3 l=20n}
C {lab_pin.sym} 2820 1570 0 0 {name=l285 lab=dac2}
C {lab_pin.sym} 2820 1630 0 0 {name=l286 lab=dstack2}
C {lab_pin.sym} 2820 1600 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 2780 1600 0 0 {name=l288 lab=shift}
T {3 fins: pulls the 0.48 fF plate 2 low after the window} 2840 1540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 1800 0 0 {name=N73 nfin=3 l=20n}
C {lab_pin.sym} 20 1770 0 0 {name=l289 lab=dstack2}
C {lab_pin.sym} 20 1830 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l291 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l292 lab=trim2}
T {3 fins: selects plate 2} 40 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 1800 0 0 {name=N74 nfin=3 l=20n}
C {lab_pin.sym} 420 1770 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 420 1830 0 0 {name=l294 lab=dac3}
C {lab_pin.sym} 420 1800 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 380 1800 0 0 {name=l296 lab=shift}
T {3 fins: plate 3 high while the reference is sampled} 440 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 1800 0 0 {name=N75 nfin=3 l=20n}
C {lab_pin.sym} 820 1770 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 820 1830 0 0 {name=l298 lab=dac3}
C {lab_pin.sym} 820 1800 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l300 lab=trim3}
T {3 fins: holds plate 3 high while trim3 is low} 840 1740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 1800 0 0 {name=N76 nfin=4 l=20n}
C {lab_pin.sym} 1220 1770 0 0 {name=l301 lab=dac3}
C {lab_pin.sym} 1220 1830 0 0 {name=l302 lab=dstack3}
C {lab_pin.sym} 1220 1800 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1180 1800 0 0 {name=l304 lab=shift}
T {4 fins: pulls the 0.96 fF plate 3 low after the window} 1240 1740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1600 1800 0 0 {name=N77 nfin=4 l=20n}
C {lab_pin.sym} 1620 1770 0 0 {name=l305 lab=dstack3}
C {lab_pin.sym} 1620 1830 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l308 lab=trim3}
T {4 fins: selects plate 3} 1640 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 1800 0 0 {name=N78 nfin=6 l=20n}
C {lab_pin.sym} 2020 1770 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 2020 1830 0 0 {name=l310 lab=dac4}
C {lab_pin.sym} 2020 1800 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 1980 1800 0 0 {name=l312 lab=shift}
T {6 fins: plate 4 high while the reference is sampled} 2040 1740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2400 1800 0 0 {name=N79 nfin=6 l=20n}
C {lab_pin.sym} 2420 1770 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 2420 1830 0 0 {name=l314 lab=dac4}
C {lab_pin.sym} 2420 1800 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 2380 1800 0 0 {name=l316 lab=trim4}
T {6 fins: holds plate 4 high while trim4 is low} 2440 1740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2800 1800 0 0 {name=N80 nfin=8 l=20n}
C {lab_pin.sym} 2820 1770 0 0 {name=l317 lab=dac4}
C {lab_pin.sym} 2820 1830 0 0 {name=l318 lab=dstack4}
C {lab_pin.sym} 2820 1800 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2780 1800 0 0 {name=l320 lab=shift}
T {8 fins: pulls the 1.92 fF plate 4 low after the window} 2840 1740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 2000 0 0 {name=N81 nfin=8 l=20n}
C {lab_pin.sym} 20 1970 0 0 {name=l321 lab=dstack4}
C {lab_pin.sym} 20 2030 0 0 {name=l322 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l323 lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l324 lab=trim4}
T {8 fins: selects plate 4} 40 1940 0 0 0.15 0.15 {}
C {capa.sym} 0 2200 0 0 {name=C1 value=\{11.6f*cscale\} m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l325 lab=sref}
C {lab_pin.sym} 0 2230 0 0 {name=l326 lab=vss}
T {11.6 fF: sampling capacitor: with the plates, switch and gates about 20 fF on sref, so sref's kickback is the held node's, 0.45 mV kT/C noise} 20 2190 0 0 0.15 0.15 {}
C {capa.sym} 400 2200 0 0 {name=C2 value=\{1.92f*cscale\} m=1}
C {lab_pin.sym} 400 2170 0 0 {name=l327 lab=sref}
C {lab_pin.sym} 400 2230 0 0 {name=l328 lab=shift}
T {1.92 fF: centring plate of 16 units, raised with shift: code 16 is the trim's zero} 420 2190 0 0 0.15 0.15 {}
C {capa.sym} 800 2200 0 0 {name=C3 value=\{0.12f*cscale\} m=1}
C {lab_pin.sym} 800 2170 0 0 {name=l329 lab=sref}
C {lab_pin.sym} 800 2230 0 0 {name=l330 lab=dac0}
T {0.12 fF: bit 0: 1 unit of 0.12 fF, about 4.2 mV on sref, so that 15 codes reach a converter's own offset of 45 mV at ss_hot} 820 2190 0 0 0.15 0.15 {}
C {capa.sym} 1200 2200 0 0 {name=C4 value=\{0.24f*cscale\} m=1}
C {lab_pin.sym} 1200 2170 0 0 {name=l331 lab=sref}
C {lab_pin.sym} 1200 2230 0 0 {name=l332 lab=dac1}
T {0.24 fF: bit 1: 2 units} 1220 2190 0 0 0.15 0.15 {}
C {capa.sym} 1600 2200 0 0 {name=C5 value=\{0.48f*cscale\} m=1}
C {lab_pin.sym} 1600 2170 0 0 {name=l333 lab=sref}
C {lab_pin.sym} 1600 2230 0 0 {name=l334 lab=dac2}
T {0.48 fF: bit 2: 4 units} 1620 2190 0 0 0.15 0.15 {}
C {capa.sym} 2000 2200 0 0 {name=C6 value=\{0.96f*cscale\} m=1}
C {lab_pin.sym} 2000 2170 0 0 {name=l335 lab=sref}
C {lab_pin.sym} 2000 2230 0 0 {name=l336 lab=dac3}
T {0.96 fF: bit 3: 8 units} 2020 2190 0 0 0.15 0.15 {}
C {capa.sym} 2400 2200 0 0 {name=C7 value=\{1.92f*cscale\} m=1}
C {lab_pin.sym} 2400 2170 0 0 {name=l337 lab=sref}
C {lab_pin.sym} 2400 2230 0 0 {name=l338 lab=dac4}
T {1.92 fF: bit 4: 16 units} 2420 2190 0 0 0.15 0.15 {}
