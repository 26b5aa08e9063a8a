v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=div}
C {opin.sym} -300 -340 0 0 {name=p3 lab=up}
C {opin.sym} -300 -310 0 0 {name=p4 lab=upb}
C {opin.sym} -300 -280 0 0 {name=p5 lab=dn}
C {opin.sym} -300 -250 0 0 {name=p6 lab=dnb}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=vss}
T {NAND-RESET TRI-STATE PHASE-FREQUENCY DETECTOR} -300 -560 0 0 0.4 0.4 {}
T {U FLIP-FLOP, D HIGH} -100 110 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 200 0 0 {name=NP1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=un1}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=un4}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {nfin 1: parallel pull-up} -40 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 200 0 0 {name=NP2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=un1}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=un2}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vdd}
T {nfin 1: parallel pull-up} 220 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 200 0 0 {name=NN1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=un1}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=un4}
C {lab_pin.sym} 540 230 0 0 {name=l11 lab=s_un1_1}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=vss}
T {nfin 2: two in series} 480 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 200 0 0 {name=NN2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 170 0 0 {name=l13 lab=s_un1_1}
C {lab_pin.sym} 760 200 0 0 {name=l14 lab=un2}
C {lab_pin.sym} 800 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l16 lab=vss}
T {nfin 2: two in series} 740 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 200 0 0 {name=NP3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 170 0 0 {name=l17 lab=un2}
C {lab_pin.sym} 1020 200 0 0 {name=l18 lab=un1}
C {lab_pin.sym} 1060 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l20 lab=vdd}
T {nfin 1: parallel pull-up} 1000 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 200 0 0 {name=NP4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 170 0 0 {name=l21 lab=un2}
C {lab_pin.sym} 1280 200 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 1320 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 200 0 0 {name=l24 lab=vdd}
T {nfin 1: parallel pull-up} 1260 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 200 0 0 {name=NP5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1580 170 0 0 {name=l25 lab=un2}
C {lab_pin.sym} 1540 200 0 0 {name=l26 lab=clrb}
C {lab_pin.sym} 1580 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l28 lab=vdd}
T {nfin 1: parallel pull-up} 1520 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1820 200 0 0 {name=NN3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 170 0 0 {name=l29 lab=un2}
C {lab_pin.sym} 1800 200 0 0 {name=l30 lab=un1}
C {lab_pin.sym} 1840 230 0 0 {name=l31 lab=s_un2_1}
C {lab_pin.sym} 1840 200 0 0 {name=l32 lab=vss}
T {nfin 2: three in series} 1780 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 400 0 0 {name=NN4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=s_un2_1}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=s_un2_2}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
T {nfin 2: three in series} -40 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 400 0 0 {name=NN5 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 370 0 0 {name=l37 lab=s_un2_2}
C {lab_pin.sym} 240 400 0 0 {name=l38 lab=clrb}
C {lab_pin.sym} 280 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=vss}
T {nfin 2: three in series} 220 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 400 0 0 {name=NP6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 370 0 0 {name=l41 lab=un3}
C {lab_pin.sym} 500 400 0 0 {name=l42 lab=un2}
C {lab_pin.sym} 540 430 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l44 lab=vdd}
T {nfin 1: parallel pull-up} 480 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 780 400 0 0 {name=NP7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 370 0 0 {name=l45 lab=un3}
C {lab_pin.sym} 760 400 0 0 {name=l46 lab=ref}
C {lab_pin.sym} 800 430 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 800 400 0 0 {name=l48 lab=vdd}
T {nfin 1: parallel pull-up} 740 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 400 0 0 {name=NP8 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 370 0 0 {name=l49 lab=un3}
C {lab_pin.sym} 1020 400 0 0 {name=l50 lab=un4}
C {lab_pin.sym} 1060 430 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l52 lab=vdd}
T {nfin 1: parallel pull-up} 1000 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1300 400 0 0 {name=NN6 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 370 0 0 {name=l53 lab=un3}
C {lab_pin.sym} 1280 400 0 0 {name=l54 lab=un2}
C {lab_pin.sym} 1320 430 0 0 {name=l55 lab=s_un3_1}
C {lab_pin.sym} 1320 400 0 0 {name=l56 lab=vss}
T {nfin 2: three in series} 1260 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 400 0 0 {name=NN7 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 370 0 0 {name=l57 lab=s_un3_1}
C {lab_pin.sym} 1540 400 0 0 {name=l58 lab=ref}
C {lab_pin.sym} 1580 430 0 0 {name=l59 lab=s_un3_2}
C {lab_pin.sym} 1580 400 0 0 {name=l60 lab=vss}
T {nfin 2: three in series} 1520 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1820 400 0 0 {name=NN8 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 370 0 0 {name=l61 lab=s_un3_2}
C {lab_pin.sym} 1800 400 0 0 {name=l62 lab=un4}
C {lab_pin.sym} 1840 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l64 lab=vss}
T {nfin 2: three in series} 1780 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 600 0 0 {name=NP9 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=un4}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=un3}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vdd}
T {nfin 1: parallel pull-up} -40 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 600 0 0 {name=NP10 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 570 0 0 {name=l69 lab=un4}
C {lab_pin.sym} 240 600 0 0 {name=l70 lab=clrb}
C {lab_pin.sym} 280 630 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l72 lab=vdd}
T {nfin 1: parallel pull-up} 220 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 600 0 0 {name=NN9 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 570 0 0 {name=l73 lab=un4}
C {lab_pin.sym} 500 600 0 0 {name=l74 lab=un3}
C {lab_pin.sym} 540 630 0 0 {name=l75 lab=s_un4_1}
C {lab_pin.sym} 540 600 0 0 {name=l76 lab=vss}
T {nfin 2: two in series} 480 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 600 0 0 {name=NN10 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 570 0 0 {name=l77 lab=s_un4_1}
C {lab_pin.sym} 760 600 0 0 {name=l78 lab=clrb}
C {lab_pin.sym} 800 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l80 lab=vss}
T {nfin 2: two in series} 740 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 600 0 0 {name=NP11 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 570 0 0 {name=l81 lab=uq}
C {lab_pin.sym} 1020 600 0 0 {name=l82 lab=un2}
C {lab_pin.sym} 1060 630 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l84 lab=vdd}
T {nfin 1: parallel pull-up} 1000 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 600 0 0 {name=NP12 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 570 0 0 {name=l85 lab=uq}
C {lab_pin.sym} 1280 600 0 0 {name=l86 lab=uqb}
C {lab_pin.sym} 1320 630 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1320 600 0 0 {name=l88 lab=vdd}
T {nfin 1: parallel pull-up} 1260 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 600 0 0 {name=NN11 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 570 0 0 {name=l89 lab=uq}
C {lab_pin.sym} 1540 600 0 0 {name=l90 lab=un2}
C {lab_pin.sym} 1580 630 0 0 {name=l91 lab=s_uq_1}
C {lab_pin.sym} 1580 600 0 0 {name=l92 lab=vss}
T {nfin 2: two in series} 1520 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1820 600 0 0 {name=NN12 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 570 0 0 {name=l93 lab=s_uq_1}
C {lab_pin.sym} 1800 600 0 0 {name=l94 lab=uqb}
C {lab_pin.sym} 1840 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1840 600 0 0 {name=l96 lab=vss}
T {nfin 2: two in series} 1780 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 800 0 0 {name=NP13 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=uqb}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=uq}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vdd}
T {nfin 1: parallel pull-up} -40 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 800 0 0 {name=NP14 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 770 0 0 {name=l101 lab=uqb}
C {lab_pin.sym} 240 800 0 0 {name=l102 lab=un3}
C {lab_pin.sym} 280 830 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l104 lab=vdd}
T {nfin 1: parallel pull-up} 220 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 800 0 0 {name=NP15 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 770 0 0 {name=l105 lab=uqb}
C {lab_pin.sym} 500 800 0 0 {name=l106 lab=clrb}
C {lab_pin.sym} 540 830 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 540 800 0 0 {name=l108 lab=vdd}
T {nfin 1: parallel pull-up} 480 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 800 0 0 {name=NN13 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 770 0 0 {name=l109 lab=uqb}
C {lab_pin.sym} 760 800 0 0 {name=l110 lab=uq}
C {lab_pin.sym} 800 830 0 0 {name=l111 lab=s_uqb_1}
C {lab_pin.sym} 800 800 0 0 {name=l112 lab=vss}
T {nfin 2: three in series} 740 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 800 0 0 {name=NN14 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 770 0 0 {name=l113 lab=s_uqb_1}
C {lab_pin.sym} 1020 800 0 0 {name=l114 lab=un3}
C {lab_pin.sym} 1060 830 0 0 {name=l115 lab=s_uqb_2}
C {lab_pin.sym} 1060 800 0 0 {name=l116 lab=vss}
T {nfin 2: three in series} 1000 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1300 800 0 0 {name=NN15 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 770 0 0 {name=l117 lab=s_uqb_2}
C {lab_pin.sym} 1280 800 0 0 {name=l118 lab=clrb}
C {lab_pin.sym} 1320 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l120 lab=vss}
T {nfin 2: three in series} 1260 845 0 0 0.2 0.2 {}
T {U DRIVERS} -100 910 0 0 0.4 0.4 {}
T {The pass gate stands in for the first inverter of the true output, so both outputs are two stages from q.} -100 940 0 0 0.25 0.25 {}
C {sym/pfet.sym} 0 1000 0 0 {name=NP16 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 970 0 0 {name=l121 lab=ua}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=uq}
C {lab_pin.sym} 20 1030 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=vdd}
T {nfin 2: first stage, true output} -40 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 1000 0 0 {name=NN16 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 970 0 0 {name=l125 lab=ua}
C {lab_pin.sym} 240 1000 0 0 {name=l126 lab=uq}
C {lab_pin.sym} 280 1030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l128 lab=vss}
T {nfin 2: first stage, true output} 220 1045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 1000 0 0 {name=NP17 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 540 970 0 0 {name=l129 lab=up}
C {lab_pin.sym} 500 1000 0 0 {name=l130 lab=ua}
C {lab_pin.sym} 540 1030 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 540 1000 0 0 {name=l132 lab=vdd}
T {nfin 4/3: drives the pump switch} 480 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 1000 0 0 {name=NN17 model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 800 970 0 0 {name=l133 lab=up}
C {lab_pin.sym} 760 1000 0 0 {name=l134 lab=ua}
C {lab_pin.sym} 800 1030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l136 lab=vss}
T {nfin 4/3: drives the pump switch} 740 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 1000 0 0 {name=NN18 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 970 0 0 {name=l137 lab=uq}
C {lab_pin.sym} 1020 1000 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1060 1030 0 0 {name=l139 lab=ut}
C {lab_pin.sym} 1060 1000 0 0 {name=l140 lab=vss}
T {nfin 2: pass gate matched to an inverter} 1000 1045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 1000 0 0 {name=NP18 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 970 0 0 {name=l141 lab=uq}
C {lab_pin.sym} 1280 1000 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1320 1030 0 0 {name=l143 lab=ut}
C {lab_pin.sym} 1320 1000 0 0 {name=l144 lab=vdd}
T {nfin 2: pass gate matched to an inverter} 1260 1045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 1000 0 0 {name=NP19 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1580 970 0 0 {name=l145 lab=upb}
C {lab_pin.sym} 1540 1000 0 0 {name=l146 lab=ut}
C {lab_pin.sym} 1580 1030 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l148 lab=vdd}
T {nfin 4/3: drives the pump switch} 1520 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1820 1000 0 0 {name=NN19 model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1840 970 0 0 {name=l149 lab=upb}
C {lab_pin.sym} 1800 1000 0 0 {name=l150 lab=ut}
C {lab_pin.sym} 1840 1030 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1840 1000 0 0 {name=l152 lab=vss}
T {nfin 4/3: drives the pump switch} 1780 1045 0 0 0.2 0.2 {}
T {D FLIP-FLOP, D HIGH} -100 1310 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 1400 0 0 {name=NP20 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l153 lab=dn1}
C {lab_pin.sym} -20 1400 0 0 {name=l154 lab=dn4}
C {lab_pin.sym} 20 1430 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l156 lab=vdd}
T {nfin 1: parallel pull-up} -40 1445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 1400 0 0 {name=NP21 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 1370 0 0 {name=l157 lab=dn1}
C {lab_pin.sym} 240 1400 0 0 {name=l158 lab=dn2}
C {lab_pin.sym} 280 1430 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 280 1400 0 0 {name=l160 lab=vdd}
T {nfin 1: parallel pull-up} 220 1445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 1400 0 0 {name=NN20 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 1370 0 0 {name=l161 lab=dn1}
C {lab_pin.sym} 500 1400 0 0 {name=l162 lab=dn4}
C {lab_pin.sym} 540 1430 0 0 {name=l163 lab=s_dn1_1}
C {lab_pin.sym} 540 1400 0 0 {name=l164 lab=vss}
T {nfin 2: two in series} 480 1445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 1400 0 0 {name=NN21 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 1370 0 0 {name=l165 lab=s_dn1_1}
C {lab_pin.sym} 760 1400 0 0 {name=l166 lab=dn2}
C {lab_pin.sym} 800 1430 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 800 1400 0 0 {name=l168 lab=vss}
T {nfin 2: two in series} 740 1445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 1400 0 0 {name=NP22 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 1370 0 0 {name=l169 lab=dn2}
C {lab_pin.sym} 1020 1400 0 0 {name=l170 lab=dn1}
C {lab_pin.sym} 1060 1430 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1060 1400 0 0 {name=l172 lab=vdd}
T {nfin 1: parallel pull-up} 1000 1445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 1400 0 0 {name=NP23 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 1370 0 0 {name=l173 lab=dn2}
C {lab_pin.sym} 1280 1400 0 0 {name=l174 lab=div}
C {lab_pin.sym} 1320 1430 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1320 1400 0 0 {name=l176 lab=vdd}
T {nfin 1: parallel pull-up} 1260 1445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 1400 0 0 {name=NP24 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1580 1370 0 0 {name=l177 lab=dn2}
C {lab_pin.sym} 1540 1400 0 0 {name=l178 lab=clrb}
C {lab_pin.sym} 1580 1430 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1580 1400 0 0 {name=l180 lab=vdd}
T {nfin 1: parallel pull-up} 1520 1445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1820 1400 0 0 {name=NN22 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 1370 0 0 {name=l181 lab=dn2}
C {lab_pin.sym} 1800 1400 0 0 {name=l182 lab=dn1}
C {lab_pin.sym} 1840 1430 0 0 {name=l183 lab=s_dn2_1}
C {lab_pin.sym} 1840 1400 0 0 {name=l184 lab=vss}
T {nfin 2: three in series} 1780 1445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1600 0 0 {name=NN23 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 1570 0 0 {name=l185 lab=s_dn2_1}
C {lab_pin.sym} -20 1600 0 0 {name=l186 lab=div}
C {lab_pin.sym} 20 1630 0 0 {name=l187 lab=s_dn2_2}
C {lab_pin.sym} 20 1600 0 0 {name=l188 lab=vss}
T {nfin 2: three in series} -40 1645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 1600 0 0 {name=NN24 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 1570 0 0 {name=l189 lab=s_dn2_2}
C {lab_pin.sym} 240 1600 0 0 {name=l190 lab=clrb}
C {lab_pin.sym} 280 1630 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=l192 lab=vss}
T {nfin 2: three in series} 220 1645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 1600 0 0 {name=NP25 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 1570 0 0 {name=l193 lab=dn3}
C {lab_pin.sym} 500 1600 0 0 {name=l194 lab=dn2}
C {lab_pin.sym} 540 1630 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 540 1600 0 0 {name=l196 lab=vdd}
T {nfin 1: parallel pull-up} 480 1645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 780 1600 0 0 {name=NP26 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 1570 0 0 {name=l197 lab=dn3}
C {lab_pin.sym} 760 1600 0 0 {name=l198 lab=div}
C {lab_pin.sym} 800 1630 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 800 1600 0 0 {name=l200 lab=vdd}
T {nfin 1: parallel pull-up} 740 1645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 1600 0 0 {name=NP27 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 1570 0 0 {name=l201 lab=dn3}
C {lab_pin.sym} 1020 1600 0 0 {name=l202 lab=dn4}
C {lab_pin.sym} 1060 1630 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1060 1600 0 0 {name=l204 lab=vdd}
T {nfin 1: parallel pull-up} 1000 1645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1300 1600 0 0 {name=NN25 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 1570 0 0 {name=l205 lab=dn3}
C {lab_pin.sym} 1280 1600 0 0 {name=l206 lab=dn2}
C {lab_pin.sym} 1320 1630 0 0 {name=l207 lab=s_dn3_1}
C {lab_pin.sym} 1320 1600 0 0 {name=l208 lab=vss}
T {nfin 2: three in series} 1260 1645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 1600 0 0 {name=NN26 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 1570 0 0 {name=l209 lab=s_dn3_1}
C {lab_pin.sym} 1540 1600 0 0 {name=l210 lab=div}
C {lab_pin.sym} 1580 1630 0 0 {name=l211 lab=s_dn3_2}
C {lab_pin.sym} 1580 1600 0 0 {name=l212 lab=vss}
T {nfin 2: three in series} 1520 1645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1820 1600 0 0 {name=NN27 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 1570 0 0 {name=l213 lab=s_dn3_2}
C {lab_pin.sym} 1800 1600 0 0 {name=l214 lab=dn4}
C {lab_pin.sym} 1840 1630 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1840 1600 0 0 {name=l216 lab=vss}
T {nfin 2: three in series} 1780 1645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1800 0 0 {name=NP28 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l217 lab=dn4}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=dn3}
C {lab_pin.sym} 20 1830 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l220 lab=vdd}
T {nfin 1: parallel pull-up} -40 1845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 1800 0 0 {name=NP29 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 1770 0 0 {name=l221 lab=dn4}
C {lab_pin.sym} 240 1800 0 0 {name=l222 lab=clrb}
C {lab_pin.sym} 280 1830 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 280 1800 0 0 {name=l224 lab=vdd}
T {nfin 1: parallel pull-up} 220 1845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 1800 0 0 {name=NN28 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 1770 0 0 {name=l225 lab=dn4}
C {lab_pin.sym} 500 1800 0 0 {name=l226 lab=dn3}
C {lab_pin.sym} 540 1830 0 0 {name=l227 lab=s_dn4_1}
C {lab_pin.sym} 540 1800 0 0 {name=l228 lab=vss}
T {nfin 2: two in series} 480 1845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 1800 0 0 {name=NN29 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 1770 0 0 {name=l229 lab=s_dn4_1}
C {lab_pin.sym} 760 1800 0 0 {name=l230 lab=clrb}
C {lab_pin.sym} 800 1830 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 800 1800 0 0 {name=l232 lab=vss}
T {nfin 2: two in series} 740 1845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 1800 0 0 {name=NP30 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 1770 0 0 {name=l233 lab=dq}
C {lab_pin.sym} 1020 1800 0 0 {name=l234 lab=dn2}
C {lab_pin.sym} 1060 1830 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1060 1800 0 0 {name=l236 lab=vdd}
T {nfin 1: parallel pull-up} 1000 1845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 1800 0 0 {name=NP31 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 1770 0 0 {name=l237 lab=dq}
C {lab_pin.sym} 1280 1800 0 0 {name=l238 lab=dqb}
C {lab_pin.sym} 1320 1830 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 1320 1800 0 0 {name=l240 lab=vdd}
T {nfin 1: parallel pull-up} 1260 1845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 1800 0 0 {name=NN30 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 1770 0 0 {name=l241 lab=dq}
C {lab_pin.sym} 1540 1800 0 0 {name=l242 lab=dn2}
C {lab_pin.sym} 1580 1830 0 0 {name=l243 lab=s_dq_1}
C {lab_pin.sym} 1580 1800 0 0 {name=l244 lab=vss}
T {nfin 2: two in series} 1520 1845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1820 1800 0 0 {name=NN31 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 1770 0 0 {name=l245 lab=s_dq_1}
C {lab_pin.sym} 1800 1800 0 0 {name=l246 lab=dqb}
C {lab_pin.sym} 1840 1830 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1840 1800 0 0 {name=l248 lab=vss}
T {nfin 2: two in series} 1780 1845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 2000 0 0 {name=NP32 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1970 0 0 {name=l249 lab=dqb}
C {lab_pin.sym} -20 2000 0 0 {name=l250 lab=dq}
C {lab_pin.sym} 20 2030 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l252 lab=vdd}
T {nfin 1: parallel pull-up} -40 2045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 2000 0 0 {name=NP33 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 1970 0 0 {name=l253 lab=dqb}
C {lab_pin.sym} 240 2000 0 0 {name=l254 lab=dn3}
C {lab_pin.sym} 280 2030 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 280 2000 0 0 {name=l256 lab=vdd}
T {nfin 1: parallel pull-up} 220 2045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 2000 0 0 {name=NP34 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 1970 0 0 {name=l257 lab=dqb}
C {lab_pin.sym} 500 2000 0 0 {name=l258 lab=clrb}
C {lab_pin.sym} 540 2030 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 540 2000 0 0 {name=l260 lab=vdd}
T {nfin 1: parallel pull-up} 480 2045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 2000 0 0 {name=NN32 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 1970 0 0 {name=l261 lab=dqb}
C {lab_pin.sym} 760 2000 0 0 {name=l262 lab=dq}
C {lab_pin.sym} 800 2030 0 0 {name=l263 lab=s_dqb_1}
C {lab_pin.sym} 800 2000 0 0 {name=l264 lab=vss}
T {nfin 2: three in series} 740 2045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 2000 0 0 {name=NN33 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 1970 0 0 {name=l265 lab=s_dqb_1}
C {lab_pin.sym} 1020 2000 0 0 {name=l266 lab=dn3}
C {lab_pin.sym} 1060 2030 0 0 {name=l267 lab=s_dqb_2}
C {lab_pin.sym} 1060 2000 0 0 {name=l268 lab=vss}
T {nfin 2: three in series} 1000 2045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1300 2000 0 0 {name=NN34 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 1970 0 0 {name=l269 lab=s_dqb_2}
C {lab_pin.sym} 1280 2000 0 0 {name=l270 lab=clrb}
C {lab_pin.sym} 1320 2030 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1320 2000 0 0 {name=l272 lab=vss}
T {nfin 2: three in series} 1260 2045 0 0 0.2 0.2 {}
T {D DRIVERS} -100 2110 0 0 0.4 0.4 {}
T {The pass gate stands in for the first inverter of the true output, so both outputs are two stages from q.} -100 2140 0 0 0.25 0.25 {}
C {sym/pfet.sym} 0 2200 0 0 {name=NP35 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 2170 0 0 {name=l273 lab=da}
C {lab_pin.sym} -20 2200 0 0 {name=l274 lab=dq}
C {lab_pin.sym} 20 2230 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 20 2200 0 0 {name=l276 lab=vdd}
T {nfin 2: first stage, true output} -40 2245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 2200 0 0 {name=NN35 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 2170 0 0 {name=l277 lab=da}
C {lab_pin.sym} 240 2200 0 0 {name=l278 lab=dq}
C {lab_pin.sym} 280 2230 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 280 2200 0 0 {name=l280 lab=vss}
T {nfin 2: first stage, true output} 220 2245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 2200 0 0 {name=NP36 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 540 2170 0 0 {name=l281 lab=dn}
C {lab_pin.sym} 500 2200 0 0 {name=l282 lab=da}
C {lab_pin.sym} 540 2230 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 540 2200 0 0 {name=l284 lab=vdd}
T {nfin 4/3: drives the pump switch} 480 2245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 2200 0 0 {name=NN36 model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 800 2170 0 0 {name=l285 lab=dn}
C {lab_pin.sym} 760 2200 0 0 {name=l286 lab=da}
C {lab_pin.sym} 800 2230 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 800 2200 0 0 {name=l288 lab=vss}
T {nfin 4/3: drives the pump switch} 740 2245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 2200 0 0 {name=NN37 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 2170 0 0 {name=l289 lab=dq}
C {lab_pin.sym} 1020 2200 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 1060 2230 0 0 {name=l291 lab=dt}
C {lab_pin.sym} 1060 2200 0 0 {name=l292 lab=vss}
T {nfin 2: pass gate matched to an inverter} 1000 2245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 2200 0 0 {name=NP37 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 2170 0 0 {name=l293 lab=dq}
C {lab_pin.sym} 1280 2200 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 1320 2230 0 0 {name=l295 lab=dt}
C {lab_pin.sym} 1320 2200 0 0 {name=l296 lab=vdd}
T {nfin 2: pass gate matched to an inverter} 1260 2245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 2200 0 0 {name=NP38 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1580 2170 0 0 {name=l297 lab=dnb}
C {lab_pin.sym} 1540 2200 0 0 {name=l298 lab=dt}
C {lab_pin.sym} 1580 2230 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 1580 2200 0 0 {name=l300 lab=vdd}
T {nfin 4/3: drives the pump switch} 1520 2245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1820 2200 0 0 {name=NN38 model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1840 2170 0 0 {name=l301 lab=dnb}
C {lab_pin.sym} 1800 2200 0 0 {name=l302 lab=dt}
C {lab_pin.sym} 1840 2230 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1840 2200 0 0 {name=l304 lab=vss}
T {nfin 4/3: drives the pump switch} 1780 2245 0 0 0.2 0.2 {}
T {RESET DELAY} -100 2510 0 0 0.4 0.4 {}
T {The chain sets the reset pulse. 2 inverters at l=21n give 60 to 80 ps at ss.} -100 2540 0 0 0.25 0.25 {}
C {sym/pfet.sym} 0 2600 0 0 {name=NP39 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2570 0 0 {name=l305 lab=r0}
C {lab_pin.sym} -20 2600 0 0 {name=l306 lab=uq}
C {lab_pin.sym} 20 2630 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 20 2600 0 0 {name=l308 lab=vdd}
T {nfin 1: parallel pull-up} -40 2645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 2600 0 0 {name=NP40 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 2570 0 0 {name=l309 lab=r0}
C {lab_pin.sym} 240 2600 0 0 {name=l310 lab=dq}
C {lab_pin.sym} 280 2630 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 280 2600 0 0 {name=l312 lab=vdd}
T {nfin 1: parallel pull-up} 220 2645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 2600 0 0 {name=NN39 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 2570 0 0 {name=l313 lab=r0}
C {lab_pin.sym} 500 2600 0 0 {name=l314 lab=uq}
C {lab_pin.sym} 540 2630 0 0 {name=l315 lab=s_r0_1}
C {lab_pin.sym} 540 2600 0 0 {name=l316 lab=vss}
T {nfin 2: two in series} 480 2645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 2600 0 0 {name=NN40 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 2570 0 0 {name=l317 lab=s_r0_1}
C {lab_pin.sym} 760 2600 0 0 {name=l318 lab=dq}
C {lab_pin.sym} 800 2630 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 800 2600 0 0 {name=l320 lab=vss}
T {nfin 2: two in series} 740 2645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 2600 0 0 {name=NP41 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 2570 0 0 {name=l321 lab=r1}
C {lab_pin.sym} 1020 2600 0 0 {name=l322 lab=r0}
C {lab_pin.sym} 1060 2630 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 1060 2600 0 0 {name=l324 lab=vdd}
T {nfin 2, l 21n: delay stage} 1000 2645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1300 2600 0 0 {name=NN41 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 2570 0 0 {name=l325 lab=r1}
C {lab_pin.sym} 1280 2600 0 0 {name=l326 lab=r0}
C {lab_pin.sym} 1320 2630 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 1320 2600 0 0 {name=l328 lab=vss}
T {nfin 2, l 21n: delay stage} 1260 2645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 2600 0 0 {name=NP42 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 2570 0 0 {name=l329 lab=r2}
C {lab_pin.sym} 1540 2600 0 0 {name=l330 lab=r1}
C {lab_pin.sym} 1580 2630 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 1580 2600 0 0 {name=l332 lab=vdd}
T {nfin 2, l 21n: delay stage} 1520 2645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1820 2600 0 0 {name=NN42 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 2570 0 0 {name=l333 lab=r2}
C {lab_pin.sym} 1800 2600 0 0 {name=l334 lab=r1}
C {lab_pin.sym} 1840 2630 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 1840 2600 0 0 {name=l336 lab=vss}
T {nfin 2, l 21n: delay stage} 1780 2645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 2800 0 0 {name=NP43 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 2770 0 0 {name=l337 lab=rz}
C {lab_pin.sym} -20 2800 0 0 {name=l338 lab=r2}
C {lab_pin.sym} 20 2830 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 20 2800 0 0 {name=l340 lab=vdd}
T {nfin 2: sharpens the chain output} -40 2845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 2800 0 0 {name=NN43 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 2770 0 0 {name=l341 lab=rz}
C {lab_pin.sym} 240 2800 0 0 {name=l342 lab=r2}
C {lab_pin.sym} 280 2830 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 280 2800 0 0 {name=l344 lab=vss}
T {nfin 2: sharpens the chain output} 220 2845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 2800 0 0 {name=NP44 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 540 2770 0 0 {name=l345 lab=clrb}
C {lab_pin.sym} 500 2800 0 0 {name=l346 lab=rz}
C {lab_pin.sym} 540 2830 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 540 2800 0 0 {name=l348 lab=vdd}
T {nfin 4: drives six clear inputs} 480 2845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 2800 0 0 {name=NN44 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 800 2770 0 0 {name=l349 lab=clrb}
C {lab_pin.sym} 760 2800 0 0 {name=l350 lab=rz}
C {lab_pin.sym} 800 2830 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 800 2800 0 0 {name=l352 lab=vss}
T {nfin 4: drives six clear inputs} 740 2845 0 0 0.2 0.2 {}
T {WIRE LOAD} -100 2910 0 0 0.4 0.4 {}
C {capa.sym} 0 3000 0 0 {name=CW1 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2970 0 0 {name=l353 lab=clrb}
C {lab_pin.sym} 0 3030 0 0 {name=l354 lab=vss}
C {capa.sym} 260 3000 0 0 {name=CW2 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 2970 0 0 {name=l355 lab=da}
C {lab_pin.sym} 260 3030 0 0 {name=l356 lab=vss}
C {capa.sym} 520 3000 0 0 {name=CW3 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 2970 0 0 {name=l357 lab=dn1}
C {lab_pin.sym} 520 3030 0 0 {name=l358 lab=vss}
C {capa.sym} 780 3000 0 0 {name=CW4 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 2970 0 0 {name=l359 lab=dn2}
C {lab_pin.sym} 780 3030 0 0 {name=l360 lab=vss}
C {capa.sym} 1040 3000 0 0 {name=CW5 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 2970 0 0 {name=l361 lab=dn3}
C {lab_pin.sym} 1040 3030 0 0 {name=l362 lab=vss}
C {capa.sym} 1300 3000 0 0 {name=CW6 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 2970 0 0 {name=l363 lab=dn4}
C {lab_pin.sym} 1300 3030 0 0 {name=l364 lab=vss}
C {capa.sym} 1560 3000 0 0 {name=CW7 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 2970 0 0 {name=l365 lab=dq}
C {lab_pin.sym} 1560 3030 0 0 {name=l366 lab=vss}
C {capa.sym} 1820 3000 0 0 {name=CW8 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 2970 0 0 {name=l367 lab=dqb}
C {lab_pin.sym} 1820 3030 0 0 {name=l368 lab=vss}
C {capa.sym} 0 3200 0 0 {name=CW9 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 3170 0 0 {name=l369 lab=dt}
C {lab_pin.sym} 0 3230 0 0 {name=l370 lab=vss}
C {capa.sym} 260 3200 0 0 {name=CW10 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 3170 0 0 {name=l371 lab=r0}
C {lab_pin.sym} 260 3230 0 0 {name=l372 lab=vss}
C {capa.sym} 520 3200 0 0 {name=CW11 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 3170 0 0 {name=l373 lab=r1}
C {lab_pin.sym} 520 3230 0 0 {name=l374 lab=vss}
C {capa.sym} 780 3200 0 0 {name=CW12 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 3170 0 0 {name=l375 lab=r2}
C {lab_pin.sym} 780 3230 0 0 {name=l376 lab=vss}
C {capa.sym} 1040 3200 0 0 {name=CW13 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 3170 0 0 {name=l377 lab=rz}
C {lab_pin.sym} 1040 3230 0 0 {name=l378 lab=vss}
C {capa.sym} 1300 3200 0 0 {name=CW14 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 3170 0 0 {name=l379 lab=s_dn1_1}
C {lab_pin.sym} 1300 3230 0 0 {name=l380 lab=vss}
C {capa.sym} 1560 3200 0 0 {name=CW15 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 3170 0 0 {name=l381 lab=s_dn2_1}
C {lab_pin.sym} 1560 3230 0 0 {name=l382 lab=vss}
C {capa.sym} 1820 3200 0 0 {name=CW16 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 3170 0 0 {name=l383 lab=s_dn2_2}
C {lab_pin.sym} 1820 3230 0 0 {name=l384 lab=vss}
C {capa.sym} 0 3400 0 0 {name=CW17 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 3370 0 0 {name=l385 lab=s_dn3_1}
C {lab_pin.sym} 0 3430 0 0 {name=l386 lab=vss}
C {capa.sym} 260 3400 0 0 {name=CW18 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 3370 0 0 {name=l387 lab=s_dn3_2}
C {lab_pin.sym} 260 3430 0 0 {name=l388 lab=vss}
C {capa.sym} 520 3400 0 0 {name=CW19 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 3370 0 0 {name=l389 lab=s_dn4_1}
C {lab_pin.sym} 520 3430 0 0 {name=l390 lab=vss}
C {capa.sym} 780 3400 0 0 {name=CW20 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 3370 0 0 {name=l391 lab=s_dq_1}
C {lab_pin.sym} 780 3430 0 0 {name=l392 lab=vss}
C {capa.sym} 1040 3400 0 0 {name=CW21 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 3370 0 0 {name=l393 lab=s_dqb_1}
C {lab_pin.sym} 1040 3430 0 0 {name=l394 lab=vss}
C {capa.sym} 1300 3400 0 0 {name=CW22 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 3370 0 0 {name=l395 lab=s_dqb_2}
C {lab_pin.sym} 1300 3430 0 0 {name=l396 lab=vss}
C {capa.sym} 1560 3400 0 0 {name=CW23 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 3370 0 0 {name=l397 lab=s_r0_1}
C {lab_pin.sym} 1560 3430 0 0 {name=l398 lab=vss}
C {capa.sym} 1820 3400 0 0 {name=CW24 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 3370 0 0 {name=l399 lab=s_un1_1}
C {lab_pin.sym} 1820 3430 0 0 {name=l400 lab=vss}
C {capa.sym} 0 3600 0 0 {name=CW25 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 3570 0 0 {name=l401 lab=s_un2_1}
C {lab_pin.sym} 0 3630 0 0 {name=l402 lab=vss}
C {capa.sym} 260 3600 0 0 {name=CW26 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 3570 0 0 {name=l403 lab=s_un2_2}
C {lab_pin.sym} 260 3630 0 0 {name=l404 lab=vss}
C {capa.sym} 520 3600 0 0 {name=CW27 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 3570 0 0 {name=l405 lab=s_un3_1}
C {lab_pin.sym} 520 3630 0 0 {name=l406 lab=vss}
C {capa.sym} 780 3600 0 0 {name=CW28 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 3570 0 0 {name=l407 lab=s_un3_2}
C {lab_pin.sym} 780 3630 0 0 {name=l408 lab=vss}
C {capa.sym} 1040 3600 0 0 {name=CW29 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 3570 0 0 {name=l409 lab=s_un4_1}
C {lab_pin.sym} 1040 3630 0 0 {name=l410 lab=vss}
C {capa.sym} 1300 3600 0 0 {name=CW30 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 3570 0 0 {name=l411 lab=s_uq_1}
C {lab_pin.sym} 1300 3630 0 0 {name=l412 lab=vss}
C {capa.sym} 1560 3600 0 0 {name=CW31 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 3570 0 0 {name=l413 lab=s_uqb_1}
C {lab_pin.sym} 1560 3630 0 0 {name=l414 lab=vss}
C {capa.sym} 1820 3600 0 0 {name=CW32 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 3570 0 0 {name=l415 lab=s_uqb_2}
C {lab_pin.sym} 1820 3630 0 0 {name=l416 lab=vss}
C {capa.sym} 0 3800 0 0 {name=CW33 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 3770 0 0 {name=l417 lab=ua}
C {lab_pin.sym} 0 3830 0 0 {name=l418 lab=vss}
C {capa.sym} 260 3800 0 0 {name=CW34 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 3770 0 0 {name=l419 lab=un1}
C {lab_pin.sym} 260 3830 0 0 {name=l420 lab=vss}
C {capa.sym} 520 3800 0 0 {name=CW35 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 3770 0 0 {name=l421 lab=un2}
C {lab_pin.sym} 520 3830 0 0 {name=l422 lab=vss}
C {capa.sym} 780 3800 0 0 {name=CW36 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 3770 0 0 {name=l423 lab=un3}
C {lab_pin.sym} 780 3830 0 0 {name=l424 lab=vss}
C {capa.sym} 1040 3800 0 0 {name=CW37 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 3770 0 0 {name=l425 lab=un4}
C {lab_pin.sym} 1040 3830 0 0 {name=l426 lab=vss}
C {capa.sym} 1300 3800 0 0 {name=CW38 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 3770 0 0 {name=l427 lab=uq}
C {lab_pin.sym} 1300 3830 0 0 {name=l428 lab=vss}
C {capa.sym} 1560 3800 0 0 {name=CW39 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 3770 0 0 {name=l429 lab=uqb}
C {lab_pin.sym} 1560 3830 0 0 {name=l430 lab=vss}
C {capa.sym} 1820 3800 0 0 {name=CW40 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 3770 0 0 {name=l431 lab=ut}
C {lab_pin.sym} 1820 3830 0 0 {name=l432 lab=vss}
