v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS, TAP STRING AND REPLICA RC TIMER} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=ref_clk}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=rc_start}
C {opin.sym} -400 -180 0 0 {name=p5 lab=rc_done}
C {opin.sym} -400 -150 0 0 {name=p6 lab=ib_cp}
C {opin.sym} -400 -120 0 0 {name=p7 lab=ib_ldo}
C {opin.sym} -400 -90 0 0 {name=p8 lab=ib_vco}
C {opin.sym} -400 -60 0 0 {name=p9 lab=vref_ldo}
C {opin.sym} -400 -30 0 0 {name=p10 lab=vc_lo}
C {opin.sym} -400 0 0 0 {name=p11 lab=vc_mid}
C {opin.sym} -400 30 0 0 {name=p12 lab=vc_hi}
C {iopin.sym} -400 60 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 90 0 0 {name=p14 lab=vss}
T {REFERENCE MIRROR} 0 120 0 0 0.3 0.3 {}
C {sym/nfet.sym} 0 200 0 0 {name=NIR model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 200 0 1 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {nfin 4: 10 uA at 0.3 V} 25 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 200 0 0 {name=NMR model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 280 170 0 0 {name=l5 sig_type=std_logic lab=xr}
C {lab_pin.sym} 240 200 0 1 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 280 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 520 200 0 0 {name=NER model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 540 170 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 200 0 1 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 230 0 0 {name=l11 sig_type=std_logic lab=xr}
C {lab_pin.sym} 540 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {cuts the mirror when en is low} 545 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 200 0 0 {name=NPR model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 800 170 0 0 {name=l13 sig_type=std_logic lab=pd}
C {lab_pin.sym} 760 200 0 1 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 230 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {nfin 4: 10 uA at 0.37 V} 805 240 0 0 0.15 0.15 {}
C {res.sym} 1040 200 0 0 {name=RS value="\{6.5k*rspread\}" m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l17 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1040 230 0 0 {name=l18 sig_type=std_logic lab=pb}
T {lifts pd so the diode Vds matches the taps} 1065 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 200 0 0 {name=NPE model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 170 0 0 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 200 0 1 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 230 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 200 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {pulls pb high when en is low} 1325 240 0 0 0.15 0.15 {}
T {OUTPUT CURRENTS} 0 320 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 400 0 0 {name=NPO1 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 20 370 0 0 {name=l23 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} -20 400 0 1 {name=l24 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 430 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {copies NPR 1:1} 25 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 400 0 0 {name=NPO2 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 280 370 0 0 {name=l27 sig_type=std_logic lab=ib_ldo}
C {lab_pin.sym} 240 400 0 1 {name=l28 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 430 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 520 400 0 0 {name=NPO3 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 540 370 0 0 {name=l31 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 500 400 0 1 {name=l32 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 430 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {TAP STRING} 0 520 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 600 0 0 {name=NPS model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 20 570 0 0 {name=l35 sig_type=std_logic lab=vc_hi}
C {lab_pin.sym} -20 600 0 1 {name=l36 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 630 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {10 uA into 40k} 25 640 0 0 0.15 0.15 {}
C {res.sym} 260 600 0 0 {name=RT1 value="\{10k*rspread\}" m=1}
C {lab_pin.sym} 260 570 0 0 {name=l39 sig_type=std_logic lab=vc_hi}
C {lab_pin.sym} 260 630 0 0 {name=l40 sig_type=std_logic lab=vc_mid}
C {res.sym} 520 600 0 0 {name=RT2 value="\{5k*rspread\}" m=1}
C {lab_pin.sym} 520 570 0 0 {name=l41 sig_type=std_logic lab=vc_mid}
C {lab_pin.sym} 520 630 0 0 {name=l42 sig_type=std_logic lab=vref_ldo}
C {res.sym} 780 600 0 0 {name=RT3 value="\{5k*rspread\}" m=1}
C {lab_pin.sym} 780 570 0 0 {name=l43 sig_type=std_logic lab=vref_ldo}
C {lab_pin.sym} 780 630 0 0 {name=l44 sig_type=std_logic lab=vc_lo}
C {res.sym} 1040 600 0 0 {name=RT4 value="\{20k*rspread\}" m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l45 sig_type=std_logic lab=vc_lo}
C {lab_pin.sym} 1040 630 0 0 {name=l46 sig_type=std_logic lab=vss}
T {RC TIMER} 0 720 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 800 0 0 {name=NPT model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l47 sig_type=std_logic lab=vcap}
C {lab_pin.sym} -20 800 0 1 {name=l48 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 830 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {nfin 1: 2.5 uA charge current} 25 840 0 0 0.15 0.15 {}
C {capa.sym} 260 800 0 0 {name=CT value="\{3.6p*cspread\}" m=1}
C {lab_pin.sym} 260 770 0 0 {name=l51 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 260 830 0 0 {name=l52 sig_type=std_logic lab=vss}
T {3.6p to 0.2 V: 72 ref_clk cycles} 285 840 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 800 0 0 {name=NDIS model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 770 0 0 {name=l53 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 500 800 0 1 {name=l54 sig_type=std_logic lab=rc_start}
C {lab_pin.sym} 540 830 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l56 sig_type=std_logic lab=vss}
T {holds CT discharged} 545 840 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 800 0 0 {name=NPCT model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 800 770 0 0 {name=l57 sig_type=std_logic lab=tc}
C {lab_pin.sym} 760 800 0 1 {name=l58 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 830 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 800 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {comparator tail 2.5 uA} 805 840 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 800 0 0 {name=NPC1 model=pmos_lvt l=42n nfin=2}
C {lab_pin.sym} 1060 770 0 0 {name=l61 sig_type=std_logic lab=yc}
C {lab_pin.sym} 1020 800 0 1 {name=l62 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 1060 830 0 0 {name=l63 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1060 800 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {PMOS pair: inputs near 0.2 V} 1065 840 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 800 0 0 {name=NPC2 model=pmos_lvt l=42n nfin=2}
C {lab_pin.sym} 1320 770 0 0 {name=l65 sig_type=std_logic lab=co}
C {lab_pin.sym} 1280 800 0 1 {name=l66 sig_type=std_logic lab=vc_lo}
C {lab_pin.sym} 1320 830 0 0 {name=l67 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1320 800 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1560 800 0 0 {name=NMC1 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1580 770 0 0 {name=l69 sig_type=std_logic lab=yc}
C {lab_pin.sym} 1540 800 0 1 {name=l70 sig_type=std_logic lab=yc}
C {lab_pin.sym} 1580 830 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1820 800 0 0 {name=NMC2 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1840 770 0 0 {name=l73 sig_type=std_logic lab=co}
C {lab_pin.sym} 1800 800 0 1 {name=l74 sig_type=std_logic lab=yc}
C {lab_pin.sym} 1840 830 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 800 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 1000 0 0 {name=NPI1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l77 sig_type=std_logic lab=cob}
C {lab_pin.sym} -20 1000 0 1 {name=l78 sig_type=std_logic lab=co}
C {lab_pin.sym} 20 1030 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 260 1000 0 0 {name=NI1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 970 0 0 {name=l81 sig_type=std_logic lab=cob}
C {lab_pin.sym} 240 1000 0 1 {name=l82 sig_type=std_logic lab=co}
C {lab_pin.sym} 280 1030 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 520 1000 0 0 {name=NPI2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 970 0 0 {name=l85 sig_type=std_logic lab=rc_done}
C {lab_pin.sym} 500 1000 0 1 {name=l86 sig_type=std_logic lab=cob}
C {lab_pin.sym} 540 1030 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1000 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 780 1000 0 0 {name=NI2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 970 0 0 {name=l89 sig_type=std_logic lab=rc_done}
C {lab_pin.sym} 760 1000 0 1 {name=l90 sig_type=std_logic lab=cob}
C {lab_pin.sym} 800 1030 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l92 sig_type=std_logic lab=vss}
T {WIRE LOADS} 0 1120 0 0 0.3 0.3 {}
C {capa.sym} 0 1200 0 0 {name=CW1 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l93 sig_type=std_logic lab=co}
C {lab_pin.sym} 0 1230 0 0 {name=l94 sig_type=std_logic lab=vss}
C {capa.sym} 260 1200 0 0 {name=CW2 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 260 1170 0 0 {name=l95 sig_type=std_logic lab=cob}
C {lab_pin.sym} 260 1230 0 0 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 520 1200 0 0 {name=CW3 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 520 1170 0 0 {name=l97 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 1230 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 780 1200 0 0 {name=CW4 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 780 1170 0 0 {name=l99 sig_type=std_logic lab=pd}
C {lab_pin.sym} 780 1230 0 0 {name=l100 sig_type=std_logic lab=vss}
C {capa.sym} 1040 1200 0 0 {name=CW5 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l101 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1040 1230 0 0 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 1300 1200 0 0 {name=CW6 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l103 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 1300 1230 0 0 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 1560 1200 0 0 {name=CW7 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1560 1170 0 0 {name=l105 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1560 1230 0 0 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 1820 1200 0 0 {name=CW8 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1820 1170 0 0 {name=l107 sig_type=std_logic lab=yc}
C {lab_pin.sym} 1820 1230 0 0 {name=l108 sig_type=std_logic lab=vss}
