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
T {P-LATCH, TRANSPARENT WHILE CLK LOW} -100 110 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 200 0 0 {name=NP1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=a1}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {nfin 2: series pair sets setup time} -40 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 200 0 0 {name=NP2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=x}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vdd}
T {nfin 2: series pair sets setup time} 220 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 200 0 0 {name=NN1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=x}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=d}
C {lab_pin.sym} 540 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=vss}
T {nfin 1: single pull-down} 480 245 0 0 0.2 0.2 {}
T {PRECHARGED STAGE} -100 310 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 400 0 0 {name=NP3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=y}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vdd}
T {nfin 1: precharge has half a cycle} -40 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 400 0 0 {name=NN2 model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 280 370 0 0 {name=l17 lab=y}
C {lab_pin.sym} 240 400 0 0 {name=l18 lab=x}
C {lab_pin.sym} 280 430 0 0 {name=l19 lab=a2}
C {lab_pin.sym} 280 400 0 0 {name=l20 lab=vss}
T {nfin 3: fast discharge limits the output glitch} 220 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 400 0 0 {name=NN3 model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 540 370 0 0 {name=l21 lab=a2}
C {lab_pin.sym} 500 400 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 540 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l24 lab=vss}
T {nfin 3: fast discharge limits the output glitch} 480 445 0 0 0.2 0.2 {}
T {OUTPUT N-LATCH} -100 510 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 600 0 0 {name=NP4 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l25 lab=qb}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=y}
C {lab_pin.sym} 20 630 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l28 lab=vdd}
T {nfin 2: drives the output inverter} -40 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 600 0 0 {name=NN4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 570 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 240 600 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 280 630 0 0 {name=l31 lab=a3}
C {lab_pin.sym} 280 600 0 0 {name=l32 lab=vss}
T {nfin 1: weak, so y falls before qb moves} 220 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 600 0 0 {name=NN5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 570 0 0 {name=l33 lab=a3}
C {lab_pin.sym} 500 600 0 0 {name=l34 lab=y}
C {lab_pin.sym} 540 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l36 lab=vss}
T {nfin 1: weak, so y falls before qb moves} 480 645 0 0 0.2 0.2 {}
T {OUTPUT} -100 710 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 800 0 0 {name=NP5 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 770 0 0 {name=l37 lab=q}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 20 830 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l40 lab=vdd}
T {nfin 3: pull-up} -40 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 800 0 0 {name=NN6 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 770 0 0 {name=l41 lab=q}
C {lab_pin.sym} 240 800 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 280 830 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l44 lab=vss}
T {nfin 2: pull-down} 220 845 0 0 0.2 0.2 {}
T {WIRE LOAD} -100 910 0 0 0.4 0.4 {}
C {capa.sym} 0 1000 0 0 {name=CW1 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 970 0 0 {name=l45 lab=a1}
C {lab_pin.sym} 0 1030 0 0 {name=l46 lab=vss}
C {capa.sym} 260 1000 0 0 {name=CW2 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 970 0 0 {name=l47 lab=a2}
C {lab_pin.sym} 260 1030 0 0 {name=l48 lab=vss}
C {capa.sym} 520 1000 0 0 {name=CW3 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 970 0 0 {name=l49 lab=a3}
C {lab_pin.sym} 520 1030 0 0 {name=l50 lab=vss}
C {capa.sym} 780 1000 0 0 {name=CW4 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 970 0 0 {name=l51 lab=qb}
C {lab_pin.sym} 780 1030 0 0 {name=l52 lab=vss}
C {capa.sym} 1040 1000 0 0 {name=CW5 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 970 0 0 {name=l53 lab=x}
C {lab_pin.sym} 1040 1030 0 0 {name=l54 lab=vss}
C {capa.sym} 1300 1000 0 0 {name=CW6 m=1 value="\{0.15f*wireload\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 970 0 0 {name=l55 lab=y}
C {lab_pin.sym} 1300 1030 0 0 {name=l56 lab=vss}
