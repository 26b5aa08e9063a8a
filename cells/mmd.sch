v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk_in}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=p0}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=p1}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=p2}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=p3}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=p4}
C {opin.sym} -300 -220 0 0 {name=p7 lab=div_clk}
C {opin.sym} -300 -190 0 0 {name=p8 lab=modout}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=vss}
T {MULTI-MODULUS DIVIDER 4 TO 31} -300 -560 0 0 0.4 0.4 {}
T {The word loaded on a modout edge sets the division from the next modout edge on.} -300 -520 0 0 0.3 0.3 {}
T {2/3 CELLS} -100 110 0 0 0.4 0.4 {}
C {mmd_cell.sym} 0 200 0 0 {name=X0}
C {lab_pin.sym} -80 160 0 0 {name=l1 lab=clk_in}
C {lab_pin.sym} 80 160 0 0 {name=l2 lab=m1}
C {lab_pin.sym} -80 180 0 0 {name=l3 lab=w0}
C {lab_pin.sym} 80 180 0 0 {name=l4 lab=c1}
C {lab_pin.sym} -80 200 0 0 {name=l5 lab=m0}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -80 220 0 0 {name=l7 lab=vss}
C {mmd_cell.sym} 260 200 0 0 {name=X1}
C {lab_pin.sym} 180 160 0 0 {name=l8 lab=c1}
C {lab_pin.sym} 340 160 0 0 {name=l9 lab=mi1}
C {lab_pin.sym} 180 180 0 0 {name=l10 lab=w1}
C {lab_pin.sym} 340 180 0 0 {name=l11 lab=c2}
C {lab_pin.sym} 180 200 0 0 {name=l12 lab=m1}
C {lab_pin.sym} 340 200 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 180 220 0 0 {name=l14 lab=vss}
C {mmd_cellx.sym} 520 200 0 0 {name=X2}
C {lab_pin.sym} 440 160 0 0 {name=l15 lab=c2}
C {lab_pin.sym} 600 160 0 0 {name=l16 lab=mi2}
C {lab_pin.sym} 440 180 0 0 {name=l17 lab=w2}
C {lab_pin.sym} 600 180 0 0 {name=l18 lab=byp2}
C {lab_pin.sym} 440 200 0 0 {name=l19 lab=q2out}
C {lab_pin.sym} 600 200 0 0 {name=l20 lab=m2}
C {lab_pin.sym} 440 220 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 600 220 0 0 {name=l22 lab=vss}
C {mmd_cellx.sym} 780 200 0 0 {name=X3}
C {lab_pin.sym} 700 160 0 0 {name=l23 lab=c3}
C {lab_pin.sym} 860 160 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 700 180 0 0 {name=l25 lab=w3}
C {lab_pin.sym} 860 180 0 0 {name=l26 lab=byp3}
C {lab_pin.sym} 700 200 0 0 {name=l27 lab=q3out}
C {lab_pin.sym} 860 200 0 0 {name=l28 lab=m3}
C {lab_pin.sym} 700 220 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 860 220 0 0 {name=l30 lab=vss}
T {MODULUS EXTENSION} -100 310 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 400 0 0 {name=NP1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l31 lab=s_mi1n_1}
C {lab_pin.sym} -20 400 0 0 {name=l32 lab=m2}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l34 lab=vdd}
T {nfin 2: two in series} -40 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 400 0 0 {name=NP2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 370 0 0 {name=l35 lab=mi1n}
C {lab_pin.sym} 240 400 0 0 {name=l36 lab=byp2}
C {lab_pin.sym} 280 430 0 0 {name=l37 lab=s_mi1n_1}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=vdd}
T {nfin 2: two in series} 220 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 400 0 0 {name=NN1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 370 0 0 {name=l39 lab=mi1n}
C {lab_pin.sym} 500 400 0 0 {name=l40 lab=m2}
C {lab_pin.sym} 540 430 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l42 lab=vss}
T {nfin 1: parallel pull-down} 480 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 400 0 0 {name=NN2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 370 0 0 {name=l43 lab=mi1n}
C {lab_pin.sym} 760 400 0 0 {name=l44 lab=byp2}
C {lab_pin.sym} 800 430 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l46 lab=vss}
T {nfin 1: parallel pull-down} 740 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 400 0 0 {name=NP3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 370 0 0 {name=l47 lab=mi1}
C {lab_pin.sym} 1020 400 0 0 {name=l48 lab=mi1n}
C {lab_pin.sym} 1060 430 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l50 lab=vdd}
T {nfin 2: pull-up} 1000 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1300 400 0 0 {name=NN3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 370 0 0 {name=l51 lab=mi1}
C {lab_pin.sym} 1280 400 0 0 {name=l52 lab=mi1n}
C {lab_pin.sym} 1320 430 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l54 lab=vss}
T {nfin 1: pull-down} 1260 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 400 0 0 {name=NP4 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 370 0 0 {name=l55 lab=s_mi2n_1}
C {lab_pin.sym} 1540 400 0 0 {name=l56 lab=m3}
C {lab_pin.sym} 1580 430 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l58 lab=vdd}
T {nfin 2: two in series} 1520 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1820 400 0 0 {name=NP5 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 370 0 0 {name=l59 lab=mi2n}
C {lab_pin.sym} 1800 400 0 0 {name=l60 lab=byp3}
C {lab_pin.sym} 1840 430 0 0 {name=l61 lab=s_mi2n_1}
C {lab_pin.sym} 1840 400 0 0 {name=l62 lab=vdd}
T {nfin 2: two in series} 1780 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 600 0 0 {name=NN4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l63 lab=mi2n}
C {lab_pin.sym} -20 600 0 0 {name=l64 lab=m3}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l66 lab=vss}
T {nfin 1: parallel pull-down} -40 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 600 0 0 {name=NN5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 570 0 0 {name=l67 lab=mi2n}
C {lab_pin.sym} 240 600 0 0 {name=l68 lab=byp3}
C {lab_pin.sym} 280 630 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=vss}
T {nfin 1: parallel pull-down} 220 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 600 0 0 {name=NP6 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 570 0 0 {name=l71 lab=mi2}
C {lab_pin.sym} 500 600 0 0 {name=l72 lab=mi2n}
C {lab_pin.sym} 540 630 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l74 lab=vdd}
T {nfin 2: pull-up} 480 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 600 0 0 {name=NN6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 570 0 0 {name=l75 lab=mi2}
C {lab_pin.sym} 760 600 0 0 {name=l76 lab=mi2n}
C {lab_pin.sym} 800 630 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l78 lab=vss}
T {nfin 1: pull-down} 740 645 0 0 0.2 0.2 {}
T {CELL 3 CLOCK} -100 710 0 0 0.4 0.4 {}
T {A bypassed cell 3 takes cell 2 input clock so that its preset still loads.} -100 740 0 0 0.25 0.25 {}
T {Both clocks are low at every modout edge, so the switch cannot glitch.} -100 760 0 0 0.25 0.25 {}
C {sym/pfet.sym} 0 800 0 0 {name=NP7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l79 lab=run2}
C {lab_pin.sym} -20 800 0 0 {name=l80 lab=byp2}
C {lab_pin.sym} 20 830 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l82 lab=vdd}
T {nfin 1: pull-up} -40 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 800 0 0 {name=NN7 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 770 0 0 {name=l83 lab=run2}
C {lab_pin.sym} 240 800 0 0 {name=l84 lab=byp2}
C {lab_pin.sym} 280 830 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l86 lab=vss}
T {nfin 1: pull-down} 220 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 800 0 0 {name=NP8 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 770 0 0 {name=l87 lab=ka}
C {lab_pin.sym} 500 800 0 0 {name=l88 lab=byp2}
C {lab_pin.sym} 540 830 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 540 800 0 0 {name=l90 lab=vdd}
T {nfin 1: parallel pull-up} 480 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 780 800 0 0 {name=NP9 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 770 0 0 {name=l91 lab=ka}
C {lab_pin.sym} 760 800 0 0 {name=l92 lab=c2}
C {lab_pin.sym} 800 830 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 800 800 0 0 {name=l94 lab=vdd}
T {nfin 1: parallel pull-up} 740 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 800 0 0 {name=NN8 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 770 0 0 {name=l95 lab=ka}
C {lab_pin.sym} 1020 800 0 0 {name=l96 lab=byp2}
C {lab_pin.sym} 1060 830 0 0 {name=l97 lab=s_ka_1}
C {lab_pin.sym} 1060 800 0 0 {name=l98 lab=vss}
T {nfin 2: two in series} 1000 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1300 800 0 0 {name=NN9 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 770 0 0 {name=l99 lab=s_ka_1}
C {lab_pin.sym} 1280 800 0 0 {name=l100 lab=c2}
C {lab_pin.sym} 1320 830 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l102 lab=vss}
T {nfin 2: two in series} 1260 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 800 0 0 {name=NP10 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1580 770 0 0 {name=l103 lab=kb}
C {lab_pin.sym} 1540 800 0 0 {name=l104 lab=run2}
C {lab_pin.sym} 1580 830 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l106 lab=vdd}
T {nfin 1: parallel pull-up} 1520 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1820 800 0 0 {name=NP11 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1840 770 0 0 {name=l107 lab=kb}
C {lab_pin.sym} 1800 800 0 0 {name=l108 lab=q2out}
C {lab_pin.sym} 1840 830 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1840 800 0 0 {name=l110 lab=vdd}
T {nfin 1: parallel pull-up} 1780 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1000 0 0 {name=NN10 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 970 0 0 {name=l111 lab=kb}
C {lab_pin.sym} -20 1000 0 0 {name=l112 lab=run2}
C {lab_pin.sym} 20 1030 0 0 {name=l113 lab=s_kb_1}
C {lab_pin.sym} 20 1000 0 0 {name=l114 lab=vss}
T {nfin 2: two in series} -40 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 1000 0 0 {name=NN11 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 970 0 0 {name=l115 lab=s_kb_1}
C {lab_pin.sym} 240 1000 0 0 {name=l116 lab=q2out}
C {lab_pin.sym} 280 1030 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l118 lab=vss}
T {nfin 2: two in series} 220 1045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 1000 0 0 {name=NP12 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 970 0 0 {name=l119 lab=c3}
C {lab_pin.sym} 500 1000 0 0 {name=l120 lab=ka}
C {lab_pin.sym} 540 1030 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 540 1000 0 0 {name=l122 lab=vdd}
T {nfin 1: parallel pull-up} 480 1045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 780 1000 0 0 {name=NP13 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 970 0 0 {name=l123 lab=c3}
C {lab_pin.sym} 760 1000 0 0 {name=l124 lab=kb}
C {lab_pin.sym} 800 1030 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 800 1000 0 0 {name=l126 lab=vdd}
T {nfin 1: parallel pull-up} 740 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 1000 0 0 {name=NN12 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 970 0 0 {name=l127 lab=c3}
C {lab_pin.sym} 1020 1000 0 0 {name=l128 lab=ka}
C {lab_pin.sym} 1060 1030 0 0 {name=l129 lab=s_c3_1}
C {lab_pin.sym} 1060 1000 0 0 {name=l130 lab=vss}
T {nfin 2: two in series} 1000 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1300 1000 0 0 {name=NN13 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 970 0 0 {name=l131 lab=s_c3_1}
C {lab_pin.sym} 1280 1000 0 0 {name=l132 lab=kb}
C {lab_pin.sym} 1320 1030 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1320 1000 0 0 {name=l134 lab=vss}
T {nfin 2: two in series} 1260 1045 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS} -100 1110 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 1200 0 0 {name=NP14 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l135 lab=m0b}
C {lab_pin.sym} -20 1200 0 0 {name=l136 lab=m0}
C {lab_pin.sym} 20 1230 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l138 lab=vdd}
T {nfin 2: pull-up} -40 1245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 1200 0 0 {name=NN14 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 1170 0 0 {name=l139 lab=m0b}
C {lab_pin.sym} 240 1200 0 0 {name=l140 lab=m0}
C {lab_pin.sym} 280 1230 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l142 lab=vss}
T {nfin 1: pull-down} 220 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 1200 0 0 {name=NP15 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 540 1170 0 0 {name=l143 lab=modout}
C {lab_pin.sym} 500 1200 0 0 {name=l144 lab=m0b}
C {lab_pin.sym} 540 1230 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 540 1200 0 0 {name=l146 lab=vdd}
T {nfin 4/3: clocks seven register bits} 480 1245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 1200 0 0 {name=NN15 model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 800 1170 0 0 {name=l147 lab=modout}
C {lab_pin.sym} 760 1200 0 0 {name=l148 lab=m0b}
C {lab_pin.sym} 800 1230 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l150 lab=vss}
T {nfin 4/3: clocks seven register bits} 740 1245 0 0 0.2 0.2 {}
C {tspc_dff.sym} 1040 1200 0 0 {name=X4}
C {lab_pin.sym} 960 1160 0 0 {name=l151 lab=clk_in}
C {lab_pin.sym} 1120 1160 0 0 {name=l152 lab=m0}
C {lab_pin.sym} 960 1180 0 0 {name=l153 lab=dc}
C {lab_pin.sym} 1120 1180 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 960 1200 0 0 {name=l155 lab=vss}
T {div_clk is m0 retimed by one clk_in period, which also leaves the word source a hold margin.} -100 1330 0 0 0.25 0.25 {}
C {sym/pfet.sym} 1300 1200 0 0 {name=NP16 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 1170 0 0 {name=l156 lab=dcb}
C {lab_pin.sym} 1280 1200 0 0 {name=l157 lab=dc}
C {lab_pin.sym} 1320 1230 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 1320 1200 0 0 {name=l159 lab=vdd}
T {nfin 2: pull-up} 1260 1245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 1200 0 0 {name=NN16 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 1170 0 0 {name=l160 lab=dcb}
C {lab_pin.sym} 1540 1200 0 0 {name=l161 lab=dc}
C {lab_pin.sym} 1580 1230 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l163 lab=vss}
T {nfin 2: pull-down} 1520 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1820 1200 0 0 {name=NP17 model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1840 1170 0 0 {name=l164 lab=div_clk}
C {lab_pin.sym} 1800 1200 0 0 {name=l165 lab=dcb}
C {lab_pin.sym} 1840 1230 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 1840 1200 0 0 {name=l167 lab=vdd}
T {nfin 6/4: rail-to-rail edge into the PFD} 1780 1245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1400 0 0 {name=NN17 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 1370 0 0 {name=l168 lab=div_clk}
C {lab_pin.sym} -20 1400 0 0 {name=l169 lab=dcb}
C {lab_pin.sym} 20 1430 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l171 lab=vss}
T {nfin 6/4: rail-to-rail edge into the PFD} -40 1445 0 0 0.2 0.2 {}
T {MODULUS WORD} -100 1510 0 0 0.4 0.4 {}
C {mmd_dff.sym} 0 1600 0 0 {name=X5}
C {lab_pin.sym} -80 1560 0 0 {name=l172 lab=modout}
C {lab_pin.sym} 80 1560 0 0 {name=l173 lab=p0}
C {lab_pin.sym} -80 1580 0 0 {name=l174 lab=w0}
C {lab_pin.sym} 80 1580 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} -80 1600 0 0 {name=l176 lab=vss}
C {mmd_dff.sym} 260 1600 0 0 {name=X6}
C {lab_pin.sym} 180 1560 0 0 {name=l177 lab=modout}
C {lab_pin.sym} 340 1560 0 0 {name=l178 lab=p1}
C {lab_pin.sym} 180 1580 0 0 {name=l179 lab=w1}
C {lab_pin.sym} 340 1580 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 180 1600 0 0 {name=l181 lab=vss}
C {mmd_dff.sym} 520 1600 0 0 {name=X7}
C {lab_pin.sym} 440 1560 0 0 {name=l182 lab=modout}
C {lab_pin.sym} 600 1560 0 0 {name=l183 lab=p2}
C {lab_pin.sym} 440 1580 0 0 {name=l184 lab=w2}
C {lab_pin.sym} 600 1580 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 440 1600 0 0 {name=l186 lab=vss}
C {mmd_dff.sym} 780 1600 0 0 {name=X8}
C {lab_pin.sym} 700 1560 0 0 {name=l187 lab=modout}
C {lab_pin.sym} 860 1560 0 0 {name=l188 lab=p3}
C {lab_pin.sym} 700 1580 0 0 {name=l189 lab=w3}
C {lab_pin.sym} 860 1580 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 700 1600 0 0 {name=l191 lab=vss}
C {mmd_dff.sym} 1040 1600 0 0 {name=X9}
C {lab_pin.sym} 960 1560 0 0 {name=l192 lab=modout}
C {lab_pin.sym} 1120 1560 0 0 {name=l193 lab=p4}
C {lab_pin.sym} 960 1580 0 0 {name=l194 lab=w4}
C {lab_pin.sym} 1120 1580 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 960 1600 0 0 {name=l196 lab=vss}
T {EXTENSION, ONE WORD LATER} -100 1710 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 1800 0 0 {name=NP18 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 1770 0 0 {name=l197 lab=s_e2_1}
C {lab_pin.sym} -20 1800 0 0 {name=l198 lab=w3}
C {lab_pin.sym} 20 1830 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l200 lab=vdd}
T {nfin 2: two in series} -40 1845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 1800 0 0 {name=NP19 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 1770 0 0 {name=l201 lab=e2}
C {lab_pin.sym} 240 1800 0 0 {name=l202 lab=w4}
C {lab_pin.sym} 280 1830 0 0 {name=l203 lab=s_e2_1}
C {lab_pin.sym} 280 1800 0 0 {name=l204 lab=vdd}
T {nfin 2: two in series} 220 1845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 1800 0 0 {name=NN18 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 1770 0 0 {name=l205 lab=e2}
C {lab_pin.sym} 500 1800 0 0 {name=l206 lab=w3}
C {lab_pin.sym} 540 1830 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 540 1800 0 0 {name=l208 lab=vss}
T {nfin 1: parallel pull-down} 480 1845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 1800 0 0 {name=NN19 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 1770 0 0 {name=l209 lab=e2}
C {lab_pin.sym} 760 1800 0 0 {name=l210 lab=w4}
C {lab_pin.sym} 800 1830 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 800 1800 0 0 {name=l212 lab=vss}
T {nfin 1: parallel pull-down} 740 1845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 1800 0 0 {name=NP20 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 1770 0 0 {name=l213 lab=e3}
C {lab_pin.sym} 1020 1800 0 0 {name=l214 lab=w4}
C {lab_pin.sym} 1060 1830 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1060 1800 0 0 {name=l216 lab=vdd}
T {nfin 1: pull-up} 1000 1845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1300 1800 0 0 {name=NN20 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 1770 0 0 {name=l217 lab=e3}
C {lab_pin.sym} 1280 1800 0 0 {name=l218 lab=w4}
C {lab_pin.sym} 1320 1830 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1320 1800 0 0 {name=l220 lab=vss}
T {nfin 1: pull-down} 1260 1845 0 0 0.2 0.2 {}
C {mmd_dff.sym} 1560 1800 0 0 {name=X10}
C {lab_pin.sym} 1480 1760 0 0 {name=l221 lab=modout}
C {lab_pin.sym} 1640 1760 0 0 {name=l222 lab=e2}
C {lab_pin.sym} 1480 1780 0 0 {name=l223 lab=byp2}
C {lab_pin.sym} 1640 1780 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 1480 1800 0 0 {name=l225 lab=vss}
C {mmd_dff.sym} 1820 1800 0 0 {name=X11}
C {lab_pin.sym} 1740 1760 0 0 {name=l226 lab=modout}
C {lab_pin.sym} 1900 1760 0 0 {name=l227 lab=e3}
C {lab_pin.sym} 1740 1780 0 0 {name=l228 lab=byp3}
C {lab_pin.sym} 1900 1780 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1740 1800 0 0 {name=l230 lab=vss}
T {WIRE LOAD} -100 2110 0 0 0.4 0.4 {}
C {capa.sym} 0 2200 0 0 {name=CW1 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2170 0 0 {name=l231 lab=byp2}
C {lab_pin.sym} 0 2230 0 0 {name=l232 lab=vss}
C {capa.sym} 260 2200 0 0 {name=CW2 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 2170 0 0 {name=l233 lab=byp3}
C {lab_pin.sym} 260 2230 0 0 {name=l234 lab=vss}
C {capa.sym} 520 2200 0 0 {name=CW3 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 2170 0 0 {name=l235 lab=c1}
C {lab_pin.sym} 520 2230 0 0 {name=l236 lab=vss}
C {capa.sym} 780 2200 0 0 {name=CW4 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 2170 0 0 {name=l237 lab=c2}
C {lab_pin.sym} 780 2230 0 0 {name=l238 lab=vss}
C {capa.sym} 1040 2200 0 0 {name=CW5 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 2170 0 0 {name=l239 lab=c3}
C {lab_pin.sym} 1040 2230 0 0 {name=l240 lab=vss}
C {capa.sym} 1300 2200 0 0 {name=CW6 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 2170 0 0 {name=l241 lab=dc}
C {lab_pin.sym} 1300 2230 0 0 {name=l242 lab=vss}
C {capa.sym} 1560 2200 0 0 {name=CW7 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 2170 0 0 {name=l243 lab=dcb}
C {lab_pin.sym} 1560 2230 0 0 {name=l244 lab=vss}
C {capa.sym} 1820 2200 0 0 {name=CW8 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 2170 0 0 {name=l245 lab=e2}
C {lab_pin.sym} 1820 2230 0 0 {name=l246 lab=vss}
C {capa.sym} 0 2400 0 0 {name=CW9 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2370 0 0 {name=l247 lab=e3}
C {lab_pin.sym} 0 2430 0 0 {name=l248 lab=vss}
C {capa.sym} 260 2400 0 0 {name=CW10 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 2370 0 0 {name=l249 lab=ka}
C {lab_pin.sym} 260 2430 0 0 {name=l250 lab=vss}
C {capa.sym} 520 2400 0 0 {name=CW11 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 2370 0 0 {name=l251 lab=kb}
C {lab_pin.sym} 520 2430 0 0 {name=l252 lab=vss}
C {capa.sym} 780 2400 0 0 {name=CW12 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 2370 0 0 {name=l253 lab=m0}
C {lab_pin.sym} 780 2430 0 0 {name=l254 lab=vss}
C {capa.sym} 1040 2400 0 0 {name=CW13 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 2370 0 0 {name=l255 lab=m0b}
C {lab_pin.sym} 1040 2430 0 0 {name=l256 lab=vss}
C {capa.sym} 1300 2400 0 0 {name=CW14 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 2370 0 0 {name=l257 lab=m1}
C {lab_pin.sym} 1300 2430 0 0 {name=l258 lab=vss}
C {capa.sym} 1560 2400 0 0 {name=CW15 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 2370 0 0 {name=l259 lab=m2}
C {lab_pin.sym} 1560 2430 0 0 {name=l260 lab=vss}
C {capa.sym} 1820 2400 0 0 {name=CW16 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 2370 0 0 {name=l261 lab=m3}
C {lab_pin.sym} 1820 2430 0 0 {name=l262 lab=vss}
C {capa.sym} 0 2600 0 0 {name=CW17 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2570 0 0 {name=l263 lab=mi1}
C {lab_pin.sym} 0 2630 0 0 {name=l264 lab=vss}
C {capa.sym} 260 2600 0 0 {name=CW18 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 2570 0 0 {name=l265 lab=mi1n}
C {lab_pin.sym} 260 2630 0 0 {name=l266 lab=vss}
C {capa.sym} 520 2600 0 0 {name=CW19 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 2570 0 0 {name=l267 lab=mi2}
C {lab_pin.sym} 520 2630 0 0 {name=l268 lab=vss}
C {capa.sym} 780 2600 0 0 {name=CW20 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 2570 0 0 {name=l269 lab=mi2n}
C {lab_pin.sym} 780 2630 0 0 {name=l270 lab=vss}
C {capa.sym} 1040 2600 0 0 {name=CW21 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 2570 0 0 {name=l271 lab=q2out}
C {lab_pin.sym} 1040 2630 0 0 {name=l272 lab=vss}
C {capa.sym} 1300 2600 0 0 {name=CW22 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 2570 0 0 {name=l273 lab=q3out}
C {lab_pin.sym} 1300 2630 0 0 {name=l274 lab=vss}
C {capa.sym} 1560 2600 0 0 {name=CW23 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 2570 0 0 {name=l275 lab=run2}
C {lab_pin.sym} 1560 2630 0 0 {name=l276 lab=vss}
C {capa.sym} 1820 2600 0 0 {name=CW24 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 2570 0 0 {name=l277 lab=s_c3_1}
C {lab_pin.sym} 1820 2630 0 0 {name=l278 lab=vss}
C {capa.sym} 0 2800 0 0 {name=CW25 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2770 0 0 {name=l279 lab=s_e2_1}
C {lab_pin.sym} 0 2830 0 0 {name=l280 lab=vss}
C {capa.sym} 260 2800 0 0 {name=CW26 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 2770 0 0 {name=l281 lab=s_ka_1}
C {lab_pin.sym} 260 2830 0 0 {name=l282 lab=vss}
C {capa.sym} 520 2800 0 0 {name=CW27 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 2770 0 0 {name=l283 lab=s_kb_1}
C {lab_pin.sym} 520 2830 0 0 {name=l284 lab=vss}
C {capa.sym} 780 2800 0 0 {name=CW28 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 2770 0 0 {name=l285 lab=s_mi1n_1}
C {lab_pin.sym} 780 2830 0 0 {name=l286 lab=vss}
C {capa.sym} 1040 2800 0 0 {name=CW29 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 2770 0 0 {name=l287 lab=s_mi2n_1}
C {lab_pin.sym} 1040 2830 0 0 {name=l288 lab=vss}
C {capa.sym} 1300 2800 0 0 {name=CW30 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 2770 0 0 {name=l289 lab=w0}
C {lab_pin.sym} 1300 2830 0 0 {name=l290 lab=vss}
C {capa.sym} 1560 2800 0 0 {name=CW31 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 2770 0 0 {name=l291 lab=w1}
C {lab_pin.sym} 1560 2830 0 0 {name=l292 lab=vss}
C {capa.sym} 1820 2800 0 0 {name=CW32 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 2770 0 0 {name=l293 lab=w2}
C {lab_pin.sym} 1820 2830 0 0 {name=l294 lab=vss}
C {capa.sym} 0 3000 0 0 {name=CW33 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2970 0 0 {name=l295 lab=w3}
C {lab_pin.sym} 0 3030 0 0 {name=l296 lab=vss}
C {capa.sym} 260 3000 0 0 {name=CW34 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 2970 0 0 {name=l297 lab=w4}
C {lab_pin.sym} 260 3030 0 0 {name=l298 lab=vss}
