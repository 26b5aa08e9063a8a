v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {THIRD-ORDER PASSIVE FILTER WITH 3-BIT CAPACITOR TRIM} -400 -560 0 0 0.4 0.4 {}
T {C = Cnom x (0.72 + 0.15 x ctrim), code 2 is nominal} -400 -510 0 0 0.25 0.25 {}
T {Off parts float on their bottom plate and relax to vss through the switch leakage.} -400 -480 0 0 0.25 0.25 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=vctrl}
C {opin.sym} -400 -390 0 0 {name=p2 lab=vtune}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ctrim0}
C {ipin.sym} -400 -330 0 0 {name=p4 lab=ctrim1}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=ctrim2}
C {iopin.sym} -400 -270 0 0 {name=p6 lab=vss}
T {RESISTORS} 0 -560 0 0 0.3 0.3 {}
C {res.sym} 0 -480 0 0 {name=R2 value="\{7k*rspread\}" m=1}
C {lab_pin.sym} 0 -510 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 -450 0 0 {name=l2 lab=z}
T {zero 1.1 MHz with C2} 30 -490 0 0 0.2 0.2 {}
C {res.sym} 0 -360 0 0 {name=R3 value="\{10k*rspread\}" m=1}
C {lab_pin.sym} 0 -390 0 0 {name=l3 lab=vctrl}
C {lab_pin.sym} 0 -330 0 0 {name=l4 lab=vtune}
T {third pole near 80 MHz} 30 -370 0 0 0.2 0.2 {}
T {C1 0.5P TRIM} 0 -290 0 0 0.3 0.3 {}
C {capa.sym} 0 -200 0 0 {name=C1F value="\{0.36p*cspread\}" m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 0 -170 0 0 {name=l6 lab=vss}
T {fixed 0.72 Cnom} 30 -210 0 0 0.2 0.2 {}
C {capa.sym} 300 -260 0 0 {name=C1S0 value="\{0.075p*cspread\}" m=1}
C {lab_pin.sym} 300 -290 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 300 -230 0 0 {name=l8 lab=c1_b0}
T {0.15 Cnom} 330 -270 0 0 0.2 0.2 {}
C {sym/nfet.sym} 280 -170 0 0 {name=NC1S0 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 300 -200 0 0 {name=l9 lab=c1_b0}
C {lab_pin.sym} 260 -170 0 1 {name=l10 lab=ctrim0}
C {lab_pin.sym} 300 -140 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 300 -170 0 0 {name=l12 lab=vss}
T {nfin 4: ~1900.0 ohm at ss, 4% of R2*C1} 350 -180 0 0 0.2 0.2 {}
C {capa.sym} 720 -260 0 0 {name=C1S1 value="\{0.15p*cspread\}" m=1}
C {lab_pin.sym} 720 -290 0 0 {name=l13 lab=vctrl}
C {lab_pin.sym} 720 -230 0 0 {name=l14 lab=c1_b1}
T {0.30 Cnom} 750 -270 0 0 0.2 0.2 {}
C {sym/nfet.sym} 700 -170 0 0 {name=NC1S1 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 720 -200 0 0 {name=l15 lab=c1_b1}
C {lab_pin.sym} 680 -170 0 1 {name=l16 lab=ctrim1}
C {lab_pin.sym} 720 -140 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 720 -170 0 0 {name=l18 lab=vss}
T {nfin 8: ~950.0 ohm at ss, 4% of R2*C1} 770 -180 0 0 0.2 0.2 {}
C {capa.sym} 1140 -260 0 0 {name=C1S2 value="\{0.3p*cspread\}" m=1}
C {lab_pin.sym} 1140 -290 0 0 {name=l19 lab=vctrl}
C {lab_pin.sym} 1140 -230 0 0 {name=l20 lab=c1_b2}
T {0.60 Cnom} 1170 -270 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1120 -170 0 0 {name=NC1S2 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1140 -200 0 0 {name=l21 lab=c1_b2}
C {lab_pin.sym} 1100 -170 0 1 {name=l22 lab=ctrim2}
C {lab_pin.sym} 1140 -140 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1140 -170 0 0 {name=l24 lab=vss}
T {nfin 16: ~480.0 ohm at ss, 4% of R2*C1} 1190 -180 0 0 0.2 0.2 {}
T {C2 20P TRIM} 0 30 0 0 0.3 0.3 {}
C {capa.sym} 0 120 0 0 {name=C2F value="\{14.4p*cspread\}" m=1}
C {lab_pin.sym} 0 90 0 0 {name=l25 lab=z}
C {lab_pin.sym} 0 150 0 0 {name=l26 lab=vss}
T {fixed 0.72 Cnom} 30 110 0 0 0.2 0.2 {}
C {capa.sym} 300 60 0 0 {name=C2S0 value="\{3p*cspread\}" m=1}
C {lab_pin.sym} 300 30 0 0 {name=l27 lab=z}
C {lab_pin.sym} 300 90 0 0 {name=l28 lab=c2_b0}
T {0.15 Cnom} 330 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 280 150 0 0 {name=NC2S0 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 300 120 0 0 {name=l29 lab=c2_b0}
C {lab_pin.sym} 260 150 0 1 {name=l30 lab=ctrim0}
C {lab_pin.sym} 300 180 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 300 150 0 0 {name=l32 lab=vss}
T {nfin 8: ~950.0 ohm at ss, well below R2} 350 140 0 0 0.2 0.2 {}
C {capa.sym} 720 60 0 0 {name=C2S1 value="\{6p*cspread\}" m=1}
C {lab_pin.sym} 720 30 0 0 {name=l33 lab=z}
C {lab_pin.sym} 720 90 0 0 {name=l34 lab=c2_b1}
T {0.30 Cnom} 750 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 700 150 0 0 {name=NC2S1 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 720 120 0 0 {name=l35 lab=c2_b1}
C {lab_pin.sym} 680 150 0 1 {name=l36 lab=ctrim1}
C {lab_pin.sym} 720 180 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 720 150 0 0 {name=l38 lab=vss}
T {nfin 16: ~480.0 ohm at ss, well below R2} 770 140 0 0 0.2 0.2 {}
C {capa.sym} 1140 60 0 0 {name=C2S2 value="\{12p*cspread\}" m=1}
C {lab_pin.sym} 1140 30 0 0 {name=l39 lab=z}
C {lab_pin.sym} 1140 90 0 0 {name=l40 lab=c2_b2}
T {0.60 Cnom} 1170 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1120 150 0 0 {name=NC2S2 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1140 120 0 0 {name=l41 lab=c2_b2}
C {lab_pin.sym} 1100 150 0 1 {name=l42 lab=ctrim2}
C {lab_pin.sym} 1140 180 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1140 150 0 0 {name=l44 lab=vss}
T {nfin 32: ~240.0 ohm at ss, well below R2} 1190 140 0 0 0.2 0.2 {}
T {C3 0.2P TRIM} 0 350 0 0 0.3 0.3 {}
C {capa.sym} 0 440 0 0 {name=C3F value="\{0.144p*cspread\}" m=1}
C {lab_pin.sym} 0 410 0 0 {name=l45 lab=vtune}
C {lab_pin.sym} 0 470 0 0 {name=l46 lab=vss}
T {fixed 0.72 Cnom} 30 430 0 0 0.2 0.2 {}
C {capa.sym} 300 380 0 0 {name=C3S0 value="\{0.03p*cspread\}" m=1}
C {lab_pin.sym} 300 350 0 0 {name=l47 lab=vtune}
C {lab_pin.sym} 300 410 0 0 {name=l48 lab=c3_b0}
T {0.15 Cnom} 330 370 0 0 0.2 0.2 {}
C {sym/nfet.sym} 280 470 0 0 {name=NC3S0 model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 300 440 0 0 {name=l49 lab=c3_b0}
C {lab_pin.sym} 260 470 0 1 {name=l50 lab=ctrim0}
C {lab_pin.sym} 300 500 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 300 470 0 0 {name=l52 lab=vss}
T {nfin 3: ~2530.0 ohm at ss, 4% of R3*C3} 350 460 0 0 0.2 0.2 {}
C {capa.sym} 720 380 0 0 {name=C3S1 value="\{0.06p*cspread\}" m=1}
C {lab_pin.sym} 720 350 0 0 {name=l53 lab=vtune}
C {lab_pin.sym} 720 410 0 0 {name=l54 lab=c3_b1}
T {0.30 Cnom} 750 370 0 0 0.2 0.2 {}
C {sym/nfet.sym} 700 470 0 0 {name=NC3S1 model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 720 440 0 0 {name=l55 lab=c3_b1}
C {lab_pin.sym} 680 470 0 1 {name=l56 lab=ctrim1}
C {lab_pin.sym} 720 500 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 720 470 0 0 {name=l58 lab=vss}
T {nfin 6: ~1270.0 ohm at ss, 4% of R3*C3} 770 460 0 0 0.2 0.2 {}
C {capa.sym} 1140 380 0 0 {name=C3S2 value="\{0.12p*cspread\}" m=1}
C {lab_pin.sym} 1140 350 0 0 {name=l59 lab=vtune}
C {lab_pin.sym} 1140 410 0 0 {name=l60 lab=c3_b2}
T {0.60 Cnom} 1170 370 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1120 470 0 0 {name=NC3S2 model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 1140 440 0 0 {name=l61 lab=c3_b2}
C {lab_pin.sym} 1100 470 0 1 {name=l62 lab=ctrim2}
C {lab_pin.sym} 1140 500 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1140 470 0 0 {name=l64 lab=vss}
T {nfin 12: ~630.0 ohm at ss, 4% of R3*C3} 1190 460 0 0 0.2 0.2 {}
T {WIRE LOAD} 1700 -560 0 0 0.3 0.3 {}
C {capa.sym} 1700 -460 0 0 {name=CW1 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1700 -490 0 0 {name=l65 lab=z}
C {lab_pin.sym} 1700 -430 0 0 {name=l66 lab=vss}
C {capa.sym} 1850 -460 0 0 {name=CW2 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1850 -490 0 0 {name=l67 lab=c1_b0}
C {lab_pin.sym} 1850 -430 0 0 {name=l68 lab=vss}
C {capa.sym} 2000 -460 0 0 {name=CW3 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 2000 -490 0 0 {name=l69 lab=c1_b1}
C {lab_pin.sym} 2000 -430 0 0 {name=l70 lab=vss}
C {capa.sym} 2150 -460 0 0 {name=CW4 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 2150 -490 0 0 {name=l71 lab=c1_b2}
C {lab_pin.sym} 2150 -430 0 0 {name=l72 lab=vss}
C {capa.sym} 2300 -460 0 0 {name=CW5 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 2300 -490 0 0 {name=l73 lab=c2_b0}
C {lab_pin.sym} 2300 -430 0 0 {name=l74 lab=vss}
C {capa.sym} 1700 -320 0 0 {name=CW6 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1700 -350 0 0 {name=l75 lab=c2_b1}
C {lab_pin.sym} 1700 -290 0 0 {name=l76 lab=vss}
C {capa.sym} 1850 -320 0 0 {name=CW7 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1850 -350 0 0 {name=l77 lab=c2_b2}
C {lab_pin.sym} 1850 -290 0 0 {name=l78 lab=vss}
C {capa.sym} 2000 -320 0 0 {name=CW8 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 2000 -350 0 0 {name=l79 lab=c3_b0}
C {lab_pin.sym} 2000 -290 0 0 {name=l80 lab=vss}
C {capa.sym} 2150 -320 0 0 {name=CW9 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 2150 -350 0 0 {name=l81 lab=c3_b1}
C {lab_pin.sym} 2150 -290 0 0 {name=l82 lab=vss}
C {capa.sym} 2300 -320 0 0 {name=CW10 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 2300 -350 0 0 {name=l83 lab=c3_b2}
C {lab_pin.sym} 2300 -290 0 0 {name=l84 lab=vss}
