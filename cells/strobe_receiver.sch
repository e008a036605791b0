v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=dqs_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=dqs_n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=gate}
C {opin.sym} -400 160 0 0 {name=p5 lab=clk_p}
C {opin.sym} -400 200 0 0 {name=p6 lab=clk_n}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {sleep control} 0 -80 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {1 fin: static sleep control} 50 40 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 0 0 0 {name=N2 nfin=1 l=20n}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {1 fin: static sleep control} 470 40 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 840 0 0 0 {name=N3 nfin=8 l=20n}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vdda_p}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {8 fins: sleep header, small drop at the input stage current} 890 40 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1260 0 0 0 {name=N4 nfin=8 l=20n}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=vssa_p}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {8 fins: sleep footer, one per leg so no path crosses between legs in sleep} 1310 40 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1680 0 0 0 {name=N5 nfin=8 l=20n}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=vdda_n}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {8 fins: sleep header, small drop at the input stage current} 1730 40 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 0 0 0 {name=N6 nfin=8 l=20n}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=vssa_n}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {8 fins: sleep footer, one per leg so no path crosses between legs in sleep} 2150 40 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 180 0 0 {name=N7 nfin=1 l=20n}
C {lab_pin.sym} 20 150 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 180 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 210 0 1 {name=l27 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 20 180 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {1 fin: parks the input stage in sleep, legs opposite so no stage fights its cross-coupling} 50 220 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 420 180 0 0 {name=N8 nfin=1 l=20n}
C {lab_pin.sym} 440 150 0 1 {name=l29 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 400 180 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 210 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 180 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1 fin: parks the input stage in sleep, strobe low opens the latch} 470 220 0 0 0.15 0.15 {}
T {input stage} 0 320 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 0 400 0 0 {name=N9 nfin=6 l=20n}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=a1n}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=vssa_p}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {6 fins: gain at 8 GHz within 2 fF input load} 50 440 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 400 0 0 {name=N10 nfin=6 l=20n}
C {lab_pin.sym} 440 370 0 1 {name=l37 sig_type=std_logic lab=vdda_p}
C {lab_pin.sym} 400 400 0 0 {name=l38 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 440 430 0 1 {name=l39 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 440 400 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {6 fins: gain at 8 GHz within 2 fF input load} 470 440 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 400 0 0 {name=N11 nfin=6 l=20n}
C {lab_pin.sym} 860 370 0 1 {name=l41 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 820 400 0 0 {name=l42 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 860 430 0 1 {name=l43 sig_type=std_logic lab=vssa_n}
C {lab_pin.sym} 860 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {6 fins: gain at 8 GHz within 2 fF input load} 890 440 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 400 0 0 {name=N12 nfin=6 l=20n}
C {lab_pin.sym} 1280 370 0 1 {name=l45 sig_type=std_logic lab=vdda_n}
C {lab_pin.sym} 1240 400 0 0 {name=l46 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1280 430 0 1 {name=l47 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1280 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {6 fins: gain at 8 GHz within 2 fF input load} 1310 440 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1680 400 0 0 {name=N13 nfin=1 l=20n}
C {lab_pin.sym} 1700 370 0 1 {name=l49 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1660 400 0 0 {name=l50 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1700 430 0 1 {name=l51 sig_type=std_logic lab=vssa_p}
C {lab_pin.sym} 1700 400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1 fin: diode load, light enough that the first stage's gain at 8 GHz keeps the offsets of the later stages small} 1730 440 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 400 0 0 {name=N14 nfin=1 l=20n}
C {lab_pin.sym} 2120 370 0 1 {name=l53 sig_type=std_logic lab=vdda_p}
C {lab_pin.sym} 2080 400 0 0 {name=l54 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 2120 430 0 1 {name=l55 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 2120 400 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {1 fin: diode load, light enough that the first stage's gain at 8 GHz keeps the offsets of the later stages small} 2150 440 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 580 0 0 {name=N15 nfin=1 l=20n}
C {lab_pin.sym} 20 550 0 1 {name=l57 sig_type=std_logic lab=a1p}
C {lab_pin.sym} -20 580 0 0 {name=l58 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 20 610 0 1 {name=l59 sig_type=std_logic lab=vssa_n}
C {lab_pin.sym} 20 580 0 1 {name=l60 sig_type=std_logic lab=vss}
T {1 fin: diode load, light enough that the first stage's gain at 8 GHz keeps the offsets of the later stages small} 50 620 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 580 0 0 {name=N16 nfin=1 l=20n}
C {lab_pin.sym} 440 550 0 1 {name=l61 sig_type=std_logic lab=vdda_n}
C {lab_pin.sym} 400 580 0 0 {name=l62 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 440 610 0 1 {name=l63 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 440 580 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {1 fin: diode load, light enough that the first stage's gain at 8 GHz keeps the offsets of the later stages small} 470 620 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 580 0 0 {name=N17 nfin=1 l=20n}
C {lab_pin.sym} 860 550 0 1 {name=l65 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 820 580 0 0 {name=l66 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 860 610 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 580 0 1 {name=l68 sig_type=std_logic lab=vss}
T {1 fin: weak cross-coupling, no hysteresis, on the main rails to avoid a sleep path} 890 620 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 580 0 0 {name=N18 nfin=1 l=20n}
C {lab_pin.sym} 1280 550 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 580 0 0 {name=l70 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1280 610 0 1 {name=l71 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1280 580 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {1 fin: weak cross-coupling, no hysteresis, on the main rails to avoid a sleep path} 1310 620 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1680 580 0 0 {name=N19 nfin=1 l=20n}
C {lab_pin.sym} 1700 550 0 1 {name=l73 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1660 580 0 0 {name=l74 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1700 610 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 580 0 1 {name=l76 sig_type=std_logic lab=vss}
T {1 fin: weak cross-coupling, no hysteresis, on the main rails to avoid a sleep path} 1730 620 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 580 0 0 {name=N20 nfin=1 l=20n}
C {lab_pin.sym} 2120 550 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 580 0 0 {name=l78 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 2120 610 0 1 {name=l79 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 2120 580 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {1 fin: weak cross-coupling, no hysteresis, on the main rails to avoid a sleep path} 2150 620 0 0 0.15 0.15 {}
T {gain stage 2} 0 720 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 0 800 0 0 {name=N21 nfin=3 l=20n}
C {lab_pin.sym} 20 770 0 1 {name=l81 sig_type=std_logic lab=a2p}
C {lab_pin.sym} -20 800 0 0 {name=l82 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 20 830 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l84 sig_type=std_logic lab=vss}
T {3 fins: restores swing at 8 GHz} 50 840 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 800 0 0 {name=N22 nfin=3 l=20n}
C {lab_pin.sym} 440 770 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 800 0 0 {name=l86 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 440 830 0 1 {name=l87 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 440 800 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {3 fins: restores swing at 8 GHz} 470 840 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 800 0 0 {name=N23 nfin=3 l=20n}
C {lab_pin.sym} 860 770 0 1 {name=l89 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 820 800 0 0 {name=l90 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 860 830 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 800 0 1 {name=l92 sig_type=std_logic lab=vss}
T {3 fins: restores swing at 8 GHz} 890 840 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 800 0 0 {name=N24 nfin=3 l=20n}
C {lab_pin.sym} 1280 770 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 800 0 0 {name=l94 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1280 830 0 1 {name=l95 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1280 800 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {3 fins: restores swing at 8 GHz} 1310 840 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1680 800 0 0 {name=N25 nfin=1 l=20n}
C {lab_pin.sym} 1700 770 0 1 {name=l97 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1660 800 0 0 {name=l98 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1700 830 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 800 0 1 {name=l100 sig_type=std_logic lab=vss}
T {1 fin: aligns the two legs, weaker than the stage} 1730 840 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 800 0 0 {name=N26 nfin=1 l=20n}
C {lab_pin.sym} 2120 770 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 800 0 0 {name=l102 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 2120 830 0 1 {name=l103 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 2120 800 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {1 fin: aligns the two legs, weaker than the stage} 2150 840 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 980 0 0 {name=N27 nfin=1 l=20n}
C {lab_pin.sym} 20 950 0 1 {name=l105 sig_type=std_logic lab=a2p}
C {lab_pin.sym} -20 980 0 0 {name=l106 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 20 1010 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 980 0 1 {name=l108 sig_type=std_logic lab=vss}
T {1 fin: aligns the two legs, weaker than the stage} 50 1020 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 980 0 0 {name=N28 nfin=1 l=20n}
C {lab_pin.sym} 440 950 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 980 0 0 {name=l110 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 440 1010 0 1 {name=l111 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 440 980 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {1 fin: aligns the two legs, weaker than the stage} 470 1020 0 0 0.15 0.15 {}
T {gain stage 3} 0 1120 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 0 1200 0 0 {name=N29 nfin=4 l=20n}
C {lab_pin.sym} 20 1170 0 1 {name=l113 sig_type=std_logic lab=a3p}
C {lab_pin.sym} -20 1200 0 0 {name=l114 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 20 1230 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l116 sig_type=std_logic lab=vss}
T {4 fins: restores swing at 8 GHz} 50 1240 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 1200 0 0 {name=N30 nfin=4 l=20n}
C {lab_pin.sym} 440 1170 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1200 0 0 {name=l118 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 440 1230 0 1 {name=l119 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 440 1200 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {4 fins: restores swing at 8 GHz} 470 1240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 1200 0 0 {name=N31 nfin=4 l=20n}
C {lab_pin.sym} 860 1170 0 1 {name=l121 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 820 1200 0 0 {name=l122 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 860 1230 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1200 0 1 {name=l124 sig_type=std_logic lab=vss}
T {4 fins: restores swing at 8 GHz} 890 1240 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 1200 0 0 {name=N32 nfin=4 l=20n}
C {lab_pin.sym} 1280 1170 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1200 0 0 {name=l126 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1280 1230 0 1 {name=l127 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 1280 1200 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {4 fins: restores swing at 8 GHz} 1310 1240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1680 1200 0 0 {name=N33 nfin=1 l=20n}
C {lab_pin.sym} 1700 1170 0 1 {name=l129 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 1660 1200 0 0 {name=l130 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 1700 1230 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1200 0 1 {name=l132 sig_type=std_logic lab=vss}
T {1 fin: aligns the two legs, weaker than the stage} 1730 1240 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 1200 0 0 {name=N34 nfin=1 l=20n}
C {lab_pin.sym} 2120 1170 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1200 0 0 {name=l134 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 2120 1230 0 1 {name=l135 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 2120 1200 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {1 fin: aligns the two legs, weaker than the stage} 2150 1240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 1380 0 0 {name=N35 nfin=1 l=20n}
C {lab_pin.sym} 20 1350 0 1 {name=l137 sig_type=std_logic lab=a3p}
C {lab_pin.sym} -20 1380 0 0 {name=l138 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 20 1410 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1380 0 1 {name=l140 sig_type=std_logic lab=vss}
T {1 fin: aligns the two legs, weaker than the stage} 50 1420 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 1380 0 0 {name=N36 nfin=1 l=20n}
C {lab_pin.sym} 440 1350 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1380 0 0 {name=l142 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 440 1410 0 1 {name=l143 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 440 1380 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {1 fin: aligns the two legs, weaker than the stage} 470 1420 0 0 0.15 0.15 {}
T {gain stage 4} 0 1520 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 0 1600 0 0 {name=N37 nfin=6 l=20n}
C {lab_pin.sym} 20 1570 0 1 {name=l145 sig_type=std_logic lab=a4p}
C {lab_pin.sym} -20 1600 0 0 {name=l146 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 20 1630 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l148 sig_type=std_logic lab=vss}
T {6 fins: restores swing at 8 GHz} 50 1640 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 1600 0 0 {name=N38 nfin=6 l=20n}
C {lab_pin.sym} 440 1570 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1600 0 0 {name=l150 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 440 1630 0 1 {name=l151 sig_type=std_logic lab=a4p}
C {lab_pin.sym} 440 1600 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {6 fins: restores swing at 8 GHz} 470 1640 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 1600 0 0 {name=N39 nfin=6 l=20n}
C {lab_pin.sym} 860 1570 0 1 {name=l153 sig_type=std_logic lab=a4n}
C {lab_pin.sym} 820 1600 0 0 {name=l154 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 860 1630 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1600 0 1 {name=l156 sig_type=std_logic lab=vss}
T {6 fins: restores swing at 8 GHz} 890 1640 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 1600 0 0 {name=N40 nfin=6 l=20n}
C {lab_pin.sym} 1280 1570 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1600 0 0 {name=l158 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 1280 1630 0 1 {name=l159 sig_type=std_logic lab=a4n}
C {lab_pin.sym} 1280 1600 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {6 fins: restores swing at 8 GHz} 1310 1640 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1680 1600 0 0 {name=N41 nfin=2 l=20n}
C {lab_pin.sym} 1700 1570 0 1 {name=l161 sig_type=std_logic lab=a4n}
C {lab_pin.sym} 1660 1600 0 0 {name=l162 sig_type=std_logic lab=a4p}
C {lab_pin.sym} 1700 1630 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1600 0 1 {name=l164 sig_type=std_logic lab=vss}
T {2 fins: aligns the two legs, weaker than the stage} 1730 1640 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 1600 0 0 {name=N42 nfin=2 l=20n}
C {lab_pin.sym} 2120 1570 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1600 0 0 {name=l166 sig_type=std_logic lab=a4p}
C {lab_pin.sym} 2120 1630 0 1 {name=l167 sig_type=std_logic lab=a4n}
C {lab_pin.sym} 2120 1600 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {2 fins: aligns the two legs, weaker than the stage} 2150 1640 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 1780 0 0 {name=N43 nfin=2 l=20n}
C {lab_pin.sym} 20 1750 0 1 {name=l169 sig_type=std_logic lab=a4p}
C {lab_pin.sym} -20 1780 0 0 {name=l170 sig_type=std_logic lab=a4n}
C {lab_pin.sym} 20 1810 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1780 0 1 {name=l172 sig_type=std_logic lab=vss}
T {2 fins: aligns the two legs, weaker than the stage} 50 1820 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 1780 0 0 {name=N44 nfin=2 l=20n}
C {lab_pin.sym} 440 1750 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1780 0 0 {name=l174 sig_type=std_logic lab=a4n}
C {lab_pin.sym} 440 1810 0 1 {name=l175 sig_type=std_logic lab=a4p}
C {lab_pin.sym} 440 1780 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {2 fins: aligns the two legs, weaker than the stage} 470 1820 0 0 0.15 0.15 {}
T {gain stage 5} 0 1920 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 0 2000 0 0 {name=N45 nfin=6 l=20n}
C {lab_pin.sym} 20 1970 0 1 {name=l177 sig_type=std_logic lab=a5p}
C {lab_pin.sym} -20 2000 0 0 {name=l178 sig_type=std_logic lab=a4n}
C {lab_pin.sym} 20 2030 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l180 sig_type=std_logic lab=vss}
T {6 fins: restores swing at 8 GHz} 50 2040 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 2000 0 0 {name=N46 nfin=6 l=20n}
C {lab_pin.sym} 440 1970 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 2000 0 0 {name=l182 sig_type=std_logic lab=a4n}
C {lab_pin.sym} 440 2030 0 1 {name=l183 sig_type=std_logic lab=a5p}
C {lab_pin.sym} 440 2000 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {6 fins: restores swing at 8 GHz} 470 2040 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 2000 0 0 {name=N47 nfin=6 l=20n}
C {lab_pin.sym} 860 1970 0 1 {name=l185 sig_type=std_logic lab=a5n}
C {lab_pin.sym} 820 2000 0 0 {name=l186 sig_type=std_logic lab=a4p}
C {lab_pin.sym} 860 2030 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2000 0 1 {name=l188 sig_type=std_logic lab=vss}
T {6 fins: restores swing at 8 GHz} 890 2040 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 2000 0 0 {name=N48 nfin=6 l=20n}
C {lab_pin.sym} 1280 1970 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2000 0 0 {name=l190 sig_type=std_logic lab=a4p}
C {lab_pin.sym} 1280 2030 0 1 {name=l191 sig_type=std_logic lab=a5n}
C {lab_pin.sym} 1280 2000 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {6 fins: restores swing at 8 GHz} 1310 2040 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1680 2000 0 0 {name=N49 nfin=2 l=20n}
C {lab_pin.sym} 1700 1970 0 1 {name=l193 sig_type=std_logic lab=a5n}
C {lab_pin.sym} 1660 2000 0 0 {name=l194 sig_type=std_logic lab=a5p}
C {lab_pin.sym} 1700 2030 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2000 0 1 {name=l196 sig_type=std_logic lab=vss}
T {2 fins: aligns the two legs, weaker than the stage} 1730 2040 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 2000 0 0 {name=N50 nfin=2 l=20n}
C {lab_pin.sym} 2120 1970 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 2000 0 0 {name=l198 sig_type=std_logic lab=a5p}
C {lab_pin.sym} 2120 2030 0 1 {name=l199 sig_type=std_logic lab=a5n}
C {lab_pin.sym} 2120 2000 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {2 fins: aligns the two legs, weaker than the stage} 2150 2040 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 2180 0 0 {name=N51 nfin=2 l=20n}
C {lab_pin.sym} 20 2150 0 1 {name=l201 sig_type=std_logic lab=a5p}
C {lab_pin.sym} -20 2180 0 0 {name=l202 sig_type=std_logic lab=a5n}
C {lab_pin.sym} 20 2210 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2180 0 1 {name=l204 sig_type=std_logic lab=vss}
T {2 fins: aligns the two legs, weaker than the stage} 50 2220 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 2180 0 0 {name=N52 nfin=2 l=20n}
C {lab_pin.sym} 440 2150 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 2180 0 0 {name=l206 sig_type=std_logic lab=a5n}
C {lab_pin.sym} 440 2210 0 1 {name=l207 sig_type=std_logic lab=a5p}
C {lab_pin.sym} 440 2180 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {2 fins: aligns the two legs, weaker than the stage} 470 2220 0 0 0.15 0.15 {}
T {gate latch} 0 2320 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 0 2400 0 0 {name=N53 nfin=4 l=20n}
C {lab_pin.sym} 20 2370 0 1 {name=l209 sig_type=std_logic lab=dinb}
C {lab_pin.sym} -20 2400 0 0 {name=l210 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 2430 0 1 {name=l211 sig_type=std_logic lab=dx}
C {lab_pin.sym} 20 2400 0 1 {name=l212 sig_type=std_logic lab=vss}
T {4 fins: puts the gate setup edge near the strobe crossing at the pins} 50 2440 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 420 2400 0 0 {name=N54 nfin=4 l=20n}
C {lab_pin.sym} 440 2370 0 1 {name=l213 sig_type=std_logic lab=dx}
C {lab_pin.sym} 400 2400 0 0 {name=l214 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 2430 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2400 0 1 {name=l216 sig_type=std_logic lab=vss}
T {4 fins: puts the gate setup edge near the strobe crossing at the pins} 470 2440 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 840 2400 0 0 {name=N55 nfin=4 l=20n}
C {lab_pin.sym} 860 2370 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2400 0 0 {name=l218 sig_type=std_logic lab=gate}
C {lab_pin.sym} 860 2430 0 1 {name=l219 sig_type=std_logic lab=dinb}
C {lab_pin.sym} 860 2400 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {4 fins: puts the gate setup edge near the strobe crossing at the pins} 890 2440 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 2400 0 0 {name=N56 nfin=4 l=20n}
C {lab_pin.sym} 1280 2370 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2400 0 0 {name=l222 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 2430 0 1 {name=l223 sig_type=std_logic lab=dinb}
C {lab_pin.sym} 1280 2400 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {4 fins: puts the gate setup edge near the strobe crossing at the pins} 1310 2440 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1680 2400 0 0 {name=N57 nfin=4 l=20n}
C {lab_pin.sym} 1700 2370 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 2400 0 0 {name=l226 sig_type=std_logic lab=dinb}
C {lab_pin.sym} 1700 2430 0 1 {name=l227 sig_type=std_logic lab=lp1}
C {lab_pin.sym} 1700 2400 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {4 fins: latch input, overrides the keeper while open} 1730 2440 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 2400 0 0 {name=N58 nfin=4 l=20n}
C {lab_pin.sym} 2120 2370 0 1 {name=l229 sig_type=std_logic lab=lp1}
C {lab_pin.sym} 2080 2400 0 0 {name=l230 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 2120 2430 0 1 {name=l231 sig_type=std_logic lab=m}
C {lab_pin.sym} 2120 2400 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {latch input, open while the strobe is low} 2150 2440 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 2580 0 0 {name=N59 nfin=4 l=20n}
C {lab_pin.sym} 20 2550 0 1 {name=l233 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 2580 0 0 {name=l234 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 20 2610 0 1 {name=l235 sig_type=std_logic lab=ln1}
C {lab_pin.sym} 20 2580 0 1 {name=l236 sig_type=std_logic lab=vss}
T {latch input, open while the strobe is low} 50 2620 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 420 2580 0 0 {name=N60 nfin=4 l=20n}
C {lab_pin.sym} 440 2550 0 1 {name=l237 sig_type=std_logic lab=ln1}
C {lab_pin.sym} 400 2580 0 0 {name=l238 sig_type=std_logic lab=dinb}
C {lab_pin.sym} 440 2610 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2580 0 1 {name=l240 sig_type=std_logic lab=vss}
T {4 fins: latch input, overrides the keeper while open} 470 2620 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 2580 0 0 {name=N61 nfin=2 l=20n}
C {lab_pin.sym} 860 2550 0 1 {name=l241 sig_type=std_logic lab=mb}
C {lab_pin.sym} 820 2580 0 0 {name=l242 sig_type=std_logic lab=m}
C {lab_pin.sym} 860 2610 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2580 0 1 {name=l244 sig_type=std_logic lab=vss}
T {2 fins: latch loop, kept light so it regenerates fast} 890 2620 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 2580 0 0 {name=N62 nfin=2 l=20n}
C {lab_pin.sym} 1280 2550 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2580 0 0 {name=l246 sig_type=std_logic lab=m}
C {lab_pin.sym} 1280 2610 0 1 {name=l247 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1280 2580 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {2 fins: latch loop, kept light so it regenerates fast} 1310 2620 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1680 2580 0 0 {name=N63 nfin=2 l=20n}
C {lab_pin.sym} 1700 2550 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 2580 0 0 {name=l250 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1700 2610 0 1 {name=l251 sig_type=std_logic lab=kp1}
C {lab_pin.sym} 1700 2580 0 1 {name=l252 sig_type=std_logic lab=vdd}
T {2 fins: keeper, strong enough to resolve within the gating margin} 1730 2620 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 2580 0 0 {name=N64 nfin=2 l=20n}
C {lab_pin.sym} 2120 2550 0 1 {name=l253 sig_type=std_logic lab=kp1}
C {lab_pin.sym} 2080 2580 0 0 {name=l254 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 2120 2610 0 1 {name=l255 sig_type=std_logic lab=m}
C {lab_pin.sym} 2120 2580 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {2 fins: keeper, holds while the strobe is high} 2150 2620 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 2760 0 0 {name=N65 nfin=2 l=20n}
C {lab_pin.sym} 20 2730 0 1 {name=l257 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 2760 0 0 {name=l258 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 20 2790 0 1 {name=l259 sig_type=std_logic lab=kn1}
C {lab_pin.sym} 20 2760 0 1 {name=l260 sig_type=std_logic lab=vss}
T {2 fins: keeper, holds while the strobe is high} 50 2800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 420 2760 0 0 {name=N66 nfin=2 l=20n}
C {lab_pin.sym} 440 2730 0 1 {name=l261 sig_type=std_logic lab=kn1}
C {lab_pin.sym} 400 2760 0 0 {name=l262 sig_type=std_logic lab=mb}
C {lab_pin.sym} 440 2790 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2760 0 1 {name=l264 sig_type=std_logic lab=vss}
T {2 fins: keeper, strong enough to resolve within the gating margin} 470 2800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 2760 0 0 {name=N67 nfin=1 l=20n}
C {lab_pin.sym} 860 2730 0 1 {name=l265 sig_type=std_logic lab=m}
C {lab_pin.sym} 820 2760 0 0 {name=l266 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 2790 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2760 0 1 {name=l268 sig_type=std_logic lab=vss}
T {1 fin: clears the latch in sleep} 890 2800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1260 2760 0 0 {name=N68 nfin=3 l=20n}
C {lab_pin.sym} 1280 2730 0 1 {name=l269 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1240 2760 0 0 {name=l270 sig_type=std_logic lab=m}
C {lab_pin.sym} 1280 2790 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2760 0 1 {name=l272 sig_type=std_logic lab=vss}
T {3 fins: one gate from the latch, settles before the strobe reaches the gating} 1310 2800 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1680 2760 0 0 {name=N69 nfin=3 l=20n}
C {lab_pin.sym} 1700 2730 0 1 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 2760 0 0 {name=l274 sig_type=std_logic lab=m}
C {lab_pin.sym} 1700 2790 0 1 {name=l275 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1700 2760 0 1 {name=l276 sig_type=std_logic lab=vdd}
T {3 fins: one gate from the latch, settles before the strobe reaches the gating} 1730 2800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 2760 0 0 {name=N70 nfin=3 l=20n}
C {lab_pin.sym} 2120 2730 0 1 {name=l277 sig_type=std_logic lab=g}
C {lab_pin.sym} 2080 2760 0 0 {name=l278 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2120 2790 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2760 0 1 {name=l280 sig_type=std_logic lab=vss}
T {3 fins: one gate from the latch, settles before the strobe reaches the gating} 2150 2800 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 2940 0 0 {name=N71 nfin=3 l=20n}
C {lab_pin.sym} 20 2910 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2940 0 0 {name=l282 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 2970 0 1 {name=l283 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 2940 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {3 fins: one gate from the latch, settles before the strobe reaches the gating} 50 2980 0 0 0.15 0.15 {}
T {gating} 0 2720 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 0 2800 0 0 {name=N72 nfin=6 l=20n}
C {lab_pin.sym} 20 2770 0 1 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=l286 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 2830 0 1 {name=l287 sig_type=std_logic lab=np1}
C {lab_pin.sym} 20 2800 0 1 {name=l288 sig_type=std_logic lab=vdd}
T {6 fins: series pull-up matches the nand pull-down} 50 2840 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 2800 0 0 {name=N73 nfin=6 l=20n}
C {lab_pin.sym} 440 2770 0 1 {name=l289 sig_type=std_logic lab=np1}
C {lab_pin.sym} 400 2800 0 0 {name=l290 sig_type=std_logic lab=a5n}
C {lab_pin.sym} 440 2830 0 1 {name=l291 sig_type=std_logic lab=cp}
C {lab_pin.sym} 440 2800 0 1 {name=l292 sig_type=std_logic lab=vdd}
T {6 fins: series pull-up matches the nand pull-down} 470 2840 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 2800 0 0 {name=N74 nfin=3 l=20n}
C {lab_pin.sym} 860 2770 0 1 {name=l293 sig_type=std_logic lab=cp}
C {lab_pin.sym} 820 2800 0 0 {name=l294 sig_type=std_logic lab=a5n}
C {lab_pin.sym} 860 2830 0 1 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2800 0 1 {name=l296 sig_type=std_logic lab=vss}
T {3 fins: nor pull-down} 890 2840 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1260 2800 0 0 {name=N75 nfin=3 l=20n}
C {lab_pin.sym} 1280 2770 0 1 {name=l297 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1240 2800 0 0 {name=l298 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1280 2830 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2800 0 1 {name=l300 sig_type=std_logic lab=vss}
T {3 fins: nor pull-down} 1310 2840 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1680 2800 0 0 {name=N76 nfin=6 l=20n}
C {lab_pin.sym} 1700 2770 0 1 {name=l301 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1660 2800 0 0 {name=l302 sig_type=std_logic lab=a5p}
C {lab_pin.sym} 1700 2830 0 1 {name=l303 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 1700 2800 0 1 {name=l304 sig_type=std_logic lab=vss}
T {6 fins: series pull-down matches the nor pull-up} 1730 2840 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 2800 0 0 {name=N77 nfin=6 l=20n}
C {lab_pin.sym} 2120 2770 0 1 {name=l305 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 2080 2800 0 0 {name=l306 sig_type=std_logic lab=g}
C {lab_pin.sym} 2120 2830 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2800 0 1 {name=l308 sig_type=std_logic lab=vss}
T {6 fins: series pull-down matches the nor pull-up} 2150 2840 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 2980 0 0 {name=N78 nfin=3 l=20n}
C {lab_pin.sym} 20 2950 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2980 0 0 {name=l310 sig_type=std_logic lab=a5p}
C {lab_pin.sym} 20 3010 0 1 {name=l311 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 2980 0 1 {name=l312 sig_type=std_logic lab=vdd}
T {3 fins: nand pull-up} 50 3020 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 2980 0 0 {name=N79 nfin=3 l=20n}
C {lab_pin.sym} 440 2950 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 2980 0 0 {name=l314 sig_type=std_logic lab=g}
C {lab_pin.sym} 440 3010 0 1 {name=l315 sig_type=std_logic lab=cn}
C {lab_pin.sym} 440 2980 0 1 {name=l316 sig_type=std_logic lab=vdd}
T {3 fins: nand pull-up} 470 3020 0 0 0.15 0.15 {}
T {output} 0 3120 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 0 3200 0 0 {name=N80 nfin=3 l=20n}
C {lab_pin.sym} 20 3170 0 1 {name=l317 sig_type=std_logic lab=bn}
C {lab_pin.sym} -20 3200 0 0 {name=l318 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 3230 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l320 sig_type=std_logic lab=vss}
T {3 fins: output predriver} 50 3240 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 3200 0 0 {name=N81 nfin=3 l=20n}
C {lab_pin.sym} 440 3170 0 1 {name=l321 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 3200 0 0 {name=l322 sig_type=std_logic lab=cp}
C {lab_pin.sym} 440 3230 0 1 {name=l323 sig_type=std_logic lab=bn}
C {lab_pin.sym} 440 3200 0 1 {name=l324 sig_type=std_logic lab=vdd}
T {3 fins: output predriver} 470 3240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 3200 0 0 {name=N82 nfin=3 l=20n}
C {lab_pin.sym} 860 3170 0 1 {name=l325 sig_type=std_logic lab=bp}
C {lab_pin.sym} 820 3200 0 0 {name=l326 sig_type=std_logic lab=cn}
C {lab_pin.sym} 860 3230 0 1 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3200 0 1 {name=l328 sig_type=std_logic lab=vss}
T {3 fins: output predriver} 890 3240 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 3200 0 0 {name=N83 nfin=3 l=20n}
C {lab_pin.sym} 1280 3170 0 1 {name=l329 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 3200 0 0 {name=l330 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1280 3230 0 1 {name=l331 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1280 3200 0 1 {name=l332 sig_type=std_logic lab=vdd}
T {3 fins: output predriver} 1310 3240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1680 3200 0 0 {name=N84 nfin=5 l=20n}
C {lab_pin.sym} 1700 3170 0 1 {name=l333 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 1660 3200 0 0 {name=l334 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1700 3230 0 1 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 3200 0 1 {name=l336 sig_type=std_logic lab=vss}
T {5 fins: drives 4+4 fins and 1 fF at 8 GHz} 1730 3240 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 3200 0 0 {name=N85 nfin=5 l=20n}
C {lab_pin.sym} 2120 3170 0 1 {name=l337 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 3200 0 0 {name=l338 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2120 3230 0 1 {name=l339 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 2120 3200 0 1 {name=l340 sig_type=std_logic lab=vdd}
T {5 fins: drives 4+4 fins and 1 fF at 8 GHz} 2150 3240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 3380 0 0 {name=N86 nfin=5 l=20n}
C {lab_pin.sym} 20 3350 0 1 {name=l341 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} -20 3380 0 0 {name=l342 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 3410 0 1 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3380 0 1 {name=l344 sig_type=std_logic lab=vss}
T {5 fins: drives 4+4 fins and 1 fF at 8 GHz} 50 3420 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 3380 0 0 {name=N87 nfin=5 l=20n}
C {lab_pin.sym} 440 3350 0 1 {name=l345 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 3380 0 0 {name=l346 sig_type=std_logic lab=bp}
C {lab_pin.sym} 440 3410 0 1 {name=l347 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 440 3380 0 1 {name=l348 sig_type=std_logic lab=vdd}
T {5 fins: drives 4+4 fins and 1 fF at 8 GHz} 470 3420 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 3380 0 0 {name=N88 nfin=2 l=20n}
C {lab_pin.sym} 860 3350 0 1 {name=l349 sig_type=std_logic lab=bp}
C {lab_pin.sym} 820 3380 0 0 {name=l350 sig_type=std_logic lab=bn}
C {lab_pin.sym} 860 3410 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3380 0 1 {name=l352 sig_type=std_logic lab=vss}
T {2 fins: holds the outputs complementary} 890 3420 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 3380 0 0 {name=N89 nfin=2 l=20n}
C {lab_pin.sym} 1280 3350 0 1 {name=l353 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 3380 0 0 {name=l354 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1280 3410 0 1 {name=l355 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1280 3380 0 1 {name=l356 sig_type=std_logic lab=vdd}
T {2 fins: holds the outputs complementary} 1310 3420 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1680 3380 0 0 {name=N90 nfin=2 l=20n}
C {lab_pin.sym} 1700 3350 0 1 {name=l357 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1660 3380 0 0 {name=l358 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1700 3410 0 1 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 3380 0 1 {name=l360 sig_type=std_logic lab=vss}
T {2 fins: holds the outputs complementary} 1730 3420 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 3380 0 0 {name=N91 nfin=2 l=20n}
C {lab_pin.sym} 2120 3350 0 1 {name=l361 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 3380 0 0 {name=l362 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2120 3410 0 1 {name=l363 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2120 3380 0 1 {name=l364 sig_type=std_logic lab=vdd}
T {2 fins: holds the outputs complementary} 2150 3420 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 3560 0 0 {name=N92 nfin=2 l=20n}
C {lab_pin.sym} 20 3530 0 1 {name=l365 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} -20 3560 0 0 {name=l366 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 20 3590 0 1 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3560 0 1 {name=l368 sig_type=std_logic lab=vss}
T {2 fins: holds the outputs complementary} 50 3600 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 420 3560 0 0 {name=N93 nfin=2 l=20n}
C {lab_pin.sym} 440 3530 0 1 {name=l369 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 3560 0 0 {name=l370 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 440 3590 0 1 {name=l371 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 440 3560 0 1 {name=l372 sig_type=std_logic lab=vdd}
T {2 fins: holds the outputs complementary} 470 3600 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 840 3560 0 0 {name=N94 nfin=2 l=20n}
C {lab_pin.sym} 860 3530 0 1 {name=l373 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 820 3560 0 0 {name=l374 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 860 3590 0 1 {name=l375 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3560 0 1 {name=l376 sig_type=std_logic lab=vss}
T {2 fins: holds the outputs complementary} 890 3600 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1260 3560 0 0 {name=N95 nfin=2 l=20n}
C {lab_pin.sym} 1280 3530 0 1 {name=l377 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 3560 0 0 {name=l378 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1280 3590 0 1 {name=l379 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 1280 3560 0 1 {name=l380 sig_type=std_logic lab=vdd}
T {2 fins: holds the outputs complementary} 1310 3600 0 0 0.15 0.15 {}
T {input equaliser} 2600 320 0 0 0.3 0.3 {}
C {res.sym} 2600 400 0 0 {name=R1 value=\{15k*rscale\} m=1}
C {lab_pin.sym} 2600 370 0 0 {name=l381 sig_type=std_logic lab=dqs_p}
C {lab_pin.sym} 2600 430 0 0 {name=l382 sig_type=std_logic lab=x_p}
T {15k: with the bridge, a quarter of the strobe's slow differential tail reaches the input stage} 2630 440 0 0 0.15 0.15 {}
C {capa.sym} 3020 400 0 0 {name=C1 value=\{20f*cscale\} m=1}
C {lab_pin.sym} 3020 370 0 0 {name=l383 sig_type=std_logic lab=dqs_p}
C {lab_pin.sym} 3020 430 0 0 {name=l384 sig_type=std_logic lab=x_p}
T {20 fF: passes 8 GHz at full swing, zero near 0.5 GHz} 3050 440 0 0 0.15 0.15 {}
C {res.sym} 3440 400 0 0 {name=R2 value=\{15k*rscale\} m=1}
C {lab_pin.sym} 3440 370 0 0 {name=l385 sig_type=std_logic lab=dqs_n}
C {lab_pin.sym} 3440 430 0 0 {name=l386 sig_type=std_logic lab=x_n}
T {15k: equal to the p leg} 3470 440 0 0 0.15 0.15 {}
C {capa.sym} 3860 400 0 0 {name=C2 value=\{20f*cscale\} m=1}
C {lab_pin.sym} 3860 370 0 0 {name=l387 sig_type=std_logic lab=dqs_n}
C {lab_pin.sym} 3860 430 0 0 {name=l388 sig_type=std_logic lab=x_n}
T {20 fF: equal to the p leg} 3890 440 0 0 0.15 0.15 {}
C {res.sym} 4280 400 0 0 {name=R3 value=\{10k*rscale\} m=1}
C {lab_pin.sym} 4280 370 0 0 {name=l389 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 4280 430 0 0 {name=l390 sig_type=std_logic lab=x_n}
T {10k bridge: its middle sits at the strobe's common mode, so the legs keep their bias} 4310 440 0 0 0.15 0.15 {}
