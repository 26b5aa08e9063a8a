v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CURRENT-STEERING CHARGE PUMP WITH SAMPLED DN SERVO} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=trim0}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=trim1}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=trim2}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=trim3}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=force0}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=force1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=vc_lo}
C {ipin.sym} -400 30 0 0 {name=p12 lab=vc_mid}
C {ipin.sym} -400 60 0 0 {name=p13 lab=vc_hi}
C {ipin.sym} -400 90 0 0 {name=p14 lab=ibias}
C {iopin.sym} -400 120 0 0 {name=p15 lab=vctrl}
C {iopin.sym} -400 150 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p17 lab=vss}
T {BIAS AND TRIM} 0 120 0 0 0.3 0.3 {}
C {sym/nfet.sym} 0 200 0 0 {name=NIB model=nmos_lvt l=42n nfin=18}
C {lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 200 0 1 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {nfin 18: 0.56 uA a fin, so a 3-fin trim step is 1.7 uA} 25 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 200 0 0 {name=NTB model=nmos_lvt l=42n nfin=10}
C {lab_pin.sym} 280 170 0 0 {name=l5 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 240 200 0 1 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {nfin 10: base, 5.6 uA at code 0 for the wide ff span} 285 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 200 0 0 {name=NSB model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 540 170 0 0 {name=l9 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 500 200 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 230 0 0 {name=l11 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 540 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {always on, matches bit switches} 545 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 200 0 0 {name=NTT0 model=nmos_lvt l=42n nfin=3}
C {lab_pin.sym} 800 170 0 0 {name=l13 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 760 200 0 1 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {nfin 3: one trim step} 805 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 200 0 0 {name=NST0 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1060 170 0 0 {name=l17 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 1020 200 0 1 {name=l18 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1060 230 0 0 {name=l19 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1060 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {trim switch} 1065 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 200 0 0 {name=NTT1 model=nmos_lvt l=42n nfin=6}
C {lab_pin.sym} 1320 170 0 0 {name=l21 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1280 200 0 1 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {nfin 6: two steps} 1325 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1560 200 0 0 {name=NST1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1580 170 0 0 {name=l25 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 1540 200 0 1 {name=l26 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1580 230 0 0 {name=l27 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1580 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {trim switch} 1585 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 200 0 0 {name=NTT2 model=nmos_lvt l=42n nfin=12}
C {lab_pin.sym} 1840 170 0 0 {name=l29 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1800 200 0 1 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1840 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {nfin 12: four steps} 1845 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 400 0 0 {name=NST2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=tsum}
C {lab_pin.sym} -20 400 0 1 {name=l34 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 20 430 0 0 {name=l35 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {trim switch} 25 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 400 0 0 {name=NTT3 model=nmos_lvt l=42n nfin=24}
C {lab_pin.sym} 280 370 0 0 {name=l37 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 240 400 0 1 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {nfin 24: eight steps} 285 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 400 0 0 {name=NST3 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 540 370 0 0 {name=l41 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 500 400 0 1 {name=l42 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 540 430 0 0 {name=l43 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 540 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {trim switch} 545 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 400 0 0 {name=NPD0 model=pmos_lvt l=42n nfin=3}
C {lab_pin.sym} 800 370 0 0 {name=l45 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 760 400 0 1 {name=l46 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 800 430 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {four of nfin 3: averages mirror offset} 805 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 400 0 0 {name=NPD1 model=pmos_lvt l=42n nfin=3}
C {lab_pin.sym} 1060 370 0 0 {name=l49 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 1020 400 0 1 {name=l50 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 1060 430 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1300 400 0 0 {name=NPD2 model=pmos_lvt l=42n nfin=3}
C {lab_pin.sym} 1320 370 0 0 {name=l53 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 1280 400 0 1 {name=l54 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 1320 430 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1560 400 0 0 {name=NPD3 model=pmos_lvt l=42n nfin=3}
C {lab_pin.sym} 1580 370 0 0 {name=l57 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 1540 400 0 1 {name=l58 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 1580 430 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1820 400 0 0 {name=NMB model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 1840 370 0 0 {name=l61 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 1800 400 0 1 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1840 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {nfin 2: 1.1 uA amplifier bias} 1845 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 600 0 0 {name=NPB model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l65 sig_type=std_logic lab=vpt}
C {lab_pin.sym} -20 600 0 1 {name=l66 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 20 630 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {UP SOURCE AND DN SINK} 0 720 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 800 0 0 {name=NUP0 model=pmos_lvt l=42n nfin=3}
C {lab_pin.sym} 20 770 0 0 {name=l69 sig_type=std_logic lab=pup}
C {lab_pin.sym} -20 800 0 1 {name=l70 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 20 830 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {copies the trim diode 1:1} 25 840 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 800 0 0 {name=NUP1 model=pmos_lvt l=42n nfin=3}
C {lab_pin.sym} 280 770 0 0 {name=l73 sig_type=std_logic lab=pup}
C {lab_pin.sym} 240 800 0 1 {name=l74 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 280 830 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 520 800 0 0 {name=NUP2 model=pmos_lvt l=42n nfin=3}
C {lab_pin.sym} 540 770 0 0 {name=l77 sig_type=std_logic lab=pup}
C {lab_pin.sym} 500 800 0 1 {name=l78 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 540 830 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 800 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 780 800 0 0 {name=NUP3 model=pmos_lvt l=42n nfin=3}
C {lab_pin.sym} 800 770 0 0 {name=l81 sig_type=std_logic lab=pup}
C {lab_pin.sym} 760 800 0 1 {name=l82 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 800 830 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 800 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1040 800 0 0 {name=NDN0 model=nmos_lvt l=42n nfin=3}
C {lab_pin.sym} 1060 770 0 0 {name=l85 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1020 800 0 1 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 830 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l88 sig_type=std_logic lab=vss}
T {gate set by the servo} 1065 840 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 800 0 0 {name=NDN1 model=nmos_lvt l=42n nfin=3}
C {lab_pin.sym} 1320 770 0 0 {name=l89 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1280 800 0 1 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 830 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1560 800 0 0 {name=NDN2 model=nmos_lvt l=42n nfin=3}
C {lab_pin.sym} 1580 770 0 0 {name=l93 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1540 800 0 1 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 830 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1820 800 0 0 {name=NDN3 model=nmos_lvt l=42n nfin=3}
C {lab_pin.sym} 1840 770 0 0 {name=l97 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1800 800 0 1 {name=l98 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1840 830 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 800 0 0 {name=l100 sig_type=std_logic lab=vss}
T {STEERING SWITCHES} 0 1120 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 1200 0 0 {name=NSUV model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 1170 0 0 {name=l101 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -20 1200 0 1 {name=l102 sig_type=std_logic lab=gupv}
C {lab_pin.sym} 20 1230 0 0 {name=l103 sig_type=std_logic lab=pup}
C {lab_pin.sym} 20 1200 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {nfin 4: 30 mV at 20 uA} 25 1240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 1200 0 0 {name=NSUD model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 280 1170 0 0 {name=l105 sig_type=std_logic lab=dum}
C {lab_pin.sym} 240 1200 0 1 {name=l106 sig_type=std_logic lab=gupd}
C {lab_pin.sym} 280 1230 0 0 {name=l107 sig_type=std_logic lab=pup}
C {lab_pin.sym} 280 1200 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 520 1200 0 0 {name=NSDV model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 540 1170 0 0 {name=l109 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 500 1200 0 1 {name=l110 sig_type=std_logic lab=gdnv}
C {lab_pin.sym} 540 1230 0 0 {name=l111 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 540 1200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {nfin 4: 25 mV at 20 uA} 545 1240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 1200 0 0 {name=NSDD model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 800 1170 0 0 {name=l113 sig_type=std_logic lab=dum}
C {lab_pin.sym} 760 1200 0 1 {name=l114 sig_type=std_logic lab=gdnd}
C {lab_pin.sym} 800 1230 0 0 {name=l115 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 800 1200 0 0 {name=l116 sig_type=std_logic lab=vss}
T {STEERING LOGIC} 0 1320 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 1400 0 0 {name=NPAG1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 1370 0 0 {name=l117 sig_type=std_logic lab=gupv}
C {lab_pin.sym} -20 1400 0 1 {name=l118 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 1430 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 260 1400 0 0 {name=NPBG1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 1370 0 0 {name=l121 sig_type=std_logic lab=gupv}
C {lab_pin.sym} 240 1400 0 1 {name=l122 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 280 1430 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1400 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 520 1400 0 0 {name=NAG1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 1370 0 0 {name=l125 sig_type=std_logic lab=gupv}
C {lab_pin.sym} 500 1400 0 1 {name=l126 sig_type=std_logic lab=up}
C {lab_pin.sym} 540 1430 0 0 {name=l127 sig_type=std_logic lab=x_g1}
C {lab_pin.sym} 540 1400 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 780 1400 0 0 {name=NBG1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 1370 0 0 {name=l129 sig_type=std_logic lab=x_g1}
C {lab_pin.sym} 760 1400 0 1 {name=l130 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 800 1430 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1400 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1040 1400 0 0 {name=NPAG2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 1370 0 0 {name=l133 sig_type=std_logic lab=x_g2}
C {lab_pin.sym} 1020 1400 0 1 {name=l134 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1060 1430 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1400 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1300 1400 0 0 {name=NPBG2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 1370 0 0 {name=l137 sig_type=std_logic lab=gupd}
C {lab_pin.sym} 1280 1400 0 1 {name=l138 sig_type=std_logic lab=frc}
C {lab_pin.sym} 1320 1430 0 0 {name=l139 sig_type=std_logic lab=x_g2}
C {lab_pin.sym} 1320 1400 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1560 1400 0 0 {name=NAG2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 1370 0 0 {name=l141 sig_type=std_logic lab=gupd}
C {lab_pin.sym} 1540 1400 0 1 {name=l142 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1580 1430 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1820 1400 0 0 {name=NBG2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 1370 0 0 {name=l145 sig_type=std_logic lab=gupd}
C {lab_pin.sym} 1800 1400 0 1 {name=l146 sig_type=std_logic lab=frc}
C {lab_pin.sym} 1840 1430 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1400 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 1600 0 0 {name=NPAG3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 1570 0 0 {name=l149 sig_type=std_logic lab=x_g3}
C {lab_pin.sym} -20 1600 0 1 {name=l150 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 20 1630 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 260 1600 0 0 {name=NPBG3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 1570 0 0 {name=l153 sig_type=std_logic lab=gdnv}
C {lab_pin.sym} 240 1600 0 1 {name=l154 sig_type=std_logic lab=frc}
C {lab_pin.sym} 280 1630 0 0 {name=l155 sig_type=std_logic lab=x_g3}
C {lab_pin.sym} 280 1600 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 520 1600 0 0 {name=NAG3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 1570 0 0 {name=l157 sig_type=std_logic lab=gdnv}
C {lab_pin.sym} 500 1600 0 1 {name=l158 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 540 1630 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1600 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 780 1600 0 0 {name=NBG3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 1570 0 0 {name=l161 sig_type=std_logic lab=gdnv}
C {lab_pin.sym} 760 1600 0 1 {name=l162 sig_type=std_logic lab=frc}
C {lab_pin.sym} 800 1630 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1600 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1040 1600 0 0 {name=NPAG4 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 1570 0 0 {name=l165 sig_type=std_logic lab=gdnd}
C {lab_pin.sym} 1020 1600 0 1 {name=l166 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1060 1630 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1600 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1300 1600 0 0 {name=NPBG4 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 1570 0 0 {name=l169 sig_type=std_logic lab=gdnd}
C {lab_pin.sym} 1280 1600 0 1 {name=l170 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 1320 1630 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1600 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1560 1600 0 0 {name=NAG4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 1570 0 0 {name=l173 sig_type=std_logic lab=gdnd}
C {lab_pin.sym} 1540 1600 0 1 {name=l174 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1580 1630 0 0 {name=l175 sig_type=std_logic lab=x_g4}
C {lab_pin.sym} 1580 1600 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1820 1600 0 0 {name=NBG4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 1570 0 0 {name=l177 sig_type=std_logic lab=x_g4}
C {lab_pin.sym} 1800 1600 0 1 {name=l178 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 1840 1630 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1600 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 1800 0 0 {name=NPAG6 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l181 sig_type=std_logic lab=x_g6}
C {lab_pin.sym} -20 1800 0 1 {name=l182 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 1830 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {slow rise: samples after the switches settle} 25 1840 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 1800 0 0 {name=NPBG6 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 280 1770 0 0 {name=l185 sig_type=std_logic lab=trk}
C {lab_pin.sym} 240 1800 0 1 {name=l186 sig_type=std_logic lab=dn}
C {lab_pin.sym} 280 1830 0 0 {name=l187 sig_type=std_logic lab=x_g6}
C {lab_pin.sym} 280 1800 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 520 1800 0 0 {name=NPCG6 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 540 1770 0 0 {name=l189 sig_type=std_logic lab=trk}
C {lab_pin.sym} 500 1800 0 1 {name=l190 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 540 1830 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1800 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 780 1800 0 0 {name=NAG6 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 1770 0 0 {name=l193 sig_type=std_logic lab=trk}
C {lab_pin.sym} 760 1800 0 1 {name=l194 sig_type=std_logic lab=up}
C {lab_pin.sym} 800 1830 0 0 {name=l195 sig_type=std_logic lab=x_h6}
C {lab_pin.sym} 800 1800 0 0 {name=l196 sig_type=std_logic lab=vss}
T {fast fall: holds before the switches move} 805 1840 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 1800 0 0 {name=NBG6 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 1770 0 0 {name=l197 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1020 1800 0 1 {name=l198 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1060 1830 0 0 {name=l199 sig_type=std_logic lab=x_h6}
C {lab_pin.sym} 1060 1800 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1300 1800 0 0 {name=NCG6 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 1770 0 0 {name=l201 sig_type=std_logic lab=x_h6}
C {lab_pin.sym} 1280 1800 0 1 {name=l202 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 1320 1830 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1800 0 0 {name=l204 sig_type=std_logic lab=vss}
T {FORCE DECODE} 0 1920 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 2000 0 0 {name=NPAG7 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 1970 0 0 {name=l205 sig_type=std_logic lab=x_g7}
C {lab_pin.sym} -20 2000 0 1 {name=l206 sig_type=std_logic lab=force0}
C {lab_pin.sym} 20 2030 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 260 2000 0 0 {name=NPBG7 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 1970 0 0 {name=l209 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 240 2000 0 1 {name=l210 sig_type=std_logic lab=force1}
C {lab_pin.sym} 280 2030 0 0 {name=l211 sig_type=std_logic lab=x_g7}
C {lab_pin.sym} 280 2000 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 520 2000 0 0 {name=NAG7 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 1970 0 0 {name=l213 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 500 2000 0 1 {name=l214 sig_type=std_logic lab=force0}
C {lab_pin.sym} 540 2030 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2000 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 780 2000 0 0 {name=NBG7 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 1970 0 0 {name=l217 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 760 2000 0 1 {name=l218 sig_type=std_logic lab=force1}
C {lab_pin.sym} 800 2030 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 2000 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1040 2000 0 0 {name=NPG8 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 1970 0 0 {name=l221 sig_type=std_logic lab=frc}
C {lab_pin.sym} 1020 2000 0 1 {name=l222 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 1060 2030 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2000 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1300 2000 0 0 {name=NG8 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 1970 0 0 {name=l225 sig_type=std_logic lab=frc}
C {lab_pin.sym} 1280 2000 0 1 {name=l226 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 1320 2030 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2000 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1560 2000 0 0 {name=NPG9 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 1970 0 0 {name=l229 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 1540 2000 0 1 {name=l230 sig_type=std_logic lab=force0}
C {lab_pin.sym} 1580 2030 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 2000 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1820 2000 0 0 {name=NG9 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 1970 0 0 {name=l233 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 1800 2000 0 1 {name=l234 sig_type=std_logic lab=force0}
C {lab_pin.sym} 1840 2030 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 2000 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 2200 0 0 {name=NPG10 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 2170 0 0 {name=l237 sig_type=std_logic lab=f1b}
C {lab_pin.sym} -20 2200 0 1 {name=l238 sig_type=std_logic lab=force1}
C {lab_pin.sym} 20 2230 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2200 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 260 2200 0 0 {name=NG10 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 2170 0 0 {name=l241 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 240 2200 0 1 {name=l242 sig_type=std_logic lab=force1}
C {lab_pin.sym} 280 2230 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2200 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 520 2200 0 0 {name=NPAG11 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 2170 0 0 {name=l245 sig_type=std_logic lab=x_g11}
C {lab_pin.sym} 500 2200 0 1 {name=l246 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 540 2230 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2200 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 780 2200 0 0 {name=NPBG11 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 2170 0 0 {name=l249 sig_type=std_logic lab=slo}
C {lab_pin.sym} 760 2200 0 1 {name=l250 sig_type=std_logic lab=force1}
C {lab_pin.sym} 800 2230 0 0 {name=l251 sig_type=std_logic lab=x_g11}
C {lab_pin.sym} 800 2200 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1040 2200 0 0 {name=NAG11 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 2170 0 0 {name=l253 sig_type=std_logic lab=slo}
C {lab_pin.sym} 1020 2200 0 1 {name=l254 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 1060 2230 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2200 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1300 2200 0 0 {name=NBG11 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 2170 0 0 {name=l257 sig_type=std_logic lab=slo}
C {lab_pin.sym} 1280 2200 0 1 {name=l258 sig_type=std_logic lab=force1}
C {lab_pin.sym} 1320 2230 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2200 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1560 2200 0 0 {name=NPAG12 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 2170 0 0 {name=l261 sig_type=std_logic lab=x_g12}
C {lab_pin.sym} 1540 2200 0 1 {name=l262 sig_type=std_logic lab=force0}
C {lab_pin.sym} 1580 2230 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 2200 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1820 2200 0 0 {name=NPBG12 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 2170 0 0 {name=l265 sig_type=std_logic lab=smid}
C {lab_pin.sym} 1800 2200 0 1 {name=l266 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 1840 2230 0 0 {name=l267 sig_type=std_logic lab=x_g12}
C {lab_pin.sym} 1840 2200 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 0 2400 0 0 {name=NAG12 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 2370 0 0 {name=l269 sig_type=std_logic lab=smid}
C {lab_pin.sym} -20 2400 0 1 {name=l270 sig_type=std_logic lab=force0}
C {lab_pin.sym} 20 2430 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 260 2400 0 0 {name=NBG12 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 2370 0 0 {name=l273 sig_type=std_logic lab=smid}
C {lab_pin.sym} 240 2400 0 1 {name=l274 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 280 2430 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2400 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 520 2400 0 0 {name=NPAG13 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 2370 0 0 {name=l277 sig_type=std_logic lab=x_g13}
C {lab_pin.sym} 500 2400 0 1 {name=l278 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 540 2430 0 0 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2400 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 780 2400 0 0 {name=NPBG13 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 2370 0 0 {name=l281 sig_type=std_logic lab=shi}
C {lab_pin.sym} 760 2400 0 1 {name=l282 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 800 2430 0 0 {name=l283 sig_type=std_logic lab=x_g13}
C {lab_pin.sym} 800 2400 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1040 2400 0 0 {name=NAG13 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 2370 0 0 {name=l285 sig_type=std_logic lab=shi}
C {lab_pin.sym} 1020 2400 0 1 {name=l286 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 1060 2430 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2400 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1300 2400 0 0 {name=NBG13 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 2370 0 0 {name=l289 sig_type=std_logic lab=shi}
C {lab_pin.sym} 1280 2400 0 1 {name=l290 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 1320 2430 0 0 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2400 0 0 {name=l292 sig_type=std_logic lab=vss}
T {SERVO REFERENCE MUX} 0 2520 0 0 0.3 0.3 {}
C {sym/nfet.sym} 0 2600 0 0 {name=NRV model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2570 0 0 {name=l293 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -20 2600 0 1 {name=l294 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 20 2630 0 0 {name=l295 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 2600 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 260 2600 0 0 {name=NPRV model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 2570 0 0 {name=l297 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 240 2600 0 1 {name=l298 sig_type=std_logic lab=frc}
C {lab_pin.sym} 280 2630 0 0 {name=l299 sig_type=std_logic lab=vref}
C {lab_pin.sym} 280 2600 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 520 2600 0 0 {name=NRL model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 2570 0 0 {name=l301 sig_type=std_logic lab=vc_lo}
C {lab_pin.sym} 500 2600 0 1 {name=l302 sig_type=std_logic lab=slo}
C {lab_pin.sym} 540 2630 0 0 {name=l303 sig_type=std_logic lab=vref}
C {lab_pin.sym} 540 2600 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 780 2600 0 0 {name=NRM model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 2570 0 0 {name=l305 sig_type=std_logic lab=vc_mid}
C {lab_pin.sym} 760 2600 0 1 {name=l306 sig_type=std_logic lab=smid}
C {lab_pin.sym} 800 2630 0 0 {name=l307 sig_type=std_logic lab=vref}
C {lab_pin.sym} 800 2600 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1040 2600 0 0 {name=NRH model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 2570 0 0 {name=l309 sig_type=std_logic lab=vc_hi}
C {lab_pin.sym} 1020 2600 0 1 {name=l310 sig_type=std_logic lab=shi}
C {lab_pin.sym} 1060 2630 0 0 {name=l311 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1060 2600 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1300 2600 0 0 {name=NFT model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1320 2570 0 0 {name=l313 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1280 2600 0 1 {name=l314 sig_type=std_logic lab=frc}
C {lab_pin.sym} 1320 2630 0 0 {name=l315 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1320 2600 0 0 {name=l316 sig_type=std_logic lab=vss}
T {ties dum to vctrl when forced} 1325 2640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 2600 0 0 {name=NPFT model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1580 2570 0 0 {name=l317 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1540 2600 0 1 {name=l318 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 1580 2630 0 0 {name=l319 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1580 2600 0 0 {name=l320 sig_type=std_logic lab=vdd}
T {SERVO AMPLIFIER} 0 2720 0 0 0.3 0.3 {}
C {sym/nfet.sym} 0 2800 0 0 {name=NAT model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 20 2770 0 0 {name=l321 sig_type=std_logic lab=tn}
C {lab_pin.sym} -20 2800 0 1 {name=l322 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 2830 0 0 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2800 0 0 {name=l324 sig_type=std_logic lab=vss}
T {nfin 2: 1.1 uA tail sets servo bandwidth} 25 2840 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 2800 0 0 {name=NA1 model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 280 2770 0 0 {name=l325 sig_type=std_logic lab=xn}
C {lab_pin.sym} 240 2800 0 1 {name=l326 sig_type=std_logic lab=dum}
C {lab_pin.sym} 280 2830 0 0 {name=l327 sig_type=std_logic lab=tn}
C {lab_pin.sym} 280 2800 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 520 2800 0 0 {name=NA2 model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 540 2770 0 0 {name=l329 sig_type=std_logic lab=vs}
C {lab_pin.sym} 500 2800 0 1 {name=l330 sig_type=std_logic lab=vref}
C {lab_pin.sym} 540 2830 0 0 {name=l331 sig_type=std_logic lab=tn}
C {lab_pin.sym} 540 2800 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 780 2800 0 0 {name=NL1 model=pmos_lvt l=42n nfin=2}
C {lab_pin.sym} 800 2770 0 0 {name=l333 sig_type=std_logic lab=xn}
C {lab_pin.sym} 760 2800 0 1 {name=l334 sig_type=std_logic lab=xn}
C {lab_pin.sym} 800 2830 0 0 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 2800 0 0 {name=l336 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1040 2800 0 0 {name=NL2 model=pmos_lvt l=42n nfin=2}
C {lab_pin.sym} 1060 2770 0 0 {name=l337 sig_type=std_logic lab=vs}
C {lab_pin.sym} 1020 2800 0 1 {name=l338 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1060 2830 0 0 {name=l339 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2800 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1300 2800 0 0 {name=NAPT model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1320 2770 0 0 {name=l341 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1280 2800 0 1 {name=l342 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 1320 2830 0 0 {name=l343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2800 0 0 {name=l344 sig_type=std_logic lab=vdd}
T {nfin 1: 1.1 uA tail} 1325 2840 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 2800 0 0 {name=NA3 model=pmos_lvt l=42n nfin=2}
C {lab_pin.sym} 1580 2770 0 0 {name=l345 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1540 2800 0 1 {name=l346 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1580 2830 0 0 {name=l347 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1580 2800 0 0 {name=l348 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1820 2800 0 0 {name=NA4 model=pmos_lvt l=42n nfin=2}
C {lab_pin.sym} 1840 2770 0 0 {name=l349 sig_type=std_logic lab=vs}
C {lab_pin.sym} 1800 2800 0 1 {name=l350 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1840 2830 0 0 {name=l351 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1840 2800 0 0 {name=l352 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 0 3000 0 0 {name=NL3 model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 20 2970 0 0 {name=l353 sig_type=std_logic lab=yp}
C {lab_pin.sym} -20 3000 0 1 {name=l354 sig_type=std_logic lab=yp}
C {lab_pin.sym} 20 3030 0 0 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l356 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 260 3000 0 0 {name=NL4 model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 280 2970 0 0 {name=l357 sig_type=std_logic lab=vs}
C {lab_pin.sym} 240 3000 0 1 {name=l358 sig_type=std_logic lab=yp}
C {lab_pin.sym} 280 3030 0 0 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 3000 0 0 {name=l360 sig_type=std_logic lab=vss}
T {SAMPLE AND HOLD} 0 3120 0 0 0.3 0.3 {}
C {sym/nfet.sym} 0 3200 0 0 {name=NSH model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 3170 0 0 {name=l361 sig_type=std_logic lab=vs}
C {lab_pin.sym} -20 3200 0 1 {name=l362 sig_type=std_logic lab=trk}
C {lab_pin.sym} 20 3230 0 0 {name=l363 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 3200 0 0 {name=l364 sig_type=std_logic lab=vss}
T {opens during up or dn pulses} 25 3240 0 0 0.15 0.15 {}
C {res.sym} 260 3200 0 0 {name=RZ value="\{20k*rspread\}" m=1}
C {lab_pin.sym} 260 3170 0 0 {name=l365 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 3230 0 0 {name=l366 sig_type=std_logic lab=hz}
T {loop zero} 285 3240 0 0 0.15 0.15 {}
C {capa.sym} 520 3200 0 0 {name=CB value="\{0.05p*cspread\}" m=1}
C {lab_pin.sym} 520 3170 0 0 {name=l367 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 3230 0 0 {name=l368 sig_type=std_logic lab=vss}
T {stiffens vbn against switch kicks} 545 3240 0 0 0.15 0.15 {}
C {capa.sym} 780 3200 0 0 {name=CH value="\{2p*cspread\}" m=1}
C {lab_pin.sym} 780 3170 0 0 {name=l369 sig_type=std_logic lab=hz}
C {lab_pin.sym} 780 3230 0 0 {name=l370 sig_type=std_logic lab=vss}
T {holds vbn between samples} 805 3240 0 0 0.15 0.15 {}
C {capa.sym} 1040 3200 0 0 {name=CD value="\{0.2p*cspread\}" m=1}
C {lab_pin.sym} 1040 3170 0 0 {name=l371 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1040 3230 0 0 {name=l372 sig_type=std_logic lab=vss}
T {slows dum during pulses} 1065 3240 0 0 0.15 0.15 {}
T {WIRE LOADS} 0 3320 0 0 0.3 0.3 {}
C {capa.sym} 0 3400 0 0 {name=CW1 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 0 3370 0 0 {name=l373 sig_type=std_logic lab=dum}
C {lab_pin.sym} 0 3430 0 0 {name=l374 sig_type=std_logic lab=vss}
C {capa.sym} 260 3400 0 0 {name=CW2 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 260 3370 0 0 {name=l375 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 260 3430 0 0 {name=l376 sig_type=std_logic lab=vss}
C {capa.sym} 520 3400 0 0 {name=CW3 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 520 3370 0 0 {name=l377 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 520 3430 0 0 {name=l378 sig_type=std_logic lab=vss}
C {capa.sym} 780 3400 0 0 {name=CW4 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 780 3370 0 0 {name=l379 sig_type=std_logic lab=frc}
C {lab_pin.sym} 780 3430 0 0 {name=l380 sig_type=std_logic lab=vss}
C {capa.sym} 1040 3400 0 0 {name=CW5 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1040 3370 0 0 {name=l381 sig_type=std_logic lab=gdnd}
C {lab_pin.sym} 1040 3430 0 0 {name=l382 sig_type=std_logic lab=vss}
C {capa.sym} 1300 3400 0 0 {name=CW6 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1300 3370 0 0 {name=l383 sig_type=std_logic lab=gdnv}
C {lab_pin.sym} 1300 3430 0 0 {name=l384 sig_type=std_logic lab=vss}
C {capa.sym} 1560 3400 0 0 {name=CW7 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1560 3370 0 0 {name=l385 sig_type=std_logic lab=gupd}
C {lab_pin.sym} 1560 3430 0 0 {name=l386 sig_type=std_logic lab=vss}
C {capa.sym} 1820 3400 0 0 {name=CW8 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1820 3370 0 0 {name=l387 sig_type=std_logic lab=gupv}
C {lab_pin.sym} 1820 3430 0 0 {name=l388 sig_type=std_logic lab=vss}
C {capa.sym} 0 3600 0 0 {name=CW9 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 0 3570 0 0 {name=l389 sig_type=std_logic lab=hz}
C {lab_pin.sym} 0 3630 0 0 {name=l390 sig_type=std_logic lab=vss}
C {capa.sym} 260 3600 0 0 {name=CW10 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 260 3570 0 0 {name=l391 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 260 3630 0 0 {name=l392 sig_type=std_logic lab=vss}
C {capa.sym} 520 3600 0 0 {name=CW11 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 520 3570 0 0 {name=l393 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 520 3630 0 0 {name=l394 sig_type=std_logic lab=vss}
C {capa.sym} 780 3600 0 0 {name=CW12 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 780 3570 0 0 {name=l395 sig_type=std_logic lab=pup}
C {lab_pin.sym} 780 3630 0 0 {name=l396 sig_type=std_logic lab=vss}
C {capa.sym} 1040 3600 0 0 {name=CW13 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1040 3570 0 0 {name=l397 sig_type=std_logic lab=shi}
C {lab_pin.sym} 1040 3630 0 0 {name=l398 sig_type=std_logic lab=vss}
C {capa.sym} 1300 3600 0 0 {name=CW14 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1300 3570 0 0 {name=l399 sig_type=std_logic lab=slo}
C {lab_pin.sym} 1300 3630 0 0 {name=l400 sig_type=std_logic lab=vss}
C {capa.sym} 1560 3600 0 0 {name=CW15 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1560 3570 0 0 {name=l401 sig_type=std_logic lab=smid}
C {lab_pin.sym} 1560 3630 0 0 {name=l402 sig_type=std_logic lab=vss}
C {capa.sym} 1820 3600 0 0 {name=CW16 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1820 3570 0 0 {name=l403 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1820 3630 0 0 {name=l404 sig_type=std_logic lab=vss}
C {capa.sym} 0 3800 0 0 {name=CW17 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 0 3770 0 0 {name=l405 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 0 3830 0 0 {name=l406 sig_type=std_logic lab=vss}
C {capa.sym} 260 3800 0 0 {name=CW18 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 260 3770 0 0 {name=l407 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 260 3830 0 0 {name=l408 sig_type=std_logic lab=vss}
C {capa.sym} 520 3800 0 0 {name=CW19 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 520 3770 0 0 {name=l409 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 520 3830 0 0 {name=l410 sig_type=std_logic lab=vss}
C {capa.sym} 780 3800 0 0 {name=CW20 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 780 3770 0 0 {name=l411 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 780 3830 0 0 {name=l412 sig_type=std_logic lab=vss}
C {capa.sym} 1040 3800 0 0 {name=CW21 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1040 3770 0 0 {name=l413 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1040 3830 0 0 {name=l414 sig_type=std_logic lab=vss}
C {capa.sym} 1300 3800 0 0 {name=CW22 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1300 3770 0 0 {name=l415 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1300 3830 0 0 {name=l416 sig_type=std_logic lab=vss}
C {capa.sym} 1560 3800 0 0 {name=CW23 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1560 3770 0 0 {name=l417 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1560 3830 0 0 {name=l418 sig_type=std_logic lab=vss}
C {capa.sym} 1820 3800 0 0 {name=CW24 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1820 3770 0 0 {name=l419 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 1820 3830 0 0 {name=l420 sig_type=std_logic lab=vss}
C {capa.sym} 0 4000 0 0 {name=CW25 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 0 3970 0 0 {name=l421 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 4030 0 0 {name=l422 sig_type=std_logic lab=vss}
C {capa.sym} 260 4000 0 0 {name=CW26 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 260 3970 0 0 {name=l423 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 260 4030 0 0 {name=l424 sig_type=std_logic lab=vss}
C {capa.sym} 520 4000 0 0 {name=CW27 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 520 3970 0 0 {name=l425 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 4030 0 0 {name=l426 sig_type=std_logic lab=vss}
C {capa.sym} 780 4000 0 0 {name=CW28 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 780 3970 0 0 {name=l427 sig_type=std_logic lab=vs}
C {lab_pin.sym} 780 4030 0 0 {name=l428 sig_type=std_logic lab=vss}
C {capa.sym} 1040 4000 0 0 {name=CW29 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1040 3970 0 0 {name=l429 sig_type=std_logic lab=x_g1}
C {lab_pin.sym} 1040 4030 0 0 {name=l430 sig_type=std_logic lab=vss}
C {capa.sym} 1300 4000 0 0 {name=CW30 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1300 3970 0 0 {name=l431 sig_type=std_logic lab=x_g11}
C {lab_pin.sym} 1300 4030 0 0 {name=l432 sig_type=std_logic lab=vss}
C {capa.sym} 1560 4000 0 0 {name=CW31 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1560 3970 0 0 {name=l433 sig_type=std_logic lab=x_g12}
C {lab_pin.sym} 1560 4030 0 0 {name=l434 sig_type=std_logic lab=vss}
C {capa.sym} 1820 4000 0 0 {name=CW32 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1820 3970 0 0 {name=l435 sig_type=std_logic lab=x_g13}
C {lab_pin.sym} 1820 4030 0 0 {name=l436 sig_type=std_logic lab=vss}
C {capa.sym} 0 4200 0 0 {name=CW33 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 0 4170 0 0 {name=l437 sig_type=std_logic lab=x_g2}
C {lab_pin.sym} 0 4230 0 0 {name=l438 sig_type=std_logic lab=vss}
C {capa.sym} 260 4200 0 0 {name=CW34 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 260 4170 0 0 {name=l439 sig_type=std_logic lab=x_g3}
C {lab_pin.sym} 260 4230 0 0 {name=l440 sig_type=std_logic lab=vss}
C {capa.sym} 520 4200 0 0 {name=CW35 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 520 4170 0 0 {name=l441 sig_type=std_logic lab=x_g4}
C {lab_pin.sym} 520 4230 0 0 {name=l442 sig_type=std_logic lab=vss}
C {capa.sym} 780 4200 0 0 {name=CW36 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 780 4170 0 0 {name=l443 sig_type=std_logic lab=x_g6}
C {lab_pin.sym} 780 4230 0 0 {name=l444 sig_type=std_logic lab=vss}
C {capa.sym} 1040 4200 0 0 {name=CW37 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1040 4170 0 0 {name=l445 sig_type=std_logic lab=x_g7}
C {lab_pin.sym} 1040 4230 0 0 {name=l446 sig_type=std_logic lab=vss}
C {capa.sym} 1300 4200 0 0 {name=CW38 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1300 4170 0 0 {name=l447 sig_type=std_logic lab=x_h6}
C {lab_pin.sym} 1300 4230 0 0 {name=l448 sig_type=std_logic lab=vss}
C {capa.sym} 1560 4200 0 0 {name=CW39 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1560 4170 0 0 {name=l449 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1560 4230 0 0 {name=l450 sig_type=std_logic lab=vss}
C {capa.sym} 1820 4200 0 0 {name=CW40 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1820 4170 0 0 {name=l451 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1820 4230 0 0 {name=l452 sig_type=std_logic lab=vss}
