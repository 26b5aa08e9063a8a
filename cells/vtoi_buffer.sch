v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {V-TO-I INPUT BUFFER} 0 -260 0 0 0.4 0.4 {}
T {A folded cascode with both input pairs holds s at in, and RLS carries 2.5 uA, so x sits 0.1 V above in. The shift is spread-free since the sink goes as 1/rspread.} 0 -210 0 0 0.25 0.25 {}
T {x reaches 0.56 V at in = 0.46 V, which leaves NPX 0.1 V under vdd at 0.665 V and -40 C.} 0 -185 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 30 0 0 {name=p2 lab=ibias}
C {ipin.sym} -400 60 0 0 {name=p3 lab=pbias}
C {opin.sym} -400 90 0 0 {name=p4 lab=x}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vss}
T {BIAS} 0 -90 0 0 0.4 0.4 {}
C {sym/pfet.sym} 60 0 0 0 {name=NPV1 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 80 -30 0 0 {name=l1 lab=vcn}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 80 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l4 lab=vdd}
T {nfin 1: 2.5 uA} 120 30 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 0 0 0 {name=NV1 model=nmos_lvt l=168n nfin=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=vcn}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vcn}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {l 168n: NMOS cascode gate, leaves NS1 and NS2 about 0.1 V} 380 30 0 0 0.2 0.2 {}
C {sym/nfet.sym} 580 0 0 0 {name=NV2 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=vcp}
C {lab_pin.sym} 560 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l12 lab=vss}
T {nfin 1: 2.5 uA} 640 30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 840 0 0 0 {name=NPV2 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 860 -30 0 0 {name=l13 lab=vcp}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 860 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l16 lab=vdd}
T {nfin 1: PMOS cascode gate one Vsg under vdd} 900 30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1100 0 0 0 {name=NPL model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l17 lab=d}
C {lab_pin.sym} 1080 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1120 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l20 lab=vdd}
T {nfin 1: 2.5 uA for the shift} 1160 30 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1360 0 0 0 {name=NLD model=nmos_lvt l=168n nfin=4}
C {lab_pin.sym} 1380 -30 0 0 {name=l21 lab=d}
C {lab_pin.sym} 1340 0 0 0 {name=l22 lab=d}
C {lab_pin.sym} 1380 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l24 lab=vss}
T {l 168n, nfin 4: as NLS} 1420 30 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1620 0 0 0 {name=NLS model=nmos_lvt l=168n nfin=4}
C {lab_pin.sym} 1640 -30 0 0 {name=l25 lab=s}
C {lab_pin.sym} 1600 0 0 0 {name=l26 lab=d}
C {lab_pin.sym} 1640 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1640 0 0 0 {name=l28 lab=vss}
T {l 168n: the shift moves 11 mV over s = 0.15 to 0.45 V} 1680 30 0 0 0.2 0.2 {}
T {INPUT PAIRS} 0 110 0 0 0.4 0.4 {}
T {The PMOS pair serves the bottom of the range hot, the NMOS pair the top cold.} 0 150 0 0 0.25 0.25 {}
C {sym/pfet.sym} 60 260 0 0 {name=NPA0 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 80 230 0 0 {name=l29 lab=tp}
C {lab_pin.sym} 40 260 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 80 290 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 80 260 0 0 {name=l32 lab=vdd}
T {nfin 4: 10 uA} 120 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 260 0 0 {name=NPA1 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 340 230 0 0 {name=l33 lab=b1}
C {lab_pin.sym} 300 260 0 0 {name=l34 lab=s}
C {lab_pin.sym} 340 290 0 0 {name=l35 lab=tp}
C {lab_pin.sym} 340 260 0 0 {name=l36 lab=vdd}
T {nfin 16} 380 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 580 260 0 0 {name=NPA2 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 600 230 0 0 {name=l37 lab=b2}
C {lab_pin.sym} 560 260 0 0 {name=l38 lab=in}
C {lab_pin.sym} 600 290 0 0 {name=l39 lab=tp}
C {lab_pin.sym} 600 260 0 0 {name=l40 lab=vdd}
T {nfin 16} 640 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 260 0 0 {name=NNA0 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 860 230 0 0 {name=l41 lab=tn}
C {lab_pin.sym} 820 260 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 860 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 860 260 0 0 {name=l44 lab=vss}
T {nfin 4: 10 uA} 900 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1100 260 0 0 {name=NNA1 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1120 230 0 0 {name=l45 lab=a1}
C {lab_pin.sym} 1080 260 0 0 {name=l46 lab=s}
C {lab_pin.sym} 1120 290 0 0 {name=l47 lab=tn}
C {lab_pin.sym} 1120 260 0 0 {name=l48 lab=vss}
T {nfin 16} 1160 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1360 260 0 0 {name=NNA2 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1380 230 0 0 {name=l49 lab=a2}
C {lab_pin.sym} 1340 260 0 0 {name=l50 lab=in}
C {lab_pin.sym} 1380 290 0 0 {name=l51 lab=tn}
C {lab_pin.sym} 1380 260 0 0 {name=l52 lab=vss}
T {nfin 16} 1420 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1620 260 0 0 {name=NPS1 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1640 230 0 0 {name=l53 lab=a1}
C {lab_pin.sym} 1600 260 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 1640 290 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1640 260 0 0 {name=l56 lab=vdd}
T {nfin 4: 10 uA, low folding current for noise} 1680 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1880 260 0 0 {name=NPS2 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1900 230 0 0 {name=l57 lab=a2}
C {lab_pin.sym} 1860 260 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 1900 290 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1900 260 0 0 {name=l60 lab=vdd}
T {nfin 4} 1940 290 0 0 0.2 0.2 {}
T {FOLDED CASCODE} 0 370 0 0 0.4 0.4 {}
C {sym/pfet.sym} 60 460 0 0 {name=NPC1 model=pmos_lvt l=42n nfin=8}
C {lab_pin.sym} 80 430 0 0 {name=l61 lab=o1}
C {lab_pin.sym} 40 460 0 0 {name=l62 lab=vcp}
C {lab_pin.sym} 80 490 0 0 {name=l63 lab=a1}
C {lab_pin.sym} 80 460 0 0 {name=l64 lab=vdd}
T {nfin 8: cascode} 120 490 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 460 0 0 {name=NPC2 model=pmos_lvt l=42n nfin=8}
C {lab_pin.sym} 340 430 0 0 {name=l65 lab=g}
C {lab_pin.sym} 300 460 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 340 490 0 0 {name=l67 lab=a2}
C {lab_pin.sym} 340 460 0 0 {name=l68 lab=vdd}
T {nfin 8} 380 490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 580 460 0 0 {name=NC1 model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 600 430 0 0 {name=l69 lab=o1}
C {lab_pin.sym} 560 460 0 0 {name=l70 lab=vcn}
C {lab_pin.sym} 600 490 0 0 {name=l71 lab=b1}
C {lab_pin.sym} 600 460 0 0 {name=l72 lab=vss}
T {nfin 8: cascode} 640 490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 460 0 0 {name=NC2 model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 860 430 0 0 {name=l73 lab=g}
C {lab_pin.sym} 820 460 0 0 {name=l74 lab=vcn}
C {lab_pin.sym} 860 490 0 0 {name=l75 lab=b2}
C {lab_pin.sym} 860 460 0 0 {name=l76 lab=vss}
T {nfin 8} 900 490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1100 460 0 0 {name=NS1 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1120 430 0 0 {name=l77 lab=b1}
C {lab_pin.sym} 1080 460 0 0 {name=l78 lab=o1}
C {lab_pin.sym} 1120 490 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1120 460 0 0 {name=l80 lab=vss}
T {nfin 4: wide-swing mirror on o1} 1160 490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1360 460 0 0 {name=NS2 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1380 430 0 0 {name=l81 lab=b2}
C {lab_pin.sym} 1340 460 0 0 {name=l82 lab=o1}
C {lab_pin.sym} 1380 490 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1380 460 0 0 {name=l84 lab=vss}
T {nfin 4} 1420 490 0 0 0.2 0.2 {}
C {capa.sym} 1620 460 0 0 {name=CC value="\{100f*cspread\}"}
C {lab_pin.sym} 1620 430 0 0 {name=l85 lab=g}
C {lab_pin.sym} 1620 490 0 0 {name=l86 lab=vdd}
T {dominant pole, to vdd so NPX holds its Vsg. 25 fF rang at ff, -40 C, 0.735 V} 1650 490 0 0 0.2 0.2 {}
T {OUTPUT AND LEVEL SHIFT} 0 570 0 0 0.4 0.4 {}
C {sym/pfet.sym} 60 660 0 0 {name=NPX model=pmos_lvt l=42n nfin=8}
C {lab_pin.sym} 80 630 0 0 {name=l87 lab=x}
C {lab_pin.sym} 40 660 0 0 {name=l88 lab=g}
C {lab_pin.sym} 80 690 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 80 660 0 0 {name=l90 lab=vdd}
T {nfin 8: 26 uA with 0.1 V Vsd at ss, -40 C} 120 690 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 660 0 0 {name=NBL model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 340 630 0 0 {name=l91 lab=x}
C {lab_pin.sym} 300 660 0 0 {name=l92 lab=ibias}
C {lab_pin.sym} 340 690 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 340 660 0 0 {name=l94 lab=vss}
T {nfin 2: 5 uA keeps NPX on at the bottom of the range} 380 690 0 0 0.2 0.2 {}
C {res.sym} 580 660 0 0 {name=RLS value="\{40k*rspread\}"}
C {lab_pin.sym} 580 630 0 0 {name=l95 lab=x}
C {lab_pin.sym} 580 690 0 0 {name=l96 lab=s}
T {0.1 V at 2.5 uA} 610 690 0 0 0.2 0.2 {}
C {capa.sym} 840 660 0 0 {name=CLS value="\{20f*cspread\}"}
C {lab_pin.sym} 840 630 0 0 {name=l97 lab=x}
C {lab_pin.sym} 840 690 0 0 {name=l98 lab=s}
T {bypasses RLS, whose pole with the pair's gates cost the loop its margin} 870 690 0 0 0.2 0.2 {}
T {WIRE LOAD} 0 770 0 0 0.4 0.4 {}
C {capa.sym} 60 860 0 0 {name=CW1 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 60 830 0 0 {name=l99 lab=vcn}
C {lab_pin.sym} 60 890 0 0 {name=l100 lab=vss}
C {capa.sym} 320 860 0 0 {name=CW2 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 320 830 0 0 {name=l101 lab=vcp}
C {lab_pin.sym} 320 890 0 0 {name=l102 lab=vss}
C {capa.sym} 580 860 0 0 {name=CW3 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 580 830 0 0 {name=l103 lab=d}
C {lab_pin.sym} 580 890 0 0 {name=l104 lab=vss}
C {capa.sym} 840 860 0 0 {name=CW4 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 840 830 0 0 {name=l105 lab=s}
C {lab_pin.sym} 840 890 0 0 {name=l106 lab=vss}
C {capa.sym} 1100 860 0 0 {name=CW5 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1100 830 0 0 {name=l107 lab=tp}
C {lab_pin.sym} 1100 890 0 0 {name=l108 lab=vss}
C {capa.sym} 1360 860 0 0 {name=CW6 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1360 830 0 0 {name=l109 lab=tn}
C {lab_pin.sym} 1360 890 0 0 {name=l110 lab=vss}
C {capa.sym} 1620 860 0 0 {name=CW7 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1620 830 0 0 {name=l111 lab=a1}
C {lab_pin.sym} 1620 890 0 0 {name=l112 lab=vss}
C {capa.sym} 1880 860 0 0 {name=CW8 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1880 830 0 0 {name=l113 lab=a2}
C {lab_pin.sym} 1880 890 0 0 {name=l114 lab=vss}
C {capa.sym} 60 1060 0 0 {name=CW9 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 60 1030 0 0 {name=l115 lab=b1}
C {lab_pin.sym} 60 1090 0 0 {name=l116 lab=vss}
C {capa.sym} 320 1060 0 0 {name=CW10 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 320 1030 0 0 {name=l117 lab=b2}
C {lab_pin.sym} 320 1090 0 0 {name=l118 lab=vss}
C {capa.sym} 580 1060 0 0 {name=CW11 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 580 1030 0 0 {name=l119 lab=o1}
C {lab_pin.sym} 580 1090 0 0 {name=l120 lab=vss}
C {capa.sym} 840 1060 0 0 {name=CW12 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 840 1030 0 0 {name=l121 lab=g}
C {lab_pin.sym} 840 1090 0 0 {name=l122 lab=vss}
