v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vtune}
C {ipin.sym} -300 30 0 0 {name=p2 lab=rc0}
C {ipin.sym} -300 60 0 0 {name=p3 lab=rc1}
C {ipin.sym} -300 90 0 0 {name=p4 lab=rc2}
C {ipin.sym} -300 120 0 0 {name=p5 lab=hold}
C {ipin.sym} -300 150 0 0 {name=p6 lab=ibias}
C {opin.sym} -300 180 0 0 {name=p7 lab=gfix}
C {opin.sym} -300 210 0 0 {name=p8 lab=gtune}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 270 0 0 {name=p10 lab=vss}
T {The ring's tail copies gfix (fixed group, 180 fins at l=84n) and gtune (tuning group, 96 fins at l=84n) with its drain at V0 = 0.125 V.} 0 -160 0 0 0.25 0.25 {}
T {rc[2:0] is the filter's RC code. Both references are sized 0.72 + 0.15 code, so the tail follows C and not R.} 0 -135 0 0 0.25 0.25 {}
T {BIAS} 0 -90 0 0 0.4 0.4 {}
C {sym/nfet.sym} 60 0 0 0 {name=NB0 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 80 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 80 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=l4 lab=vss}
T {nfin 4: 10 uA diode, 2.5 uA a fin} 120 30 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 0 0 0 {name=NB1 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {nfin 4: 10 uA into the PMOS diode} 380 30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 580 0 0 0 {name=NPB0 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 560 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 600 0 0 0 {name=l12 lab=vdd}
T {nfin 4: 2.5 uA a fin} 640 30 0 0 0.2 0.2 {}
T {CODE AND HOLD INVERTERS} 0 110 0 0 0.4 0.4 {}
C {sym/nfet.sym} 60 200 0 0 {name=NI0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 80 170 0 0 {name=l13 lab=rc0b}
C {lab_pin.sym} 40 200 0 0 {name=l14 lab=rc0}
C {lab_pin.sym} 80 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 80 200 0 0 {name=l16 lab=vss}
T {nfin 1: static levels} 120 230 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 200 0 0 {name=NPI0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 340 170 0 0 {name=l17 lab=rc0b}
C {lab_pin.sym} 300 200 0 0 {name=l18 lab=rc0}
C {lab_pin.sym} 340 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l20 lab=vdd}
C {sym/nfet.sym} 580 200 0 0 {name=NI1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 600 170 0 0 {name=l21 lab=rc1b}
C {lab_pin.sym} 560 200 0 0 {name=l22 lab=rc1}
C {lab_pin.sym} 600 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 600 200 0 0 {name=l24 lab=vss}
C {sym/pfet.sym} 840 200 0 0 {name=NPI1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 170 0 0 {name=l25 lab=rc1b}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=rc1}
C {lab_pin.sym} 860 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l28 lab=vdd}
C {sym/nfet.sym} 1100 200 0 0 {name=NI2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1120 170 0 0 {name=l29 lab=rc2b}
C {lab_pin.sym} 1080 200 0 0 {name=l30 lab=rc2}
C {lab_pin.sym} 1120 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1120 200 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} 1360 200 0 0 {name=NPI2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1380 170 0 0 {name=l33 lab=rc2b}
C {lab_pin.sym} 1340 200 0 0 {name=l34 lab=rc2}
C {lab_pin.sym} 1380 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l36 lab=vdd}
C {sym/nfet.sym} 1620 200 0 0 {name=NIH model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1640 170 0 0 {name=l37 lab=holdb}
C {lab_pin.sym} 1600 200 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 1640 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1640 200 0 0 {name=l40 lab=vss}
C {sym/pfet.sym} 1880 200 0 0 {name=NPIH model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1900 170 0 0 {name=l41 lab=holdb}
C {lab_pin.sym} 1860 200 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 1900 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=l44 lab=vdd}
T {REFERENCE LEVELS} 0 310 0 0 0.4 0.4 {}
T {V0 = 2.5 uA x 50k, spread-free since iref goes as 1/rspread. Each copy is filtered at 8 kHz, so no resistor noise reaches the tail above it.} 0 350 0 0 0.25 0.25 {}
C {sym/pfet.sym} 60 460 0 0 {name=NPV0 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 80 430 0 0 {name=l45 lab=vbr}
C {lab_pin.sym} 40 460 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 80 490 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 80 460 0 0 {name=l48 lab=vdd}
T {nfin 1: 2.5 uA} 120 490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 460 0 0 {name=NV4 model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 340 430 0 0 {name=l49 lab=vbr}
C {lab_pin.sym} 300 460 0 0 {name=l50 lab=vbr}
C {lab_pin.sym} 340 490 0 0 {name=l51 lab=vr0}
C {lab_pin.sym} 340 460 0 0 {name=l52 lab=vss}
T {nfin 2: copy of NF4, vb one Vgs above V0} 380 490 0 0 0.2 0.2 {}
C {res.sym} 580 460 0 0 {name=RVR value="\{50k*rspread\}"}
C {lab_pin.sym} 580 430 0 0 {name=l53 lab=vr0}
C {lab_pin.sym} 580 490 0 0 {name=l54 lab=vss}
T {V0 under NV4} 610 490 0 0 0.2 0.2 {}
C {res.sym} 840 460 0 0 {name=RVF value="\{2000k*rspread\}"}
C {lab_pin.sym} 840 430 0 0 {name=l55 lab=vbr}
C {lab_pin.sym} 840 490 0 0 {name=l56 lab=vb}
C {capa.sym} 1100 460 0 0 {name=CVF value="\{10p*cspread\}"}
C {lab_pin.sym} 1100 430 0 0 {name=l57 lab=vb}
C {lab_pin.sym} 1100 490 0 0 {name=l58 lab=vss}
T {8 kHz} 1130 490 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1360 460 0 0 {name=NPV3 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1380 430 0 0 {name=l59 lab=vq}
C {lab_pin.sym} 1340 460 0 0 {name=l60 lab=pbias}
C {lab_pin.sym} 1380 490 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1380 460 0 0 {name=l62 lab=vdd}
T {nfin 1: 2.5 uA} 1420 490 0 0 0.2 0.2 {}
C {res.sym} 1620 460 0 0 {name=RVQ value="\{50k*rspread\}"}
C {lab_pin.sym} 1620 430 0 0 {name=l63 lab=vq}
C {lab_pin.sym} 1620 490 0 0 {name=l64 lab=vss}
T {V0 for the sink amplifier} 1650 490 0 0 0.2 0.2 {}
C {res.sym} 1880 460 0 0 {name=RVG value="\{2000k*rspread\}"}
C {lab_pin.sym} 1880 430 0 0 {name=l65 lab=vq}
C {lab_pin.sym} 1880 490 0 0 {name=l66 lab=vr}
C {capa.sym} 60 660 0 0 {name=CVG value="\{10p*cspread\}"}
C {lab_pin.sym} 60 630 0 0 {name=l67 lab=vr}
C {lab_pin.sym} 60 690 0 0 {name=l68 lab=vss}
T {8 kHz} 90 690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 660 0 0 {name=NPV1 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 340 630 0 0 {name=l69 lab=vcn}
C {lab_pin.sym} 300 660 0 0 {name=l70 lab=pbias}
C {lab_pin.sym} 340 690 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 340 660 0 0 {name=l72 lab=vdd}
T {nfin 1: 2.5 uA} 380 690 0 0 0.2 0.2 {}
C {sym/nfet.sym} 580 660 0 0 {name=NV1 model=nmos_lvt l=168n nfin=1}
C {lab_pin.sym} 600 630 0 0 {name=l73 lab=vcn}
C {lab_pin.sym} 560 660 0 0 {name=l74 lab=vcn}
C {lab_pin.sym} 600 690 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 600 660 0 0 {name=l76 lab=vss}
T {l 168n: A1's NMOS cascode gate, leaves its sinks about 0.1 V} 640 690 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 660 0 0 {name=NV2 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 860 630 0 0 {name=l77 lab=vcp}
C {lab_pin.sym} 820 660 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 860 690 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 860 660 0 0 {name=l80 lab=vss}
T {nfin 1: 2.5 uA} 900 690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1100 660 0 0 {name=NPV2 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1120 630 0 0 {name=l81 lab=vcp}
C {lab_pin.sym} 1080 660 0 0 {name=l82 lab=vcp}
C {lab_pin.sym} 1120 690 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1120 660 0 0 {name=l84 lab=vdd}
T {nfin 1: PMOS cascode gate one Vsg under vdd, so the cascodes keep room hot} 1160 690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1360 660 0 0 {name=NPV1B model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1380 630 0 0 {name=l399 lab=vcn2}
C {lab_pin.sym} 1340 660 0 0 {name=l400 lab=pbias}
C {lab_pin.sym} 1380 690 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 1380 660 0 0 {name=l402 lab=vdd}
T {nfin 1: 2.5 uA} 1420 690 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1620 660 0 0 {name=NV1B model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1640 630 0 0 {name=l403 lab=vcn2}
C {lab_pin.sym} 1600 660 0 0 {name=l404 lab=vcn2}
C {lab_pin.sym} 1640 690 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 1640 660 0 0 {name=l406 lab=vss}
T {l 42n: the sink amplifier's cascode gate sits low, so its output reaches the sink's low gate at ff without leaving the cascode in triode} 1680 690 0 0 0.2 0.2 {}
T {FIXED GROUP} 0 800 0 0 0.4 0.4 {}
T {NF4 holds the copy's drain dfr at V0, where the tail's drain sits. The copy is width-trimmed by the code, 24 + 5 code fins.} 0 840 0 0 0.25 0.25 {}
C {sym/pfet.sym} 60 960 0 0 {name=NPD model=pmos_lvt l=42n nfin=20}
C {lab_pin.sym} 80 930 0 0 {name=l85 lab=dfr}
C {lab_pin.sym} 40 960 0 0 {name=l86 lab=pbias}
C {lab_pin.sym} 80 990 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 80 960 0 0 {name=l88 lab=vdd}
T {nfin 20: 50 uA, 296 uA at the tail at tt} 120 990 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 960 0 0 {name=NF4 model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 340 930 0 0 {name=l89 lab=gfr}
C {lab_pin.sym} 300 960 0 0 {name=l90 lab=vb}
C {lab_pin.sym} 340 990 0 0 {name=l91 lab=dfr}
C {lab_pin.sym} 340 960 0 0 {name=l92 lab=vss}
T {nfin 2: at NV4's density} 380 990 0 0 0.2 0.2 {}
C {sym/pfet.sym} 580 960 0 0 {name=NPF6 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 600 930 0 0 {name=l93 lab=gfr}
C {lab_pin.sym} 560 960 0 0 {name=l94 lab=pbias}
C {lab_pin.sym} 600 990 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 600 960 0 0 {name=l96 lab=vdd}
T {nfin 1: 2.5 uA follower bias} 640 990 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 960 0 0 {name=NF0 model=nmos_lvt l=84n nfin=24}
C {lab_pin.sym} 860 930 0 0 {name=l97 lab=dfr}
C {lab_pin.sym} 820 960 0 0 {name=l98 lab=gfr}
C {lab_pin.sym} 860 990 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 860 960 0 0 {name=l100 lab=vss}
T {nfin 24: 0.72 of the copy, the tail's L} 900 990 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1100 960 0 0 {name=NF1 model=nmos_lvt l=84n nfin=5}
C {lab_pin.sym} 1120 930 0 0 {name=l101 lab=dfr}
C {lab_pin.sym} 1080 960 0 0 {name=l102 lab=s1}
C {lab_pin.sym} 1120 990 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1120 960 0 0 {name=l104 lab=vss}
T {nfin 5: 0.15, rc0} 1160 990 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1360 960 0 0 {name=NF2 model=nmos_lvt l=84n nfin=10}
C {lab_pin.sym} 1380 930 0 0 {name=l105 lab=dfr}
C {lab_pin.sym} 1340 960 0 0 {name=l106 lab=s2}
C {lab_pin.sym} 1380 990 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1380 960 0 0 {name=l108 lab=vss}
T {nfin 10: 0.30, rc1} 1420 990 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1620 960 0 0 {name=NF3 model=nmos_lvt l=84n nfin=20}
C {lab_pin.sym} 1640 930 0 0 {name=l109 lab=dfr}
C {lab_pin.sym} 1600 960 0 0 {name=l110 lab=s3}
C {lab_pin.sym} 1640 990 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1640 960 0 0 {name=l112 lab=vss}
T {nfin 20: 0.60, rc2} 1680 990 0 0 0.2 0.2 {}
C {sym/nfet.sym} 60 1160 0 0 {name=NSF1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 80 1130 0 0 {name=l113 lab=gfr}
C {lab_pin.sym} 40 1160 0 0 {name=l114 lab=rc0}
C {lab_pin.sym} 80 1190 0 0 {name=l115 lab=s1}
C {lab_pin.sym} 80 1160 0 0 {name=l116 lab=vss}
T {nfin 1: gate switch, no DC current} 120 1190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 1160 0 0 {name=NPSF1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 340 1130 0 0 {name=l117 lab=gfr}
C {lab_pin.sym} 300 1160 0 0 {name=l118 lab=rc0b}
C {lab_pin.sym} 340 1190 0 0 {name=l119 lab=s1}
C {lab_pin.sym} 340 1160 0 0 {name=l120 lab=vdd}
C {sym/nfet.sym} 580 1160 0 0 {name=NOF1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 600 1130 0 0 {name=l121 lab=s1}
C {lab_pin.sym} 560 1160 0 0 {name=l122 lab=rc0b}
C {lab_pin.sym} 600 1190 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 600 1160 0 0 {name=l124 lab=vss}
T {nfin 1: holds the idle slice off} 640 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 1160 0 0 {name=NSF2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 1130 0 0 {name=l125 lab=gfr}
C {lab_pin.sym} 820 1160 0 0 {name=l126 lab=rc1}
C {lab_pin.sym} 860 1190 0 0 {name=l127 lab=s2}
C {lab_pin.sym} 860 1160 0 0 {name=l128 lab=vss}
C {sym/pfet.sym} 1100 1160 0 0 {name=NPSF2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1120 1130 0 0 {name=l129 lab=gfr}
C {lab_pin.sym} 1080 1160 0 0 {name=l130 lab=rc1b}
C {lab_pin.sym} 1120 1190 0 0 {name=l131 lab=s2}
C {lab_pin.sym} 1120 1160 0 0 {name=l132 lab=vdd}
C {sym/nfet.sym} 1360 1160 0 0 {name=NOF2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1380 1130 0 0 {name=l133 lab=s2}
C {lab_pin.sym} 1340 1160 0 0 {name=l134 lab=rc1b}
C {lab_pin.sym} 1380 1190 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1380 1160 0 0 {name=l136 lab=vss}
C {sym/nfet.sym} 1620 1160 0 0 {name=NSF3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1640 1130 0 0 {name=l137 lab=gfr}
C {lab_pin.sym} 1600 1160 0 0 {name=l138 lab=rc2}
C {lab_pin.sym} 1640 1190 0 0 {name=l139 lab=s3}
C {lab_pin.sym} 1640 1160 0 0 {name=l140 lab=vss}
C {sym/pfet.sym} 1880 1160 0 0 {name=NPSF3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1900 1130 0 0 {name=l141 lab=gfr}
C {lab_pin.sym} 1860 1160 0 0 {name=l142 lab=rc2b}
C {lab_pin.sym} 1900 1190 0 0 {name=l143 lab=s3}
C {lab_pin.sym} 1900 1160 0 0 {name=l144 lab=vdd}
C {sym/nfet.sym} 60 1360 0 0 {name=NOF3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 80 1330 0 0 {name=l145 lab=s3}
C {lab_pin.sym} 40 1360 0 0 {name=l146 lab=rc2b}
C {lab_pin.sym} 80 1390 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 80 1360 0 0 {name=l148 lab=vss}
T {GATE FILTER} 0 1480 0 0 0.4 0.4 {}
T {The bypass closes while the ring is held and on every code change. Gate leakage of the tail at 110 C drops about 40 uV across RG.} 0 1520 0 0 0.25 0.25 {}
C {res.sym} 60 1640 0 0 {name=RG value="\{2000k*rspread\}"}
C {lab_pin.sym} 60 1610 0 0 {name=l149 lab=gfr}
C {lab_pin.sym} 60 1670 0 0 {name=l150 lab=gfix}
T {pole 2 kHz, 8 pA at the tail at 0.3 MHz} 90 1670 0 0 0.2 0.2 {}
C {capa.sym} 320 1640 0 0 {name=CG value="\{40p*cspread\}"}
C {lab_pin.sym} 320 1610 0 0 {name=l151 lab=gfix}
C {lab_pin.sym} 320 1670 0 0 {name=l152 lab=vss}
T {to vss, so vdd does not reach the gate} 350 1670 0 0 0.2 0.2 {}
C {sym/nfet.sym} 580 1640 0 0 {name=NBY model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 600 1610 0 0 {name=l153 lab=gfr}
C {lab_pin.sym} 560 1640 0 0 {name=l154 lab=hold}
C {lab_pin.sym} 600 1670 0 0 {name=l155 lab=gfix}
C {lab_pin.sym} 600 1640 0 0 {name=l156 lab=vss}
T {nfin 2: charges 40 pF in 10 ns, injects under 1 uV} 640 1670 0 0 0.2 0.2 {}
C {sym/pfet.sym} 840 1640 0 0 {name=NPBY model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 860 1610 0 0 {name=l157 lab=gfr}
C {lab_pin.sym} 820 1640 0 0 {name=l158 lab=holdb}
C {lab_pin.sym} 860 1670 0 0 {name=l159 lab=gfix}
C {lab_pin.sym} 860 1640 0 0 {name=l160 lab=vdd}
T {nfin 2: opposite charge} 900 1670 0 0 0.2 0.2 {}
T {V-TO-I} 0 1780 0 0 0.4 0.4 {}
T {A folded cascode with both input pairs forces xa to vtune. The PMOS pair serves the bottom of the range hot, the NMOS pair the top cold.} 0 1820 0 0 0.25 0.25 {}
C {sym/pfet.sym} 60 1940 0 0 {name=NPA0 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 80 1910 0 0 {name=l161 lab=tp}
C {lab_pin.sym} 40 1940 0 0 {name=l162 lab=pbias}
C {lab_pin.sym} 80 1970 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 80 1940 0 0 {name=l164 lab=vdd}
T {nfin 4: 10 uA} 120 1970 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 1940 0 0 {name=NPA1 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 340 1910 0 0 {name=l165 lab=b1}
C {lab_pin.sym} 300 1940 0 0 {name=l166 lab=xa}
C {lab_pin.sym} 340 1970 0 0 {name=l167 lab=tp}
C {lab_pin.sym} 340 1940 0 0 {name=l168 lab=vdd}
T {nfin 16} 380 1970 0 0 0.2 0.2 {}
C {sym/pfet.sym} 580 1940 0 0 {name=NPA2 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 600 1910 0 0 {name=l169 lab=b2}
C {lab_pin.sym} 560 1940 0 0 {name=l170 lab=vtune}
C {lab_pin.sym} 600 1970 0 0 {name=l171 lab=tp}
C {lab_pin.sym} 600 1940 0 0 {name=l172 lab=vdd}
T {nfin 16} 640 1970 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 1940 0 0 {name=NNA0 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 860 1910 0 0 {name=l173 lab=tn}
C {lab_pin.sym} 820 1940 0 0 {name=l174 lab=ibias}
C {lab_pin.sym} 860 1970 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 860 1940 0 0 {name=l176 lab=vss}
T {nfin 4: 10 uA} 900 1970 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1100 1940 0 0 {name=NNA1 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1120 1910 0 0 {name=l177 lab=a1}
C {lab_pin.sym} 1080 1940 0 0 {name=l178 lab=xa}
C {lab_pin.sym} 1120 1970 0 0 {name=l179 lab=tn}
C {lab_pin.sym} 1120 1940 0 0 {name=l180 lab=vss}
T {nfin 16} 1160 1970 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1360 1940 0 0 {name=NNA2 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1380 1910 0 0 {name=l181 lab=a2}
C {lab_pin.sym} 1340 1940 0 0 {name=l182 lab=vtune}
C {lab_pin.sym} 1380 1970 0 0 {name=l183 lab=tn}
C {lab_pin.sym} 1380 1940 0 0 {name=l184 lab=vss}
T {nfin 16} 1420 1970 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1620 1940 0 0 {name=NPS1 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1640 1910 0 0 {name=l185 lab=a1}
C {lab_pin.sym} 1600 1940 0 0 {name=l186 lab=pbias}
C {lab_pin.sym} 1640 1970 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1640 1940 0 0 {name=l188 lab=vdd}
T {nfin 4: 10 uA, low folding current for noise} 1680 1970 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1880 1940 0 0 {name=NPS2 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1900 1910 0 0 {name=l189 lab=a2}
C {lab_pin.sym} 1860 1940 0 0 {name=l190 lab=pbias}
C {lab_pin.sym} 1900 1970 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1900 1940 0 0 {name=l192 lab=vdd}
C {sym/pfet.sym} 60 2140 0 0 {name=NPC1 model=pmos_lvt l=42n nfin=8}
C {lab_pin.sym} 80 2110 0 0 {name=l193 lab=o1}
C {lab_pin.sym} 40 2140 0 0 {name=l194 lab=vcp}
C {lab_pin.sym} 80 2170 0 0 {name=l195 lab=a1}
C {lab_pin.sym} 80 2140 0 0 {name=l196 lab=vdd}
T {nfin 8: cascode} 120 2170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 2140 0 0 {name=NPC2 model=pmos_lvt l=42n nfin=8}
C {lab_pin.sym} 340 2110 0 0 {name=l197 lab=g}
C {lab_pin.sym} 300 2140 0 0 {name=l198 lab=vcp}
C {lab_pin.sym} 340 2170 0 0 {name=l199 lab=a2}
C {lab_pin.sym} 340 2140 0 0 {name=l200 lab=vdd}
C {sym/nfet.sym} 580 2140 0 0 {name=NC1 model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 600 2110 0 0 {name=l201 lab=o1}
C {lab_pin.sym} 560 2140 0 0 {name=l202 lab=vcn}
C {lab_pin.sym} 600 2170 0 0 {name=l203 lab=b1}
C {lab_pin.sym} 600 2140 0 0 {name=l204 lab=vss}
T {nfin 8: cascode} 640 2170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 2140 0 0 {name=NC2 model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 860 2110 0 0 {name=l205 lab=g}
C {lab_pin.sym} 820 2140 0 0 {name=l206 lab=vcn}
C {lab_pin.sym} 860 2170 0 0 {name=l207 lab=b2}
C {lab_pin.sym} 860 2140 0 0 {name=l208 lab=vss}
C {sym/nfet.sym} 1100 2140 0 0 {name=NS1 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1120 2110 0 0 {name=l209 lab=b1}
C {lab_pin.sym} 1080 2140 0 0 {name=l210 lab=o1}
C {lab_pin.sym} 1120 2170 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1120 2140 0 0 {name=l212 lab=vss}
T {nfin 4: wide-swing mirror on o1} 1160 2170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1360 2140 0 0 {name=NS2 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1380 2110 0 0 {name=l213 lab=b2}
C {lab_pin.sym} 1340 2140 0 0 {name=l214 lab=o1}
C {lab_pin.sym} 1380 2170 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1380 2140 0 0 {name=l216 lab=vss}
C {capa.sym} 1620 2140 0 0 {name=CCA value="\{50f*cspread\}"}
C {lab_pin.sym} 1620 2110 0 0 {name=l217 lab=g}
C {lab_pin.sym} 1620 2170 0 0 {name=l218 lab=vdd}
T {to vdd: g follows the supply, so NPX holds its Vsg} 1650 2170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 60 2340 0 0 {name=NPX model=pmos_lvt l=42n nfin=32}
C {lab_pin.sym} 80 2310 0 0 {name=l219 lab=xa}
C {lab_pin.sym} 40 2340 0 0 {name=l220 lab=g}
C {lab_pin.sym} 80 2370 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 80 2340 0 0 {name=l222 lab=vdd}
T {nfin 32, l 42n: 200 uA at ss, nearly off at g's top when hot} 120 2370 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 2340 0 0 {name=NBL model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 340 2310 0 0 {name=l223 lab=xa}
C {lab_pin.sym} 300 2340 0 0 {name=l224 lab=ibias}
C {lab_pin.sym} 340 2370 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 340 2340 0 0 {name=l226 lab=vss}
T {nfin 8: 20 uA keeps NPX on near vtune = V0, out of RT's path} 380 2370 0 0 0.2 0.2 {}
C {res.sym} 580 2340 0 0 {name=RT value="\{2.43k*rspread\}"}
C {lab_pin.sym} 580 2310 0 0 {name=l227 lab=xa}
C {lab_pin.sym} 580 2370 0 0 {name=l228 lab=zr}
T {0.13 mA at 0.45 V, 61% of the fixed group at the tail} 610 2370 0 0 0.2 0.2 {}
T {SINK} 0 2480 0 0 0.4 0.4 {}
T {A second folded cascode holds the sink's drain zr at V0, so no bias current or follower noise enters the tuning group. The sink is width-trimmed like the fixed copy, 48 + 10 code fins against the tail's 96.} 0 2520 0 0 0.25 0.25 {}
C {sym/pfet.sym} 60 2640 0 0 {name=NPE0 model=pmos_lvt l=42n nfin=16}
C {lab_pin.sym} 80 2610 0 0 {name=l229 lab=te}
C {lab_pin.sym} 40 2640 0 0 {name=l230 lab=pbias}
C {lab_pin.sym} 80 2670 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 80 2640 0 0 {name=l232 lab=vdd}
T {nfin 16: 40 uA, the pair sets the sink's noise} 120 2670 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 2640 0 0 {name=NPE1 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 340 2610 0 0 {name=l233 lab=c1}
C {lab_pin.sym} 300 2640 0 0 {name=l234 lab=zr}
C {lab_pin.sym} 340 2670 0 0 {name=l235 lab=te}
C {lab_pin.sym} 340 2640 0 0 {name=l236 lab=vdd}
T {nfin 16} 380 2670 0 0 0.2 0.2 {}
C {sym/pfet.sym} 580 2640 0 0 {name=NPE2 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 600 2610 0 0 {name=l237 lab=c2}
C {lab_pin.sym} 560 2640 0 0 {name=l238 lab=vr}
C {lab_pin.sym} 600 2670 0 0 {name=l239 lab=te}
C {lab_pin.sym} 600 2640 0 0 {name=l240 lab=vdd}
T {nfin 16} 640 2670 0 0 0.2 0.2 {}
C {sym/pfet.sym} 840 2640 0 0 {name=NPS3 model=pmos_lvt l=84n nfin=2}
C {lab_pin.sym} 860 2610 0 0 {name=l241 lab=d1}
C {lab_pin.sym} 820 2640 0 0 {name=l242 lab=pbias}
C {lab_pin.sym} 860 2670 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 860 2640 0 0 {name=l244 lab=vdd}
T {l 84n: a few uA through the cascodes} 900 2670 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1100 2640 0 0 {name=NPS4 model=pmos_lvt l=84n nfin=2}
C {lab_pin.sym} 1120 2610 0 0 {name=l245 lab=d2}
C {lab_pin.sym} 1080 2640 0 0 {name=l246 lab=pbias}
C {lab_pin.sym} 1120 2670 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1120 2640 0 0 {name=l248 lab=vdd}
C {sym/pfet.sym} 1360 2640 0 0 {name=NPC3 model=pmos_lvt l=42n nfin=8}
C {lab_pin.sym} 1380 2610 0 0 {name=l249 lab=o3}
C {lab_pin.sym} 1340 2640 0 0 {name=l250 lab=vcp}
C {lab_pin.sym} 1380 2670 0 0 {name=l251 lab=d1}
C {lab_pin.sym} 1380 2640 0 0 {name=l252 lab=vdd}
T {nfin 8: cascode} 1420 2670 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1620 2640 0 0 {name=NPC4 model=pmos_lvt l=42n nfin=8}
C {lab_pin.sym} 1640 2610 0 0 {name=l253 lab=gtune}
C {lab_pin.sym} 1600 2640 0 0 {name=l254 lab=vcp}
C {lab_pin.sym} 1640 2670 0 0 {name=l255 lab=d2}
C {lab_pin.sym} 1640 2640 0 0 {name=l256 lab=vdd}
C {sym/nfet.sym} 1880 2640 0 0 {name=NC3 model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 1900 2610 0 0 {name=l257 lab=o3}
C {lab_pin.sym} 1860 2640 0 0 {name=l258 lab=vcn2}
C {lab_pin.sym} 1900 2670 0 0 {name=l259 lab=c1}
C {lab_pin.sym} 1900 2640 0 0 {name=l260 lab=vss}
T {nfin 8: cascode on vcn2} 1940 2670 0 0 0.2 0.2 {}
C {sym/nfet.sym} 60 2840 0 0 {name=NC4 model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 80 2810 0 0 {name=l261 lab=gtune}
C {lab_pin.sym} 40 2840 0 0 {name=l262 lab=vcn2}
C {lab_pin.sym} 80 2870 0 0 {name=l263 lab=c2}
C {lab_pin.sym} 80 2840 0 0 {name=l264 lab=vss}
C {sym/nfet.sym} 320 2840 0 0 {name=NS3 model=nmos_lvt l=84n nfin=8}
C {lab_pin.sym} 340 2810 0 0 {name=l265 lab=c1}
C {lab_pin.sym} 300 2840 0 0 {name=l266 lab=o3}
C {lab_pin.sym} 340 2870 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 340 2840 0 0 {name=l268 lab=vss}
T {l 84n nfin 8: saturated on the low folding nodes at ss} 380 2870 0 0 0.2 0.2 {}
C {sym/nfet.sym} 580 2840 0 0 {name=NS4 model=nmos_lvt l=84n nfin=8}
C {lab_pin.sym} 600 2810 0 0 {name=l269 lab=c2}
C {lab_pin.sym} 560 2840 0 0 {name=l270 lab=o3}
C {lab_pin.sym} 600 2870 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 600 2840 0 0 {name=l272 lab=vss}
C {capa.sym} 840 2840 0 0 {name=CCB value="\{30f*cspread\}"}
C {lab_pin.sym} 840 2810 0 0 {name=l273 lab=gtune}
C {lab_pin.sym} 840 2870 0 0 {name=l274 lab=vss}
T {with the tail's gates, the sink loop's dominant pole: 20 fF rings at ff at the bottom of the range} 870 2870 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1100 2840 0 0 {name=NT50 model=nmos_lvt l=84n nfin=48}
C {lab_pin.sym} 1120 2810 0 0 {name=l275 lab=zr}
C {lab_pin.sym} 1080 2840 0 0 {name=l276 lab=gtune}
C {lab_pin.sym} 1120 2870 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 1120 2840 0 0 {name=l278 lab=vss}
T {nfin 48: 0.72 of the sink, ratio 2 to the tail at code 0} 1160 2870 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1360 2840 0 0 {name=NT51 model=nmos_lvt l=84n nfin=10}
C {lab_pin.sym} 1380 2810 0 0 {name=l279 lab=zr}
C {lab_pin.sym} 1340 2840 0 0 {name=l280 lab=u1}
C {lab_pin.sym} 1380 2870 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 1380 2840 0 0 {name=l282 lab=vss}
T {nfin 10: 0.15, rc0} 1420 2870 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1620 2840 0 0 {name=NT52 model=nmos_lvt l=84n nfin=20}
C {lab_pin.sym} 1640 2810 0 0 {name=l283 lab=zr}
C {lab_pin.sym} 1600 2840 0 0 {name=l284 lab=u2}
C {lab_pin.sym} 1640 2870 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 1640 2840 0 0 {name=l286 lab=vss}
T {nfin 20: 0.30, rc1} 1680 2870 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1880 2840 0 0 {name=NT53 model=nmos_lvt l=84n nfin=40}
C {lab_pin.sym} 1900 2810 0 0 {name=l287 lab=zr}
C {lab_pin.sym} 1860 2840 0 0 {name=l288 lab=u3}
C {lab_pin.sym} 1900 2870 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 1900 2840 0 0 {name=l290 lab=vss}
T {nfin 40: 0.60, rc2} 1940 2870 0 0 0.2 0.2 {}
C {sym/nfet.sym} 60 3040 0 0 {name=NSU1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 80 3010 0 0 {name=l291 lab=gtune}
C {lab_pin.sym} 40 3040 0 0 {name=l292 lab=rc0}
C {lab_pin.sym} 80 3070 0 0 {name=l293 lab=u1}
C {lab_pin.sym} 80 3040 0 0 {name=l294 lab=vss}
T {nfin 4: low resistance, the gate sees little switch noise} 120 3070 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 3040 0 0 {name=NPSU1 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 340 3010 0 0 {name=l295 lab=gtune}
C {lab_pin.sym} 300 3040 0 0 {name=l296 lab=rc0b}
C {lab_pin.sym} 340 3070 0 0 {name=l297 lab=u1}
C {lab_pin.sym} 340 3040 0 0 {name=l298 lab=vdd}
C {sym/nfet.sym} 580 3040 0 0 {name=NOU1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 600 3010 0 0 {name=l299 lab=u1}
C {lab_pin.sym} 560 3040 0 0 {name=l300 lab=rc0b}
C {lab_pin.sym} 600 3070 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 600 3040 0 0 {name=l302 lab=vss}
T {nfin 1: holds the idle slice off} 640 3070 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 3040 0 0 {name=NSU2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 860 3010 0 0 {name=l303 lab=gtune}
C {lab_pin.sym} 820 3040 0 0 {name=l304 lab=rc1}
C {lab_pin.sym} 860 3070 0 0 {name=l305 lab=u2}
C {lab_pin.sym} 860 3040 0 0 {name=l306 lab=vss}
C {sym/pfet.sym} 1100 3040 0 0 {name=NPSU2 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1120 3010 0 0 {name=l307 lab=gtune}
C {lab_pin.sym} 1080 3040 0 0 {name=l308 lab=rc1b}
C {lab_pin.sym} 1120 3070 0 0 {name=l309 lab=u2}
C {lab_pin.sym} 1120 3040 0 0 {name=l310 lab=vdd}
C {sym/nfet.sym} 1360 3040 0 0 {name=NOU2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1380 3010 0 0 {name=l311 lab=u2}
C {lab_pin.sym} 1340 3040 0 0 {name=l312 lab=rc1b}
C {lab_pin.sym} 1380 3070 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 1380 3040 0 0 {name=l314 lab=vss}
C {sym/nfet.sym} 1620 3040 0 0 {name=NSU3 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1640 3010 0 0 {name=l315 lab=gtune}
C {lab_pin.sym} 1600 3040 0 0 {name=l316 lab=rc2}
C {lab_pin.sym} 1640 3070 0 0 {name=l317 lab=u3}
C {lab_pin.sym} 1640 3040 0 0 {name=l318 lab=vss}
C {sym/pfet.sym} 1880 3040 0 0 {name=NPSU3 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1900 3010 0 0 {name=l319 lab=gtune}
C {lab_pin.sym} 1860 3040 0 0 {name=l320 lab=rc2b}
C {lab_pin.sym} 1900 3070 0 0 {name=l321 lab=u3}
C {lab_pin.sym} 1900 3040 0 0 {name=l322 lab=vdd}
C {sym/nfet.sym} 60 3240 0 0 {name=NOU3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 80 3210 0 0 {name=l323 lab=u3}
C {lab_pin.sym} 40 3240 0 0 {name=l324 lab=rc2b}
C {lab_pin.sym} 80 3270 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 80 3240 0 0 {name=l326 lab=vss}
T {WIRE LOAD} 0 3360 0 0 0.4 0.4 {}
C {capa.sym} 60 3460 0 0 {name=CW1 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 60 3430 0 0 {name=l327 lab=pbias}
C {lab_pin.sym} 60 3490 0 0 {name=l328 lab=vss}
C {capa.sym} 320 3460 0 0 {name=CW2 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 320 3430 0 0 {name=l329 lab=rc0b}
C {lab_pin.sym} 320 3490 0 0 {name=l330 lab=vss}
C {capa.sym} 580 3460 0 0 {name=CW3 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 580 3430 0 0 {name=l331 lab=rc1b}
C {lab_pin.sym} 580 3490 0 0 {name=l332 lab=vss}
C {capa.sym} 840 3460 0 0 {name=CW4 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 840 3430 0 0 {name=l333 lab=rc2b}
C {lab_pin.sym} 840 3490 0 0 {name=l334 lab=vss}
C {capa.sym} 1100 3460 0 0 {name=CW5 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1100 3430 0 0 {name=l335 lab=holdb}
C {lab_pin.sym} 1100 3490 0 0 {name=l336 lab=vss}
C {capa.sym} 1360 3460 0 0 {name=CW6 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1360 3430 0 0 {name=l337 lab=vbr}
C {lab_pin.sym} 1360 3490 0 0 {name=l338 lab=vss}
C {capa.sym} 1620 3460 0 0 {name=CW7 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1620 3430 0 0 {name=l339 lab=vr0}
C {lab_pin.sym} 1620 3490 0 0 {name=l340 lab=vss}
C {capa.sym} 1880 3460 0 0 {name=CW8 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1880 3430 0 0 {name=l341 lab=vb}
C {lab_pin.sym} 1880 3490 0 0 {name=l342 lab=vss}
C {capa.sym} 60 3660 0 0 {name=CW9 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 60 3630 0 0 {name=l343 lab=vq}
C {lab_pin.sym} 60 3690 0 0 {name=l344 lab=vss}
C {capa.sym} 320 3660 0 0 {name=CW10 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 320 3630 0 0 {name=l345 lab=vr}
C {lab_pin.sym} 320 3690 0 0 {name=l346 lab=vss}
C {capa.sym} 580 3660 0 0 {name=CW11 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 580 3630 0 0 {name=l347 lab=vcn}
C {lab_pin.sym} 580 3690 0 0 {name=l348 lab=vss}
C {capa.sym} 840 3660 0 0 {name=CW12 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 840 3630 0 0 {name=l349 lab=vcp}
C {lab_pin.sym} 840 3690 0 0 {name=l350 lab=vss}
C {capa.sym} 1100 3660 0 0 {name=CW13 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1100 3630 0 0 {name=l351 lab=dfr}
C {lab_pin.sym} 1100 3690 0 0 {name=l352 lab=vss}
C {capa.sym} 1360 3660 0 0 {name=CW14 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1360 3630 0 0 {name=l353 lab=gfr}
C {lab_pin.sym} 1360 3690 0 0 {name=l354 lab=vss}
C {capa.sym} 1620 3660 0 0 {name=CW15 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1620 3630 0 0 {name=l355 lab=s1}
C {lab_pin.sym} 1620 3690 0 0 {name=l356 lab=vss}
C {capa.sym} 1880 3660 0 0 {name=CW16 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1880 3630 0 0 {name=l357 lab=s2}
C {lab_pin.sym} 1880 3690 0 0 {name=l358 lab=vss}
C {capa.sym} 60 3860 0 0 {name=CW17 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 60 3830 0 0 {name=l359 lab=s3}
C {lab_pin.sym} 60 3890 0 0 {name=l360 lab=vss}
C {capa.sym} 320 3860 0 0 {name=CW18 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 320 3830 0 0 {name=l361 lab=tp}
C {lab_pin.sym} 320 3890 0 0 {name=l362 lab=vss}
C {capa.sym} 580 3860 0 0 {name=CW19 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 580 3830 0 0 {name=l363 lab=tn}
C {lab_pin.sym} 580 3890 0 0 {name=l364 lab=vss}
C {capa.sym} 840 3860 0 0 {name=CW20 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 840 3830 0 0 {name=l365 lab=a1}
C {lab_pin.sym} 840 3890 0 0 {name=l366 lab=vss}
C {capa.sym} 1100 3860 0 0 {name=CW21 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1100 3830 0 0 {name=l367 lab=a2}
C {lab_pin.sym} 1100 3890 0 0 {name=l368 lab=vss}
C {capa.sym} 1360 3860 0 0 {name=CW22 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1360 3830 0 0 {name=l369 lab=b1}
C {lab_pin.sym} 1360 3890 0 0 {name=l370 lab=vss}
C {capa.sym} 1620 3860 0 0 {name=CW23 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1620 3830 0 0 {name=l371 lab=b2}
C {lab_pin.sym} 1620 3890 0 0 {name=l372 lab=vss}
C {capa.sym} 1880 3860 0 0 {name=CW24 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1880 3830 0 0 {name=l373 lab=o1}
C {lab_pin.sym} 1880 3890 0 0 {name=l374 lab=vss}
C {capa.sym} 60 4060 0 0 {name=CW25 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 60 4030 0 0 {name=l375 lab=g}
C {lab_pin.sym} 60 4090 0 0 {name=l376 lab=vss}
C {capa.sym} 320 4060 0 0 {name=CW26 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 320 4030 0 0 {name=l377 lab=xa}
C {lab_pin.sym} 320 4090 0 0 {name=l378 lab=vss}
C {capa.sym} 580 4060 0 0 {name=CW27 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 580 4030 0 0 {name=l379 lab=zr}
C {lab_pin.sym} 580 4090 0 0 {name=l380 lab=vss}
C {capa.sym} 840 4060 0 0 {name=CW28 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 840 4030 0 0 {name=l381 lab=te}
C {lab_pin.sym} 840 4090 0 0 {name=l382 lab=vss}
C {capa.sym} 1100 4060 0 0 {name=CW29 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1100 4030 0 0 {name=l383 lab=c1}
C {lab_pin.sym} 1100 4090 0 0 {name=l384 lab=vss}
C {capa.sym} 1360 4060 0 0 {name=CW30 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1360 4030 0 0 {name=l385 lab=c2}
C {lab_pin.sym} 1360 4090 0 0 {name=l386 lab=vss}
C {capa.sym} 1620 4060 0 0 {name=CW31 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1620 4030 0 0 {name=l387 lab=d1}
C {lab_pin.sym} 1620 4090 0 0 {name=l388 lab=vss}
C {capa.sym} 1880 4060 0 0 {name=CW32 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1880 4030 0 0 {name=l389 lab=d2}
C {lab_pin.sym} 1880 4090 0 0 {name=l390 lab=vss}
C {capa.sym} 60 4260 0 0 {name=CW33 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 60 4230 0 0 {name=l391 lab=o3}
C {lab_pin.sym} 60 4290 0 0 {name=l392 lab=vss}
C {capa.sym} 320 4260 0 0 {name=CW34 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 320 4230 0 0 {name=l393 lab=u1}
C {lab_pin.sym} 320 4290 0 0 {name=l394 lab=vss}
C {capa.sym} 580 4260 0 0 {name=CW35 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 580 4230 0 0 {name=l395 lab=u2}
C {lab_pin.sym} 580 4290 0 0 {name=l396 lab=vss}
C {capa.sym} 840 4260 0 0 {name=CW36 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 840 4230 0 0 {name=l397 lab=u3}
C {lab_pin.sym} 840 4290 0 0 {name=l398 lab=vss}
C {capa.sym} 1100 4260 0 0 {name=CW37 value="\{0.15f*wireload\}"}
C {lab_pin.sym} 1100 4230 0 0 {name=l407 lab=vcn2}
C {lab_pin.sym} 1100 4290 0 0 {name=l408 lab=vss}
