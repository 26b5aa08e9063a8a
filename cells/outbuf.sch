v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ph}
C {ipin.sym} -300 30 0 0 {name=p2 lab=phb}
C {ipin.sym} -300 60 0 0 {name=p3 lab=en}
C {opin.sym} -300 90 0 0 {name=p4 lab=clk_out}
C {opin.sym} -300 120 0 0 {name=p5 lab=clk_mmd}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vreg}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vss}
T {INPUT STAGE ON VREG} 0 -90 0 0 0.4 0.4 {}
C {sym/nfet.sym} 60 0 0 0 {name=NIA model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 80 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=ph}
C {lab_pin.sym} 80 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=l4 lab=vss}
T {nfin 4: ring dummies match it} 120 30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 0 0 0 {name=NPIA model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ph}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vreg}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vreg}
T {nfin 4} 380 30 0 0 0.2 0.2 {}
C {sym/nfet.sym} 580 0 0 0 {name=NIB model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=ab}
C {lab_pin.sym} 560 0 0 0 {name=l10 lab=phb}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l12 lab=vss}
T {nfin 4: as IA} 640 30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 840 0 0 0 {name=NPIB model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 860 -30 0 0 {name=l13 lab=ab}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=phb}
C {lab_pin.sym} 860 30 0 0 {name=l15 lab=vreg}
C {lab_pin.sym} 860 0 0 0 {name=l16 lab=vreg}
T {nfin 4} 900 30 0 0 0.2 0.2 {}
T {LEVEL RESTORE TO VDD} 0 170 0 0 0.4 0.4 {}
C {sym/nfet.sym} 60 260 0 0 {name=NLA model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 80 230 0 0 {name=l17 lab=c}
C {lab_pin.sym} 40 260 0 0 {name=l18 lab=ab}
C {lab_pin.sym} 80 290 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 80 260 0 0 {name=l20 lab=vss}
T {nfin 10: 0.5 V gate drive against the PMOS at 0.7 V} 120 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 260 0 0 {name=NPLA model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 340 230 0 0 {name=l21 lab=c}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=ab}
C {lab_pin.sym} 340 290 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 340 260 0 0 {name=l24 lab=vdd}
T {nfin 4: Vsg 0.2 V when off} 380 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 580 260 0 0 {name=NLB model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 600 230 0 0 {name=l25 lab=cb}
C {lab_pin.sym} 560 260 0 0 {name=l26 lab=a}
C {lab_pin.sym} 600 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 600 260 0 0 {name=l28 lab=vss}
T {nfin 10: as LA} 640 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 840 260 0 0 {name=NPLB model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 860 230 0 0 {name=l29 lab=cb}
C {lab_pin.sym} 820 260 0 0 {name=l30 lab=a}
C {lab_pin.sym} 860 290 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 860 260 0 0 {name=l32 lab=vdd}
T {nfin 4} 900 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1100 260 0 0 {name=NKA model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1120 230 0 0 {name=l33 lab=c}
C {lab_pin.sym} 1080 260 0 0 {name=l34 lab=cb}
C {lab_pin.sym} 1120 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1120 260 0 0 {name=l36 lab=vss}
T {nfin 2: keeper evens the two edges} 1160 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1360 260 0 0 {name=NPKA model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1380 230 0 0 {name=l37 lab=c}
C {lab_pin.sym} 1340 260 0 0 {name=l38 lab=cb}
C {lab_pin.sym} 1380 290 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1380 260 0 0 {name=l40 lab=vdd}
T {nfin 2} 1420 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1620 260 0 0 {name=NKB model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1640 230 0 0 {name=l41 lab=cb}
C {lab_pin.sym} 1600 260 0 0 {name=l42 lab=c}
C {lab_pin.sym} 1640 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1640 260 0 0 {name=l44 lab=vss}
T {nfin 2: keeper} 1680 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1880 260 0 0 {name=NPKB model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1900 230 0 0 {name=l45 lab=cb}
C {lab_pin.sym} 1860 260 0 0 {name=l46 lab=c}
C {lab_pin.sym} 1900 290 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1900 260 0 0 {name=l48 lab=vdd}
T {nfin 2} 1940 290 0 0 0.2 0.2 {}
T {DIVIDER CLOCK} 0 630 0 0 0.4 0.4 {}
C {sym/nfet.sym} 60 720 0 0 {name=NM1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 80 690 0 0 {name=l49 lab=clk_mmd}
C {lab_pin.sym} 40 720 0 0 {name=l50 lab=cb}
C {lab_pin.sym} 80 750 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 80 720 0 0 {name=l52 lab=vss}
T {nfin 4: 3 fF TSPC input} 120 750 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 720 0 0 {name=NPM1 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 340 690 0 0 {name=l53 lab=clk_mmd}
C {lab_pin.sym} 300 720 0 0 {name=l54 lab=cb}
C {lab_pin.sym} 340 750 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 340 720 0 0 {name=l56 lab=vdd}
T {nfin 4} 380 750 0 0 0.2 0.2 {}
C {sym/nfet.sym} 580 720 0 0 {name=NG1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 600 690 0 0 {name=l57 lab=ck}
C {lab_pin.sym} 560 720 0 0 {name=l58 lab=cb}
C {lab_pin.sym} 600 750 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 600 720 0 0 {name=l60 lab=vss}
T {nfin 2: gate clock} 640 750 0 0 0.2 0.2 {}
C {sym/pfet.sym} 840 720 0 0 {name=NPG1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 860 690 0 0 {name=l61 lab=ck}
C {lab_pin.sym} 820 720 0 0 {name=l62 lab=cb}
C {lab_pin.sym} 860 750 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 860 720 0 0 {name=l64 lab=vdd}
T {nfin 2} 900 750 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1100 720 0 0 {name=NG2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1120 690 0 0 {name=l65 lab=ckb}
C {lab_pin.sym} 1080 720 0 0 {name=l66 lab=c}
C {lab_pin.sym} 1120 750 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1120 720 0 0 {name=l68 lab=vss}
T {nfin 2: balances the load on c and cb} 1160 750 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1360 720 0 0 {name=NPG2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1380 690 0 0 {name=l69 lab=ckb}
C {lab_pin.sym} 1340 720 0 0 {name=l70 lab=c}
C {lab_pin.sym} 1380 750 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1380 720 0 0 {name=l72 lab=vdd}
T {nfin 2} 1420 750 0 0 0.2 0.2 {}
T {ENABLE LATCH, OPEN WHILE CK IS LOW} 0 890 0 0 0.4 0.4 {}
C {sym/pfet.sym} 60 980 0 0 {name=NPL1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 80 950 0 0 {name=l73 lab=l1p}
C {lab_pin.sym} 40 980 0 0 {name=l74 lab=en}
C {lab_pin.sym} 80 1010 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 80 980 0 0 {name=l76 lab=vdd}
T {nfin 2: minimum, not timing critical} 120 1010 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 980 0 0 {name=NPL2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 340 950 0 0 {name=l77 lab=lb}
C {lab_pin.sym} 300 980 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 340 1010 0 0 {name=l79 lab=l1p}
C {lab_pin.sym} 340 980 0 0 {name=l80 lab=vdd}
T {nfin 2} 380 1010 0 0 0.2 0.2 {}
C {sym/nfet.sym} 580 980 0 0 {name=NL2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 600 950 0 0 {name=l81 lab=lb}
C {lab_pin.sym} 560 980 0 0 {name=l82 lab=ckb}
C {lab_pin.sym} 600 1010 0 0 {name=l83 lab=l1n}
C {lab_pin.sym} 600 980 0 0 {name=l84 lab=vss}
T {nfin 2} 640 1010 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 980 0 0 {name=NL1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 860 950 0 0 {name=l85 lab=l1n}
C {lab_pin.sym} 820 980 0 0 {name=l86 lab=en}
C {lab_pin.sym} 860 1010 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 860 980 0 0 {name=l88 lab=vss}
T {nfin 2} 900 1010 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1100 980 0 0 {name=NL3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1120 950 0 0 {name=l89 lab=en_l}
C {lab_pin.sym} 1080 980 0 0 {name=l90 lab=lb}
C {lab_pin.sym} 1120 1010 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1120 980 0 0 {name=l92 lab=vss}
T {nfin 2: latch output} 1160 1010 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1360 980 0 0 {name=NPL3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1380 950 0 0 {name=l93 lab=en_l}
C {lab_pin.sym} 1340 980 0 0 {name=l94 lab=lb}
C {lab_pin.sym} 1380 1010 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1380 980 0 0 {name=l96 lab=vdd}
T {nfin 2} 1420 1010 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1620 980 0 0 {name=NPL4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1640 950 0 0 {name=l97 lab=l4p}
C {lab_pin.sym} 1600 980 0 0 {name=l98 lab=en_l}
C {lab_pin.sym} 1640 1010 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1640 980 0 0 {name=l100 lab=vdd}
T {nfin 1: weak feedback} 1680 1010 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1880 980 0 0 {name=NPL5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1900 950 0 0 {name=l101 lab=lb}
C {lab_pin.sym} 1860 980 0 0 {name=l102 lab=ckb}
C {lab_pin.sym} 1900 1010 0 0 {name=l103 lab=l4p}
C {lab_pin.sym} 1900 980 0 0 {name=l104 lab=vdd}
T {nfin 1} 1940 1010 0 0 0.2 0.2 {}
C {sym/nfet.sym} 60 1180 0 0 {name=NL5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 80 1150 0 0 {name=l105 lab=lb}
C {lab_pin.sym} 40 1180 0 0 {name=l106 lab=ck}
C {lab_pin.sym} 80 1210 0 0 {name=l107 lab=l4n}
C {lab_pin.sym} 80 1180 0 0 {name=l108 lab=vss}
T {nfin 1} 120 1210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 1180 0 0 {name=NL4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 340 1150 0 0 {name=l109 lab=l4n}
C {lab_pin.sym} 300 1180 0 0 {name=l110 lab=en_l}
C {lab_pin.sym} 340 1210 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 340 1180 0 0 {name=l112 lab=vss}
T {nfin 1} 380 1210 0 0 0.2 0.2 {}
T {GATE AND DRIVER} 0 1350 0 0 0.4 0.4 {}
C {sym/pfet.sym} 60 1440 0 0 {name=NPA1 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 80 1410 0 0 {name=l113 lab=gn}
C {lab_pin.sym} 40 1440 0 0 {name=l114 lab=ck}
C {lab_pin.sym} 80 1470 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 80 1440 0 0 {name=l116 lab=vdd}
T {nfin 3: NAND pull-up, weaker than the stack} 120 1470 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 1440 0 0 {name=NPA2 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 340 1410 0 0 {name=l117 lab=gn}
C {lab_pin.sym} 300 1440 0 0 {name=l118 lab=en_l}
C {lab_pin.sym} 340 1470 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 340 1440 0 0 {name=l120 lab=vdd}
T {nfin 3} 380 1470 0 0 0.2 0.2 {}
C {sym/nfet.sym} 580 1440 0 0 {name=NA1 model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 600 1410 0 0 {name=l121 lab=gn}
C {lab_pin.sym} 560 1440 0 0 {name=l122 lab=ck}
C {lab_pin.sym} 600 1470 0 0 {name=l123 lab=as}
C {lab_pin.sym} 600 1440 0 0 {name=l124 lab=vss}
T {nfin 10: series pull-down, clock on top} 640 1470 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 1440 0 0 {name=NA2 model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 860 1410 0 0 {name=l125 lab=as}
C {lab_pin.sym} 820 1440 0 0 {name=l126 lab=en_l}
C {lab_pin.sym} 860 1470 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 860 1440 0 0 {name=l128 lab=vss}
T {nfin 10} 900 1470 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1100 1440 0 0 {name=NO1 model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 1120 1410 0 0 {name=l129 lab=clk_out}
C {lab_pin.sym} 1080 1440 0 0 {name=l130 lab=gn}
C {lab_pin.sym} 1120 1470 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1120 1440 0 0 {name=l132 lab=vss}
T {nfin 12: drives the 30 fF tile clock root} 1160 1470 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1360 1440 0 0 {name=NPO1 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1380 1410 0 0 {name=l133 lab=clk_out}
C {lab_pin.sym} 1340 1440 0 0 {name=l134 lab=gn}
C {lab_pin.sym} 1380 1470 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1380 1440 0 0 {name=l136 lab=vdd}
T {nfin 16: evens the rise against the fall} 1420 1470 0 0 0.2 0.2 {}
T {WIRE LOAD} 0 1610 0 0 0.4 0.4 {}
C {capa.sym} 60 1700 0 0 {name=CW1 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 60 1670 0 0 {name=l137 lab=a}
C {lab_pin.sym} 60 1730 0 0 {name=l138 lab=vss}
C {capa.sym} 320 1700 0 0 {name=CW2 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 320 1670 0 0 {name=l139 lab=ab}
C {lab_pin.sym} 320 1730 0 0 {name=l140 lab=vss}
C {capa.sym} 580 1700 0 0 {name=CW3 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 580 1670 0 0 {name=l141 lab=as}
C {lab_pin.sym} 580 1730 0 0 {name=l142 lab=vss}
C {capa.sym} 840 1700 0 0 {name=CW4 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 840 1670 0 0 {name=l143 lab=c}
C {lab_pin.sym} 840 1730 0 0 {name=l144 lab=vss}
C {capa.sym} 1100 1700 0 0 {name=CW5 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1100 1670 0 0 {name=l145 lab=cb}
C {lab_pin.sym} 1100 1730 0 0 {name=l146 lab=vss}
C {capa.sym} 1360 1700 0 0 {name=CW6 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1360 1670 0 0 {name=l147 lab=ck}
C {lab_pin.sym} 1360 1730 0 0 {name=l148 lab=vss}
C {capa.sym} 1620 1700 0 0 {name=CW7 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1620 1670 0 0 {name=l149 lab=ckb}
C {lab_pin.sym} 1620 1730 0 0 {name=l150 lab=vss}
C {capa.sym} 1880 1700 0 0 {name=CW8 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1880 1670 0 0 {name=l151 lab=en_l}
C {lab_pin.sym} 1880 1730 0 0 {name=l152 lab=vss}
C {capa.sym} 60 1900 0 0 {name=CW9 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 60 1870 0 0 {name=l153 lab=gn}
C {lab_pin.sym} 60 1930 0 0 {name=l154 lab=vss}
C {capa.sym} 320 1900 0 0 {name=CW10 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 320 1870 0 0 {name=l155 lab=l1n}
C {lab_pin.sym} 320 1930 0 0 {name=l156 lab=vss}
C {capa.sym} 580 1900 0 0 {name=CW11 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 580 1870 0 0 {name=l157 lab=l1p}
C {lab_pin.sym} 580 1930 0 0 {name=l158 lab=vss}
C {capa.sym} 840 1900 0 0 {name=CW12 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 840 1870 0 0 {name=l159 lab=l4n}
C {lab_pin.sym} 840 1930 0 0 {name=l160 lab=vss}
C {capa.sym} 1100 1900 0 0 {name=CW13 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1100 1870 0 0 {name=l161 lab=l4p}
C {lab_pin.sym} 1100 1930 0 0 {name=l162 lab=vss}
C {capa.sym} 1360 1900 0 0 {name=CW14 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1360 1870 0 0 {name=l163 lab=lb}
C {lab_pin.sym} 1360 1930 0 0 {name=l164 lab=vss}
