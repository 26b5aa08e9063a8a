v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=modin}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=p}
C {opin.sym} -300 -310 0 0 {name=p4 lab=q1}
C {opin.sym} -300 -280 0 0 {name=p5 lab=mod}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=vss}
T {Q1+ = NOR(Q1, Q2), Q2+ = Q1 MODIN P, MOD+ = Q1 MODIN} -300 -520 0 0 0.3 0.3 {}
T {NEXT STATE} -100 110 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 200 0 0 {name=NP1 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=s_dq1_1}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=q1}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {nfin 3: series pull-up in the 5 GHz loop} -40 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 200 0 0 {name=NP2 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=dq1}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=q2}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=s_dq1_1}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vdd}
T {nfin 3: series pull-up in the 5 GHz loop} 220 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 200 0 0 {name=NN1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=dq1}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=q1}
C {lab_pin.sym} 540 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=vss}
T {nfin 1: parallel pull-down} 480 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 200 0 0 {name=NN2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 170 0 0 {name=l13 lab=dq1}
C {lab_pin.sym} 760 200 0 0 {name=l14 lab=q2}
C {lab_pin.sym} 800 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l16 lab=vss}
T {nfin 1: parallel pull-down} 740 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 200 0 0 {name=NP3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 170 0 0 {name=l17 lab=x}
C {lab_pin.sym} 1020 200 0 0 {name=l18 lab=q1}
C {lab_pin.sym} 1060 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l20 lab=vdd}
T {nfin 1: parallel pull-up} 1000 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 200 0 0 {name=NP4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 170 0 0 {name=l21 lab=x}
C {lab_pin.sym} 1280 200 0 0 {name=l22 lab=modin}
C {lab_pin.sym} 1320 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 200 0 0 {name=l24 lab=vdd}
T {nfin 1: parallel pull-up} 1260 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 200 0 0 {name=NN3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 170 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1540 200 0 0 {name=l26 lab=q1}
C {lab_pin.sym} 1580 230 0 0 {name=l27 lab=s_x_1}
C {lab_pin.sym} 1580 200 0 0 {name=l28 lab=vss}
T {nfin 2: two in series} 1520 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1820 200 0 0 {name=NN4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 170 0 0 {name=l29 lab=s_x_1}
C {lab_pin.sym} 1800 200 0 0 {name=l30 lab=modin}
C {lab_pin.sym} 1840 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l32 lab=vss}
T {nfin 2: two in series} 1780 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 400 0 0 {name=NP5 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=dm}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=x}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {nfin 2: pull-up} -40 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 400 0 0 {name=NN5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 370 0 0 {name=l37 lab=dm}
C {lab_pin.sym} 240 400 0 0 {name=l38 lab=x}
C {lab_pin.sym} 280 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=vss}
T {nfin 1: pull-down} 220 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 400 0 0 {name=NP6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 370 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 500 400 0 0 {name=l42 lab=p}
C {lab_pin.sym} 540 430 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l44 lab=vdd}
T {nfin 1: pull-up} 480 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 400 0 0 {name=NN6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 370 0 0 {name=l45 lab=pb}
C {lab_pin.sym} 760 400 0 0 {name=l46 lab=p}
C {lab_pin.sym} 800 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l48 lab=vss}
T {nfin 1: pull-down} 740 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 400 0 0 {name=NP7 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 370 0 0 {name=l49 lab=s_dq2_1}
C {lab_pin.sym} 1020 400 0 0 {name=l50 lab=x}
C {lab_pin.sym} 1060 430 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l52 lab=vdd}
T {nfin 2: two in series} 1000 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 400 0 0 {name=NP8 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 370 0 0 {name=l53 lab=dq2}
C {lab_pin.sym} 1280 400 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 1320 430 0 0 {name=l55 lab=s_dq2_1}
C {lab_pin.sym} 1320 400 0 0 {name=l56 lab=vdd}
T {nfin 2: two in series} 1260 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 400 0 0 {name=NN7 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1580 370 0 0 {name=l57 lab=dq2}
C {lab_pin.sym} 1540 400 0 0 {name=l58 lab=x}
C {lab_pin.sym} 1580 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l60 lab=vss}
T {nfin 1: parallel pull-down} 1520 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1820 400 0 0 {name=NN8 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1840 370 0 0 {name=l61 lab=dq2}
C {lab_pin.sym} 1800 400 0 0 {name=l62 lab=pb}
C {lab_pin.sym} 1840 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l64 lab=vss}
T {nfin 1: parallel pull-down} 1780 445 0 0 0.2 0.2 {}
T {STATE} -100 710 0 0 0.4 0.4 {}
C {tspc_dff.sym} 0 800 0 0 {name=X1}
C {lab_pin.sym} -80 760 0 0 {name=l65 lab=clk}
C {lab_pin.sym} 80 760 0 0 {name=l66 lab=dq1}
C {lab_pin.sym} -80 780 0 0 {name=l67 lab=q1}
C {lab_pin.sym} 80 780 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} -80 800 0 0 {name=l69 lab=vss}
C {tspc_dff.sym} 260 800 0 0 {name=X2}
C {lab_pin.sym} 180 760 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 340 760 0 0 {name=l71 lab=dq2}
C {lab_pin.sym} 180 780 0 0 {name=l72 lab=q2}
C {lab_pin.sym} 340 780 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l74 lab=vss}
C {tspc_dff.sym} 520 800 0 0 {name=X3}
C {lab_pin.sym} 440 760 0 0 {name=l75 lab=clk}
C {lab_pin.sym} 600 760 0 0 {name=l76 lab=dm}
C {lab_pin.sym} 440 780 0 0 {name=l77 lab=mod}
C {lab_pin.sym} 600 780 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 440 800 0 0 {name=l79 lab=vss}
T {WIRE LOAD} -100 910 0 0 0.4 0.4 {}
C {capa.sym} 0 1000 0 0 {name=CW1 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 970 0 0 {name=l80 lab=dm}
C {lab_pin.sym} 0 1030 0 0 {name=l81 lab=vss}
C {capa.sym} 260 1000 0 0 {name=CW2 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 970 0 0 {name=l82 lab=dq1}
C {lab_pin.sym} 260 1030 0 0 {name=l83 lab=vss}
C {capa.sym} 520 1000 0 0 {name=CW3 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 970 0 0 {name=l84 lab=dq2}
C {lab_pin.sym} 520 1030 0 0 {name=l85 lab=vss}
C {capa.sym} 780 1000 0 0 {name=CW4 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 970 0 0 {name=l86 lab=pb}
C {lab_pin.sym} 780 1030 0 0 {name=l87 lab=vss}
C {capa.sym} 1040 1000 0 0 {name=CW5 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 970 0 0 {name=l88 lab=q2}
C {lab_pin.sym} 1040 1030 0 0 {name=l89 lab=vss}
C {capa.sym} 1300 1000 0 0 {name=CW6 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 970 0 0 {name=l90 lab=s_dq1_1}
C {lab_pin.sym} 1300 1030 0 0 {name=l91 lab=vss}
C {capa.sym} 1560 1000 0 0 {name=CW7 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 970 0 0 {name=l92 lab=s_dq2_1}
C {lab_pin.sym} 1560 1030 0 0 {name=l93 lab=vss}
C {capa.sym} 1820 1000 0 0 {name=CW8 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 970 0 0 {name=l94 lab=s_x_1}
C {lab_pin.sym} 1820 1030 0 0 {name=l95 lab=vss}
C {capa.sym} 0 1200 0 0 {name=CW9 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1170 0 0 {name=l96 lab=x}
C {lab_pin.sym} 0 1230 0 0 {name=l97 lab=vss}
