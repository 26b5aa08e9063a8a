v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=d}
C {opin.sym} -300 -340 0 0 {name=p3 lab=q}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=vss}
T {LOCAL CLOCKS} -100 110 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 200 0 0 {name=NP1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {nfin 1: local clock, light load} -40 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 200 0 0 {name=NN1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vss}
T {nfin 1: local clock, light load} 220 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 200 0 0 {name=NP2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=cki}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 540 230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=vdd}
T {nfin 1: local clock, light load} 480 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 200 0 0 {name=NN2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 170 0 0 {name=l13 lab=cki}
C {lab_pin.sym} 760 200 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 800 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l16 lab=vss}
T {nfin 1: local clock, light load} 740 245 0 0 0.2 0.2 {}
T {MASTER, TRANSPARENT WHILE CLK LOW} -100 310 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 400 0 0 {name=NN3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=d}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=ma}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
T {nfin 1: pass gate} -40 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 400 0 0 {name=NP3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 370 0 0 {name=l21 lab=d}
C {lab_pin.sym} 240 400 0 0 {name=l22 lab=cki}
C {lab_pin.sym} 280 430 0 0 {name=l23 lab=ma}
C {lab_pin.sym} 280 400 0 0 {name=l24 lab=vdd}
T {nfin 1: pass gate} 220 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 400 0 0 {name=NP4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 370 0 0 {name=l25 lab=mb}
C {lab_pin.sym} 500 400 0 0 {name=l26 lab=ma}
C {lab_pin.sym} 540 430 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l28 lab=vdd}
T {nfin 1: latch node} 480 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 400 0 0 {name=NN4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 370 0 0 {name=l29 lab=mb}
C {lab_pin.sym} 760 400 0 0 {name=l30 lab=ma}
C {lab_pin.sym} 800 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l32 lab=vss}
T {nfin 1: latch node} 740 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 400 0 0 {name=NP5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 370 0 0 {name=l33 lab=mk1}
C {lab_pin.sym} 1020 400 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 1060 430 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l36 lab=vdd}
T {nfin 1: keeper, overridden by the pass gate} 1000 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 400 0 0 {name=NP6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 370 0 0 {name=l37 lab=ma}
C {lab_pin.sym} 1280 400 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 1320 430 0 0 {name=l39 lab=mk1}
C {lab_pin.sym} 1320 400 0 0 {name=l40 lab=vdd}
T {nfin 1: keeper, overridden by the pass gate} 1260 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 400 0 0 {name=NN5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1580 370 0 0 {name=l41 lab=ma}
C {lab_pin.sym} 1540 400 0 0 {name=l42 lab=cki}
C {lab_pin.sym} 1580 430 0 0 {name=l43 lab=mk2}
C {lab_pin.sym} 1580 400 0 0 {name=l44 lab=vss}
T {nfin 1: keeper, overridden by the pass gate} 1520 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1820 400 0 0 {name=NN6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1840 370 0 0 {name=l45 lab=mk2}
C {lab_pin.sym} 1800 400 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 1840 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l48 lab=vss}
T {nfin 1: keeper, overridden by the pass gate} 1780 445 0 0 0.2 0.2 {}
T {SLAVE, TRANSPARENT WHILE CLK HIGH} -100 710 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 800 0 0 {name=NN7 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=mb}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=cki}
C {lab_pin.sym} 20 830 0 0 {name=l51 lab=sa}
C {lab_pin.sym} 20 800 0 0 {name=l52 lab=vss}
T {nfin 1: pass gate} -40 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 800 0 0 {name=NP7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 770 0 0 {name=l53 lab=mb}
C {lab_pin.sym} 240 800 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 280 830 0 0 {name=l55 lab=sa}
C {lab_pin.sym} 280 800 0 0 {name=l56 lab=vdd}
T {nfin 1: pass gate} 220 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 800 0 0 {name=NP8 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 770 0 0 {name=l57 lab=q}
C {lab_pin.sym} 500 800 0 0 {name=l58 lab=sa}
C {lab_pin.sym} 540 830 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 540 800 0 0 {name=l60 lab=vdd}
T {nfin 2/1: drives cell inputs} 480 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 800 0 0 {name=NN8 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 770 0 0 {name=l61 lab=q}
C {lab_pin.sym} 760 800 0 0 {name=l62 lab=sa}
C {lab_pin.sym} 800 830 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 800 800 0 0 {name=l64 lab=vss}
T {nfin 2/1: drives cell inputs} 740 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 800 0 0 {name=NP9 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 770 0 0 {name=l65 lab=sk1}
C {lab_pin.sym} 1020 800 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1060 830 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1060 800 0 0 {name=l68 lab=vdd}
T {nfin 1: keeper, overridden by the pass gate} 1000 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 800 0 0 {name=NP10 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 770 0 0 {name=l69 lab=sa}
C {lab_pin.sym} 1280 800 0 0 {name=l70 lab=cki}
C {lab_pin.sym} 1320 830 0 0 {name=l71 lab=sk1}
C {lab_pin.sym} 1320 800 0 0 {name=l72 lab=vdd}
T {nfin 1: keeper, overridden by the pass gate} 1260 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 800 0 0 {name=NN9 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1580 770 0 0 {name=l73 lab=sa}
C {lab_pin.sym} 1540 800 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 1580 830 0 0 {name=l75 lab=sk2}
C {lab_pin.sym} 1580 800 0 0 {name=l76 lab=vss}
T {nfin 1: keeper, overridden by the pass gate} 1520 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1820 800 0 0 {name=NN10 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1840 770 0 0 {name=l77 lab=sk2}
C {lab_pin.sym} 1800 800 0 0 {name=l78 lab=q}
C {lab_pin.sym} 1840 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1840 800 0 0 {name=l80 lab=vss}
T {nfin 1: keeper, overridden by the pass gate} 1780 845 0 0 0.2 0.2 {}
T {WIRE LOAD} -100 1110 0 0 0.4 0.4 {}
C {capa.sym} 0 1200 0 0 {name=CW1 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1170 0 0 {name=l81 lab=ckb}
C {lab_pin.sym} 0 1230 0 0 {name=l82 lab=vss}
C {capa.sym} 260 1200 0 0 {name=CW2 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 1170 0 0 {name=l83 lab=cki}
C {lab_pin.sym} 260 1230 0 0 {name=l84 lab=vss}
C {capa.sym} 520 1200 0 0 {name=CW3 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1170 0 0 {name=l85 lab=ma}
C {lab_pin.sym} 520 1230 0 0 {name=l86 lab=vss}
C {capa.sym} 780 1200 0 0 {name=CW4 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 1170 0 0 {name=l87 lab=mb}
C {lab_pin.sym} 780 1230 0 0 {name=l88 lab=vss}
C {capa.sym} 1040 1200 0 0 {name=CW5 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1170 0 0 {name=l89 lab=mk1}
C {lab_pin.sym} 1040 1230 0 0 {name=l90 lab=vss}
C {capa.sym} 1300 1200 0 0 {name=CW6 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1170 0 0 {name=l91 lab=mk2}
C {lab_pin.sym} 1300 1230 0 0 {name=l92 lab=vss}
C {capa.sym} 1560 1200 0 0 {name=CW7 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 1170 0 0 {name=l93 lab=sa}
C {lab_pin.sym} 1560 1230 0 0 {name=l94 lab=vss}
C {capa.sym} 1820 1200 0 0 {name=CW8 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 1170 0 0 {name=l95 lab=sk1}
C {lab_pin.sym} 1820 1230 0 0 {name=l96 lab=vss}
C {capa.sym} 0 1400 0 0 {name=CW9 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1370 0 0 {name=l97 lab=sk2}
C {lab_pin.sym} 0 1430 0 0 {name=l98 lab=vss}
