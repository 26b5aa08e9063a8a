v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=modin}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=p}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=byp}
C {opin.sym} -300 -280 0 0 {name=p5 lab=q1}
C {opin.sym} -300 -250 0 0 {name=p6 lab=mod}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=vss}
T {While byp is high the cell is held at Q1 = 0, Q2 = P, MOD = 0 on its own clock.} -300 -560 0 0 0.3 0.3 {}
T {That is the state a running cell has at the modout edge, so re-entry is exact.} -300 -530 0 0 0.3 0.3 {}
T {NEXT STATE} -100 110 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 200 0 0 {name=NP1 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=s_dq1_1}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=q1}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {nfin 3: three in series} -40 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 200 0 0 {name=NP2 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=s_dq1_2}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=q2}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=s_dq1_1}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vdd}
T {nfin 3: three in series} 220 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 200 0 0 {name=NP3 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=dq1}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=byp}
C {lab_pin.sym} 540 230 0 0 {name=l11 lab=s_dq1_2}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=vdd}
T {nfin 3: three in series} 480 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 200 0 0 {name=NN1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 170 0 0 {name=l13 lab=dq1}
C {lab_pin.sym} 760 200 0 0 {name=l14 lab=q1}
C {lab_pin.sym} 800 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l16 lab=vss}
T {nfin 1: parallel pull-down} 740 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 200 0 0 {name=NN2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 170 0 0 {name=l17 lab=dq1}
C {lab_pin.sym} 1020 200 0 0 {name=l18 lab=q2}
C {lab_pin.sym} 1060 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l20 lab=vss}
T {nfin 1: parallel pull-down} 1000 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1300 200 0 0 {name=NN3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 170 0 0 {name=l21 lab=dq1}
C {lab_pin.sym} 1280 200 0 0 {name=l22 lab=byp}
C {lab_pin.sym} 1320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l24 lab=vss}
T {nfin 1: parallel pull-down} 1260 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 200 0 0 {name=NP4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1580 170 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1540 200 0 0 {name=l26 lab=q1}
C {lab_pin.sym} 1580 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l28 lab=vdd}
T {nfin 1: parallel pull-up} 1520 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1820 200 0 0 {name=NP5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1840 170 0 0 {name=l29 lab=x}
C {lab_pin.sym} 1800 200 0 0 {name=l30 lab=modin}
C {lab_pin.sym} 1840 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1840 200 0 0 {name=l32 lab=vdd}
T {nfin 1: parallel pull-up} 1780 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 400 0 0 {name=NN4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=x}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=q1}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=s_x_1}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
T {nfin 2: two in series} -40 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 400 0 0 {name=NN5 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 370 0 0 {name=l37 lab=s_x_1}
C {lab_pin.sym} 240 400 0 0 {name=l38 lab=modin}
C {lab_pin.sym} 280 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=vss}
T {nfin 2: two in series} 220 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 400 0 0 {name=NP6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 370 0 0 {name=l41 lab=xi}
C {lab_pin.sym} 500 400 0 0 {name=l42 lab=x}
C {lab_pin.sym} 540 430 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l44 lab=vdd}
T {nfin 1: pull-up} 480 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 400 0 0 {name=NN6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 370 0 0 {name=l45 lab=xi}
C {lab_pin.sym} 760 400 0 0 {name=l46 lab=x}
C {lab_pin.sym} 800 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l48 lab=vss}
T {nfin 1: pull-down} 740 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 400 0 0 {name=NP7 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 370 0 0 {name=l49 lab=s_y_1}
C {lab_pin.sym} 1020 400 0 0 {name=l50 lab=byp}
C {lab_pin.sym} 1060 430 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l52 lab=vdd}
T {nfin 2: two in series} 1000 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 400 0 0 {name=NP8 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 370 0 0 {name=l53 lab=y}
C {lab_pin.sym} 1280 400 0 0 {name=l54 lab=xi}
C {lab_pin.sym} 1320 430 0 0 {name=l55 lab=s_y_1}
C {lab_pin.sym} 1320 400 0 0 {name=l56 lab=vdd}
T {nfin 2: two in series} 1260 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 400 0 0 {name=NN7 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1580 370 0 0 {name=l57 lab=y}
C {lab_pin.sym} 1540 400 0 0 {name=l58 lab=byp}
C {lab_pin.sym} 1580 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l60 lab=vss}
T {nfin 1: parallel pull-down} 1520 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1820 400 0 0 {name=NN8 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1840 370 0 0 {name=l61 lab=y}
C {lab_pin.sym} 1800 400 0 0 {name=l62 lab=xi}
C {lab_pin.sym} 1840 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l64 lab=vss}
T {nfin 1: parallel pull-down} 1780 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 600 0 0 {name=NP9 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=pb}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=p}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vdd}
T {nfin 1: pull-up} -40 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 600 0 0 {name=NN9 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 570 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 240 600 0 0 {name=l70 lab=p}
C {lab_pin.sym} 280 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l72 lab=vss}
T {nfin 1: pull-down} 220 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 600 0 0 {name=NP10 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 570 0 0 {name=l73 lab=s_dq2_1}
C {lab_pin.sym} 500 600 0 0 {name=l74 lab=pb}
C {lab_pin.sym} 540 630 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l76 lab=vdd}
T {nfin 2: two in series} 480 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 780 600 0 0 {name=NP11 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 570 0 0 {name=l77 lab=dq2}
C {lab_pin.sym} 760 600 0 0 {name=l78 lab=y}
C {lab_pin.sym} 800 630 0 0 {name=l79 lab=s_dq2_1}
C {lab_pin.sym} 800 600 0 0 {name=l80 lab=vdd}
T {nfin 2: two in series} 740 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 600 0 0 {name=NN10 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 570 0 0 {name=l81 lab=dq2}
C {lab_pin.sym} 1020 600 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 1060 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l84 lab=vss}
T {nfin 1: parallel pull-down} 1000 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1300 600 0 0 {name=NN11 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 570 0 0 {name=l85 lab=dq2}
C {lab_pin.sym} 1280 600 0 0 {name=l86 lab=y}
C {lab_pin.sym} 1320 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l88 lab=vss}
T {nfin 1: parallel pull-down} 1260 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 600 0 0 {name=NP12 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 570 0 0 {name=l89 lab=s_dm_1}
C {lab_pin.sym} 1540 600 0 0 {name=l90 lab=x}
C {lab_pin.sym} 1580 630 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l92 lab=vdd}
T {nfin 2: two in series} 1520 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1820 600 0 0 {name=NP13 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 570 0 0 {name=l93 lab=dm}
C {lab_pin.sym} 1800 600 0 0 {name=l94 lab=byp}
C {lab_pin.sym} 1840 630 0 0 {name=l95 lab=s_dm_1}
C {lab_pin.sym} 1840 600 0 0 {name=l96 lab=vdd}
T {nfin 2: two in series} 1780 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 800 0 0 {name=NN12 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=dm}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=x}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vss}
T {nfin 1: parallel pull-down} -40 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 800 0 0 {name=NN13 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 770 0 0 {name=l101 lab=dm}
C {lab_pin.sym} 240 800 0 0 {name=l102 lab=byp}
C {lab_pin.sym} 280 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l104 lab=vss}
T {nfin 1: parallel pull-down} 220 845 0 0 0.2 0.2 {}
T {STATE} -100 910 0 0 0.4 0.4 {}
C {tspc_dff.sym} 0 1000 0 0 {name=X1}
C {lab_pin.sym} -80 960 0 0 {name=l105 lab=clk}
C {lab_pin.sym} 80 960 0 0 {name=l106 lab=dq1}
C {lab_pin.sym} -80 980 0 0 {name=l107 lab=q1}
C {lab_pin.sym} 80 980 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} -80 1000 0 0 {name=l109 lab=vss}
C {tspc_dff.sym} 260 1000 0 0 {name=X2}
C {lab_pin.sym} 180 960 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 340 960 0 0 {name=l111 lab=dq2}
C {lab_pin.sym} 180 980 0 0 {name=l112 lab=q2}
C {lab_pin.sym} 340 980 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=l114 lab=vss}
C {tspc_dff.sym} 520 1000 0 0 {name=X3}
C {lab_pin.sym} 440 960 0 0 {name=l115 lab=clk}
C {lab_pin.sym} 600 960 0 0 {name=l116 lab=dm}
C {lab_pin.sym} 440 980 0 0 {name=l117 lab=mod}
C {lab_pin.sym} 600 980 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 440 1000 0 0 {name=l119 lab=vss}
T {WIRE LOAD} -100 1110 0 0 0.4 0.4 {}
C {capa.sym} 0 1200 0 0 {name=CW1 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1170 0 0 {name=l120 lab=dm}
C {lab_pin.sym} 0 1230 0 0 {name=l121 lab=vss}
C {capa.sym} 260 1200 0 0 {name=CW2 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 1170 0 0 {name=l122 lab=dq1}
C {lab_pin.sym} 260 1230 0 0 {name=l123 lab=vss}
C {capa.sym} 520 1200 0 0 {name=CW3 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1170 0 0 {name=l124 lab=dq2}
C {lab_pin.sym} 520 1230 0 0 {name=l125 lab=vss}
C {capa.sym} 780 1200 0 0 {name=CW4 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 1170 0 0 {name=l126 lab=pb}
C {lab_pin.sym} 780 1230 0 0 {name=l127 lab=vss}
C {capa.sym} 1040 1200 0 0 {name=CW5 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1170 0 0 {name=l128 lab=q2}
C {lab_pin.sym} 1040 1230 0 0 {name=l129 lab=vss}
C {capa.sym} 1300 1200 0 0 {name=CW6 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1170 0 0 {name=l130 lab=s_dm_1}
C {lab_pin.sym} 1300 1230 0 0 {name=l131 lab=vss}
C {capa.sym} 1560 1200 0 0 {name=CW7 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 1170 0 0 {name=l132 lab=s_dq1_1}
C {lab_pin.sym} 1560 1230 0 0 {name=l133 lab=vss}
C {capa.sym} 1820 1200 0 0 {name=CW8 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 1170 0 0 {name=l134 lab=s_dq1_2}
C {lab_pin.sym} 1820 1230 0 0 {name=l135 lab=vss}
C {capa.sym} 0 1400 0 0 {name=CW9 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1370 0 0 {name=l136 lab=s_dq2_1}
C {lab_pin.sym} 0 1430 0 0 {name=l137 lab=vss}
C {capa.sym} 260 1400 0 0 {name=CW10 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 1370 0 0 {name=l138 lab=s_x_1}
C {lab_pin.sym} 260 1430 0 0 {name=l139 lab=vss}
C {capa.sym} 520 1400 0 0 {name=CW11 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1370 0 0 {name=l140 lab=s_y_1}
C {lab_pin.sym} 520 1430 0 0 {name=l141 lab=vss}
C {capa.sym} 780 1400 0 0 {name=CW12 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 1370 0 0 {name=l142 lab=x}
C {lab_pin.sym} 780 1430 0 0 {name=l143 lab=vss}
C {capa.sym} 1040 1400 0 0 {name=CW13 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1370 0 0 {name=l144 lab=xi}
C {lab_pin.sym} 1040 1430 0 0 {name=l145 lab=vss}
C {capa.sym} 1300 1400 0 0 {name=CW14 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1370 0 0 {name=l146 lab=y}
C {lab_pin.sym} 1300 1430 0 0 {name=l147 lab=vss}
