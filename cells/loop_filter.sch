v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {THIRD-ORDER PASSIVE FILTER WITH 3-BIT CAPACITOR TRIM} -400 -560 0 0 0.4 0.4 {}
T {C = Cnom x (0.72 + 0.15 x ctrim), code 2 is nominal} -400 -520 0 0 0.25 0.25 {}
T {Each part's bottom plate reaches vss through two switches in series, whose middle a PMOS holds at vdd while the bit is low.} -400 -500 0 0 0.25 0.25 {}
T {An off plate rises until its top switch's gate is well below its source, so an open chain reads over 0.5 Gohm at 110 C.} -400 -480 0 0 0.25 0.25 {}
T {Closing a slice pulls its charged plate to vss and kicks its node by up to 0.45 vdd. ctrim moves only in RC trim, before the band search forces vctrl.} -400 -460 0 0 0.25 0.25 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=vctrl}
C {opin.sym} -400 -390 0 0 {name=p2 lab=vtune}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ctrim0}
C {ipin.sym} -400 -330 0 0 {name=p4 lab=ctrim1}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=ctrim2}
C {iopin.sym} -400 -270 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=vss}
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
C {sym/nfet.sym} 280 -170 0 0 {name=NC1S0T model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 300 -200 0 0 {name=l9 lab=c1_b0}
C {lab_pin.sym} 260 -170 0 1 {name=l10 lab=ctrim0}
C {lab_pin.sym} 300 -140 0 0 {name=l11 lab=c1_m0}
C {lab_pin.sym} 300 -170 0 0 {name=l12 lab=vss}
T {nfin 8 + 8 in series: ~1840 ohm at ss, 4% of R2*C1} 350 -180 0 0 0.2 0.2 {}
C {sym/nfet.sym} 280 -80 0 0 {name=NC1S0B model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 300 -110 0 0 {name=l85 lab=c1_m0}
C {lab_pin.sym} 260 -80 0 1 {name=l86 lab=ctrim0}
C {lab_pin.sym} 300 -50 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 300 -80 0 0 {name=l88 lab=vss}
C {sym/pfet.sym} 160 -110 0 0 {name=NC1S0P model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 180 -140 0 0 {name=l89 lab=c1_m0}
C {lab_pin.sym} 140 -110 0 1 {name=l90 lab=ctrim0}
C {lab_pin.sym} 180 -80 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 180 -110 0 0 {name=l92 lab=vdd}
T {nfin 2: holds c1_m0 at vdd against the lower switch's leak} 120 -40 0 0 0.2 0.2 {}
C {capa.sym} 720 -260 0 0 {name=C1S1 value="\{0.15p*cspread\}" m=1}
C {lab_pin.sym} 720 -290 0 0 {name=l13 lab=vctrl}
C {lab_pin.sym} 720 -230 0 0 {name=l14 lab=c1_b1}
T {0.30 Cnom} 750 -270 0 0 0.2 0.2 {}
C {sym/nfet.sym} 700 -170 0 0 {name=NC1S1T model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 720 -200 0 0 {name=l15 lab=c1_b1}
C {lab_pin.sym} 680 -170 0 1 {name=l16 lab=ctrim1}
C {lab_pin.sym} 720 -140 0 0 {name=l17 lab=c1_m1}
C {lab_pin.sym} 720 -170 0 0 {name=l18 lab=vss}
T {nfin 16 + 16 in series: ~920 ohm at ss, 4% of R2*C1} 770 -180 0 0 0.2 0.2 {}
C {sym/nfet.sym} 700 -80 0 0 {name=NC1S1B model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 720 -110 0 0 {name=l93 lab=c1_m1}
C {lab_pin.sym} 680 -80 0 1 {name=l94 lab=ctrim1}
C {lab_pin.sym} 720 -50 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 720 -80 0 0 {name=l96 lab=vss}
C {sym/pfet.sym} 580 -110 0 0 {name=NC1S1P model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 600 -140 0 0 {name=l97 lab=c1_m1}
C {lab_pin.sym} 560 -110 0 1 {name=l98 lab=ctrim1}
C {lab_pin.sym} 600 -80 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 600 -110 0 0 {name=l100 lab=vdd}
T {nfin 2: as NC1S0P} 540 -40 0 0 0.2 0.2 {}
C {capa.sym} 1140 -260 0 0 {name=C1S2 value="\{0.3p*cspread\}" m=1}
C {lab_pin.sym} 1140 -290 0 0 {name=l19 lab=vctrl}
C {lab_pin.sym} 1140 -230 0 0 {name=l20 lab=c1_b2}
T {0.60 Cnom} 1170 -270 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1120 -170 0 0 {name=NC1S2T model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1140 -200 0 0 {name=l21 lab=c1_b2}
C {lab_pin.sym} 1100 -170 0 1 {name=l22 lab=ctrim2}
C {lab_pin.sym} 1140 -140 0 0 {name=l23 lab=c1_m2}
C {lab_pin.sym} 1140 -170 0 0 {name=l24 lab=vss}
T {nfin 32 + 32 in series: ~460 ohm at ss, 4% of R2*C1} 1190 -180 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1120 -80 0 0 {name=NC1S2B model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1140 -110 0 0 {name=l101 lab=c1_m2}
C {lab_pin.sym} 1100 -80 0 1 {name=l102 lab=ctrim2}
C {lab_pin.sym} 1140 -50 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1140 -80 0 0 {name=l104 lab=vss}
C {sym/pfet.sym} 1000 -110 0 0 {name=NC1S2P model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1020 -140 0 0 {name=l105 lab=c1_m2}
C {lab_pin.sym} 980 -110 0 1 {name=l106 lab=ctrim2}
C {lab_pin.sym} 1020 -80 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1020 -110 0 0 {name=l108 lab=vdd}
T {nfin 2: as NC1S0P} 960 -40 0 0 0.2 0.2 {}
T {C2 20P TRIM} 0 30 0 0 0.3 0.3 {}
C {capa.sym} 0 120 0 0 {name=C2F value="\{14.4p*cspread\}" m=1}
C {lab_pin.sym} 0 90 0 0 {name=l25 lab=z}
C {lab_pin.sym} 0 150 0 0 {name=l26 lab=vss}
T {fixed 0.72 Cnom} 30 110 0 0 0.2 0.2 {}
C {capa.sym} 300 60 0 0 {name=C2S0 value="\{3p*cspread\}" m=1}
C {lab_pin.sym} 300 30 0 0 {name=l27 lab=z}
C {lab_pin.sym} 300 90 0 0 {name=l28 lab=c2_b0}
T {0.15 Cnom} 330 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 280 150 0 0 {name=NC2S0T model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 300 120 0 0 {name=l29 lab=c2_b0}
C {lab_pin.sym} 260 150 0 1 {name=l30 lab=ctrim0}
C {lab_pin.sym} 300 180 0 0 {name=l31 lab=c2_m0}
C {lab_pin.sym} 300 150 0 0 {name=l32 lab=vss}
T {nfin 16 + 16 in series: ~920 ohm at ss, well below R2} 350 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 280 240 0 0 {name=NC2S0B model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 300 210 0 0 {name=l109 lab=c2_m0}
C {lab_pin.sym} 260 240 0 1 {name=l110 lab=ctrim0}
C {lab_pin.sym} 300 270 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 300 240 0 0 {name=l112 lab=vss}
C {sym/pfet.sym} 160 210 0 0 {name=NC2S0P model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 180 180 0 0 {name=l113 lab=c2_m0}
C {lab_pin.sym} 140 210 0 1 {name=l114 lab=ctrim0}
C {lab_pin.sym} 180 240 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 180 210 0 0 {name=l116 lab=vdd}
T {nfin 2: as NC1S0P} 120 280 0 0 0.2 0.2 {}
C {capa.sym} 720 60 0 0 {name=C2S1 value="\{6p*cspread\}" m=1}
C {lab_pin.sym} 720 30 0 0 {name=l33 lab=z}
C {lab_pin.sym} 720 90 0 0 {name=l34 lab=c2_b1}
T {0.30 Cnom} 750 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 700 150 0 0 {name=NC2S1T model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 720 120 0 0 {name=l35 lab=c2_b1}
C {lab_pin.sym} 680 150 0 1 {name=l36 lab=ctrim1}
C {lab_pin.sym} 720 180 0 0 {name=l37 lab=c2_m1}
C {lab_pin.sym} 720 150 0 0 {name=l38 lab=vss}
T {nfin 32 + 32 in series: ~460 ohm at ss, well below R2} 770 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 700 240 0 0 {name=NC2S1B model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 720 210 0 0 {name=l117 lab=c2_m1}
C {lab_pin.sym} 680 240 0 1 {name=l118 lab=ctrim1}
C {lab_pin.sym} 720 270 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 720 240 0 0 {name=l120 lab=vss}
C {sym/pfet.sym} 580 210 0 0 {name=NC2S1P model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 600 180 0 0 {name=l121 lab=c2_m1}
C {lab_pin.sym} 560 210 0 1 {name=l122 lab=ctrim1}
C {lab_pin.sym} 600 240 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 600 210 0 0 {name=l124 lab=vdd}
T {nfin 2: as NC1S0P} 540 280 0 0 0.2 0.2 {}
C {capa.sym} 1140 60 0 0 {name=C2S2 value="\{12p*cspread\}" m=1}
C {lab_pin.sym} 1140 30 0 0 {name=l39 lab=z}
C {lab_pin.sym} 1140 90 0 0 {name=l40 lab=c2_b2}
T {0.60 Cnom} 1170 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1120 150 0 0 {name=NC2S2T model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 1140 120 0 0 {name=l41 lab=c2_b2}
C {lab_pin.sym} 1100 150 0 1 {name=l42 lab=ctrim2}
C {lab_pin.sym} 1140 180 0 0 {name=l43 lab=c2_m2}
C {lab_pin.sym} 1140 150 0 0 {name=l44 lab=vss}
T {nfin 64 + 64 in series: ~230 ohm at ss, well below R2} 1190 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1120 240 0 0 {name=NC2S2B model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 1140 210 0 0 {name=l125 lab=c2_m2}
C {lab_pin.sym} 1100 240 0 1 {name=l126 lab=ctrim2}
C {lab_pin.sym} 1140 270 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1140 240 0 0 {name=l128 lab=vss}
C {sym/pfet.sym} 1000 210 0 0 {name=NC2S2P model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1020 180 0 0 {name=l129 lab=c2_m2}
C {lab_pin.sym} 980 210 0 1 {name=l130 lab=ctrim2}
C {lab_pin.sym} 1020 240 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1020 210 0 0 {name=l132 lab=vdd}
T {nfin 2: as NC1S0P} 960 280 0 0 0.2 0.2 {}
T {C3 0.2P TRIM} 0 350 0 0 0.3 0.3 {}
C {capa.sym} 0 440 0 0 {name=C3F value="\{0.144p*cspread\}" m=1}
C {lab_pin.sym} 0 410 0 0 {name=l45 lab=vtune}
C {lab_pin.sym} 0 470 0 0 {name=l46 lab=vss}
T {fixed 0.72 Cnom} 30 430 0 0 0.2 0.2 {}
C {capa.sym} 300 380 0 0 {name=C3S0 value="\{0.03p*cspread\}" m=1}
C {lab_pin.sym} 300 350 0 0 {name=l47 lab=vtune}
C {lab_pin.sym} 300 410 0 0 {name=l48 lab=c3_b0}
T {0.15 Cnom} 330 370 0 0 0.2 0.2 {}
C {sym/nfet.sym} 280 470 0 0 {name=NC3S0T model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 300 440 0 0 {name=l49 lab=c3_b0}
C {lab_pin.sym} 260 470 0 1 {name=l50 lab=ctrim0}
C {lab_pin.sym} 300 500 0 0 {name=l51 lab=c3_m0}
C {lab_pin.sym} 300 470 0 0 {name=l52 lab=vss}
T {nfin 6 + 6 in series: ~2450 ohm at ss, 4% of R3*C3} 350 460 0 0 0.2 0.2 {}
C {sym/nfet.sym} 280 560 0 0 {name=NC3S0B model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 300 530 0 0 {name=l133 lab=c3_m0}
C {lab_pin.sym} 260 560 0 1 {name=l134 lab=ctrim0}
C {lab_pin.sym} 300 590 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 300 560 0 0 {name=l136 lab=vss}
C {sym/pfet.sym} 160 530 0 0 {name=NC3S0P model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 180 500 0 0 {name=l137 lab=c3_m0}
C {lab_pin.sym} 140 530 0 1 {name=l138 lab=ctrim0}
C {lab_pin.sym} 180 560 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 180 530 0 0 {name=l140 lab=vdd}
T {nfin 2: as NC1S0P} 120 600 0 0 0.2 0.2 {}
C {capa.sym} 720 380 0 0 {name=C3S1 value="\{0.06p*cspread\}" m=1}
C {lab_pin.sym} 720 350 0 0 {name=l53 lab=vtune}
C {lab_pin.sym} 720 410 0 0 {name=l54 lab=c3_b1}
T {0.30 Cnom} 750 370 0 0 0.2 0.2 {}
C {sym/nfet.sym} 700 470 0 0 {name=NC3S1T model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 720 440 0 0 {name=l55 lab=c3_b1}
C {lab_pin.sym} 680 470 0 1 {name=l56 lab=ctrim1}
C {lab_pin.sym} 720 500 0 0 {name=l57 lab=c3_m1}
C {lab_pin.sym} 720 470 0 0 {name=l58 lab=vss}
T {nfin 12 + 12 in series: ~1230 ohm at ss, 4% of R3*C3} 770 460 0 0 0.2 0.2 {}
C {sym/nfet.sym} 700 560 0 0 {name=NC3S1B model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 720 530 0 0 {name=l141 lab=c3_m1}
C {lab_pin.sym} 680 560 0 1 {name=l142 lab=ctrim1}
C {lab_pin.sym} 720 590 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 720 560 0 0 {name=l144 lab=vss}
C {sym/pfet.sym} 580 530 0 0 {name=NC3S1P model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 600 500 0 0 {name=l145 lab=c3_m1}
C {lab_pin.sym} 560 530 0 1 {name=l146 lab=ctrim1}
C {lab_pin.sym} 600 560 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 600 530 0 0 {name=l148 lab=vdd}
T {nfin 2: as NC1S0P} 540 600 0 0 0.2 0.2 {}
C {capa.sym} 1140 380 0 0 {name=C3S2 value="\{0.12p*cspread\}" m=1}
C {lab_pin.sym} 1140 350 0 0 {name=l59 lab=vtune}
C {lab_pin.sym} 1140 410 0 0 {name=l60 lab=c3_b2}
T {0.60 Cnom} 1170 370 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1120 470 0 0 {name=NC3S2T model=nmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1140 440 0 0 {name=l61 lab=c3_b2}
C {lab_pin.sym} 1100 470 0 1 {name=l62 lab=ctrim2}
C {lab_pin.sym} 1140 500 0 0 {name=l63 lab=c3_m2}
C {lab_pin.sym} 1140 470 0 0 {name=l64 lab=vss}
T {nfin 24 + 24 in series: ~610 ohm at ss, 4% of R3*C3} 1190 460 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1120 560 0 0 {name=NC3S2B model=nmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1140 530 0 0 {name=l149 lab=c3_m2}
C {lab_pin.sym} 1100 560 0 1 {name=l150 lab=ctrim2}
C {lab_pin.sym} 1140 590 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1140 560 0 0 {name=l152 lab=vss}
C {sym/pfet.sym} 1000 530 0 0 {name=NC3S2P model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1020 500 0 0 {name=l153 lab=c3_m2}
C {lab_pin.sym} 980 530 0 1 {name=l154 lab=ctrim2}
C {lab_pin.sym} 1020 560 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1020 530 0 0 {name=l156 lab=vdd}
T {nfin 2: as NC1S0P} 960 600 0 0 0.2 0.2 {}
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
C {capa.sym} 1700 -180 0 0 {name=CW11 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1700 -210 0 0 {name=l157 lab=c1_m0}
C {lab_pin.sym} 1700 -150 0 0 {name=l158 lab=vss}
C {capa.sym} 1850 -180 0 0 {name=CW12 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1850 -210 0 0 {name=l159 lab=c1_m1}
C {lab_pin.sym} 1850 -150 0 0 {name=l160 lab=vss}
C {capa.sym} 2000 -180 0 0 {name=CW13 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 2000 -210 0 0 {name=l161 lab=c1_m2}
C {lab_pin.sym} 2000 -150 0 0 {name=l162 lab=vss}
C {capa.sym} 2150 -180 0 0 {name=CW14 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 2150 -210 0 0 {name=l163 lab=c2_m0}
C {lab_pin.sym} 2150 -150 0 0 {name=l164 lab=vss}
C {capa.sym} 2300 -180 0 0 {name=CW15 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 2300 -210 0 0 {name=l165 lab=c2_m1}
C {lab_pin.sym} 2300 -150 0 0 {name=l166 lab=vss}
C {capa.sym} 1700 -40 0 0 {name=CW16 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1700 -70 0 0 {name=l167 lab=c2_m2}
C {lab_pin.sym} 1700 -10 0 0 {name=l168 lab=vss}
C {capa.sym} 1850 -40 0 0 {name=CW17 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1850 -70 0 0 {name=l169 lab=c3_m0}
C {lab_pin.sym} 1850 -10 0 0 {name=l170 lab=vss}
C {capa.sym} 2000 -40 0 0 {name=CW18 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 2000 -70 0 0 {name=l171 lab=c3_m1}
C {lab_pin.sym} 2000 -10 0 0 {name=l172 lab=vss}
C {capa.sym} 2150 -40 0 0 {name=CW19 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 2150 -70 0 0 {name=l173 lab=c3_m2}
C {lab_pin.sym} 2150 -10 0 0 {name=l174 lab=vss}
