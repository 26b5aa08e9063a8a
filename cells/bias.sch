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
C {opin.sym} -400 60 0 0 {name=p15 lab=vc_mid_vco}
C {iopin.sym} -400 90 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p14 lab=vss}
T {REFERENCE MIRROR, SELF-BIASED CASCODES} 0 120 0 0 0.3 0.3 {}
C {res.sym} -260 200 0 0 {name=RN value="\{10k*rspread\}" m=1}
C {lab_pin.sym} -260 170 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -260 230 0 0 {name=l2 sig_type=std_logic lab=nb}
T {iref x RN = 0.1 V on the NMOS drains, spread-free} -235 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 200 0 0 {name=NIRC model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 20 170 0 0 {name=l3 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 200 0 1 {name=l4 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 200 0 0 {name=l6 sig_type=std_logic lab=vss}
T {matches NMRC so nc equals nm} 25 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 200 0 0 {name=NIR model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 280 170 0 0 {name=l7 sig_type=std_logic lab=nc}
C {lab_pin.sym} 240 200 0 1 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 230 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l10 sig_type=std_logic lab=vss}
T {nfin 4: 10 uA at 0.3 V} 285 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 200 0 0 {name=NMR model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 540 170 0 0 {name=l11 sig_type=std_logic lab=nm}
C {lab_pin.sym} 500 200 0 1 {name=l12 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 230 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l14 sig_type=std_logic lab=vss}
T {copies NIR 1:1} 545 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 200 0 0 {name=NMRC model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 800 170 0 0 {name=l15 sig_type=std_logic lab=xr}
C {lab_pin.sym} 760 200 0 1 {name=l16 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 230 0 0 {name=l17 sig_type=std_logic lab=nm}
C {lab_pin.sym} 800 200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {holds NMR's drain while vcp rides on vdd} 805 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 200 0 0 {name=NER model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1060 170 0 0 {name=l19 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1020 200 0 1 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 230 0 0 {name=l21 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1060 200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {cuts the mirror when en is low} 1065 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 400 0 0 {name=NPR model=pmos_lvt l=42n nfin=12}
C {lab_pin.sym} 20 370 0 0 {name=l23 sig_type=std_logic lab=pd}
C {lab_pin.sym} -20 400 0 1 {name=l24 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 430 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {nfin 4: 10 uA at 0.37 V} 25 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 400 0 0 {name=NPRC model=pmos_lvt l=42n nfin=12}
C {lab_pin.sym} 280 370 0 0 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 400 0 1 {name=l28 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 280 430 0 0 {name=l29 sig_type=std_logic lab=pd}
C {lab_pin.sym} 280 400 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {same as NPR, so every source sits at RS x 10 uA} 285 440 0 0 0.15 0.15 {}
C {res.sym} 520 400 0 0 {name=RS value="\{10k*rspread\}" m=1}
C {lab_pin.sym} 520 370 0 0 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 430 0 0 {name=l32 sig_type=std_logic lab=vcp}
T {0.1 V below pb for the cascode gates} 545 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 400 0 0 {name=NPE model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 370 0 0 {name=l33 sig_type=std_logic lab=pb}
C {lab_pin.sym} 760 400 0 1 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 430 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {pulls pb high when en is low} 805 440 0 0 0.15 0.15 {}
C {res.sym} 1040 400 0 0 {name=RG value="\{200k*rspread\}" m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l177 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 430 0 0 {name=l178 sig_type=std_logic lab=pbf}
T {carries no DC current, so copies still match} 1065 440 0 0 0.15 0.15 {}
C {capa.sym} 1300 400 0 0 {name=CG value="\{1p*cspread\}" m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 430 0 0 {name=l180 sig_type=std_logic lab=pbf}
T {holds the copies' gate-source voltage over the ripple: pole 0.8 MHz} 1325 440 0 0 0.15 0.15 {}
C {res.sym} 1560 400 0 0 {name=RG2 value="\{200k*rspread\}" m=1}
C {lab_pin.sym} 1560 370 0 0 {name=l183 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1560 430 0 0 {name=l184 sig_type=std_logic lab=vcpf}
T {same filter for the cascode gates} 1585 440 0 0 0.15 0.15 {}
C {capa.sym} 1820 400 0 0 {name=CG2 value="\{1p*cspread\}" m=1}
C {lab_pin.sym} 1820 370 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 430 0 0 {name=l186 sig_type=std_logic lab=vcpf}
T {keeps the sources' drains still against vdd} 1845 440 0 0 0.15 0.15 {}
T {OUTPUT CURRENTS} 0 520 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 600 0 0 {name=NPO1 model=pmos_lvt l=42n nfin=12}
C {lab_pin.sym} 20 570 0 0 {name=l37 sig_type=std_logic lab=dcp}
C {lab_pin.sym} -20 600 0 1 {name=l38 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 20 630 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {copies NPR 1:1 through the gate filter} 25 640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 600 0 0 {name=NPO1C model=pmos_lvt l=42n nfin=12}
C {lab_pin.sym} 280 570 0 0 {name=l41 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 240 600 0 1 {name=l42 sig_type=std_logic lab=vcpf}
C {lab_pin.sym} 280 630 0 0 {name=l43 sig_type=std_logic lab=dcp}
C {lab_pin.sym} 280 600 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {cascode, as NPRC} 285 640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 600 0 0 {name=NPO2 model=pmos_lvt l=42n nfin=12}
C {lab_pin.sym} 540 570 0 0 {name=l45 sig_type=std_logic lab=dldo}
C {lab_pin.sym} 500 600 0 1 {name=l46 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 540 630 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 780 600 0 0 {name=NPO2C model=pmos_lvt l=42n nfin=12}
C {lab_pin.sym} 800 570 0 0 {name=l49 sig_type=std_logic lab=ib_ldo}
C {lab_pin.sym} 760 600 0 1 {name=l50 sig_type=std_logic lab=vcpf}
C {lab_pin.sym} 800 630 0 0 {name=l51 sig_type=std_logic lab=dldo}
C {lab_pin.sym} 800 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1040 600 0 0 {name=NPO3 model=pmos_lvt l=42n nfin=12}
C {lab_pin.sym} 1060 570 0 0 {name=l53 sig_type=std_logic lab=dvco}
C {lab_pin.sym} 1020 600 0 1 {name=l54 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 1060 630 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1300 600 0 0 {name=NPO3C model=pmos_lvt l=42n nfin=12}
C {lab_pin.sym} 1320 570 0 0 {name=l57 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 1280 600 0 1 {name=l58 sig_type=std_logic lab=vcpf}
C {lab_pin.sym} 1320 630 0 0 {name=l59 sig_type=std_logic lab=dvco}
C {lab_pin.sym} 1320 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {TAP STRING} 0 720 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 800 0 0 {name=NPS model=pmos_lvt l=42n nfin=12}
C {lab_pin.sym} 20 770 0 0 {name=l61 sig_type=std_logic lab=dtap}
C {lab_pin.sym} -20 800 0 1 {name=l62 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 20 830 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {10 uA into 40k} 25 840 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 800 0 0 {name=NPSC model=pmos_lvt l=42n nfin=12}
C {lab_pin.sym} 280 770 0 0 {name=l65 sig_type=std_logic lab=vc_hi}
C {lab_pin.sym} 240 800 0 1 {name=l66 sig_type=std_logic lab=vcpf}
C {lab_pin.sym} 280 830 0 0 {name=l67 sig_type=std_logic lab=dtap}
C {lab_pin.sym} 280 800 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {cascode: 0.12 V across it at the ss trough} 285 840 0 0 0.15 0.15 {}
C {res.sym} 520 800 0 0 {name=RT1 value="\{10k*rspread\}" m=1}
C {lab_pin.sym} 520 770 0 0 {name=l69 sig_type=std_logic lab=vc_hi}
C {lab_pin.sym} 520 830 0 0 {name=l70 sig_type=std_logic lab=vc_mid}
C {res.sym} 780 800 0 0 {name=RT2 value="\{5k*rspread\}" m=1}
C {lab_pin.sym} 780 770 0 0 {name=l71 sig_type=std_logic lab=vc_mid}
C {lab_pin.sym} 780 830 0 0 {name=l72 sig_type=std_logic lab=vref_tap}
C {res.sym} 1040 800 0 0 {name=RT3 value="\{5k*rspread\}" m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l73 sig_type=std_logic lab=vref_tap}
C {lab_pin.sym} 1040 830 0 0 {name=l74 sig_type=std_logic lab=vc_lo}
C {res.sym} 1300 800 0 0 {name=RT4 value="\{20k*rspread\}" m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l75 sig_type=std_logic lab=vc_lo}
C {lab_pin.sym} 1300 830 0 0 {name=l76 sig_type=std_logic lab=vss}
T {FILTERED COPIES FOR THE REGULATOR AND THE OSCILLATOR} 0 920 0 0 0.3 0.3 {}
C {res.sym} 0 1000 0 0 {name=RF1 value="\{200k*rspread\}" m=1}
C {lab_pin.sym} 0 970 0 0 {name=l77 sig_type=std_logic lab=vref_tap}
C {lab_pin.sym} 0 1030 0 0 {name=l78 sig_type=std_logic lab=vref_ldo}
T {pole at 100 kHz with CF1} 25 1040 0 0 0.15 0.15 {}
C {capa.sym} 260 1000 0 0 {name=CF1 value="\{8p*cspread\}" m=1}
C {lab_pin.sym} 260 970 0 0 {name=l79 sig_type=std_logic lab=vref_ldo}
C {lab_pin.sym} 260 1030 0 0 {name=l80 sig_type=std_logic lab=vss}
T {8 pF: gate coupling stays below 20 uV} 285 1040 0 0 0.15 0.15 {}
C {res.sym} 520 1000 0 0 {name=RF2 value="\{200k*rspread\}" m=1}
C {lab_pin.sym} 520 970 0 0 {name=l81 sig_type=std_logic lab=vc_mid}
C {lab_pin.sym} 520 1030 0 0 {name=l82 sig_type=std_logic lab=vc_mid_vco}
T {pole at 100 kHz with CF2} 545 1040 0 0 0.15 0.15 {}
C {capa.sym} 780 1000 0 0 {name=CF2 value="\{8p*cspread\}" m=1}
C {lab_pin.sym} 780 970 0 0 {name=l83 sig_type=std_logic lab=vc_mid_vco}
C {lab_pin.sym} 780 1030 0 0 {name=l84 sig_type=std_logic lab=vss}
T {band search's vc_mid stays unfiltered} 805 1040 0 0 0.15 0.15 {}
T {RC TIMER} 0 1120 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 1200 0 0 {name=NPT model=pmos_lvt l=42n nfin=3}
C {lab_pin.sym} 20 1170 0 0 {name=l85 sig_type=std_logic lab=dtim}
C {lab_pin.sym} -20 1200 0 1 {name=l86 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 20 1230 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {nfin 1: 2.5 uA charge current} 25 1240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 1200 0 0 {name=NPTC model=pmos_lvt l=42n nfin=3}
C {lab_pin.sym} 280 1170 0 0 {name=l89 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 240 1200 0 1 {name=l90 sig_type=std_logic lab=vcpf}
C {lab_pin.sym} 280 1230 0 0 {name=l91 sig_type=std_logic lab=dtim}
C {lab_pin.sym} 280 1200 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {cascode at NPT's density} 285 1240 0 0 0.15 0.15 {}
C {capa.sym} 520 1200 0 0 {name=CT value="\{3.6p*cspread\}" m=1}
C {lab_pin.sym} 520 1170 0 0 {name=l93 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 520 1230 0 0 {name=l94 sig_type=std_logic lab=vss}
T {3.6p to 0.2 V: 72 ref_clk cycles} 545 1240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 1200 0 0 {name=NDIS model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 1170 0 0 {name=l95 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 760 1200 0 1 {name=l96 sig_type=std_logic lab=rc_start}
C {lab_pin.sym} 800 1230 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l98 sig_type=std_logic lab=vss}
T {holds CT discharged} 805 1240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 1200 0 0 {name=NPCT model=pmos_lvt l=42n nfin=3}
C {lab_pin.sym} 1060 1170 0 0 {name=l99 sig_type=std_logic lab=dcmp}
C {lab_pin.sym} 1020 1200 0 1 {name=l100 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 1060 1230 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1200 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {comparator tail 2.5 uA} 1065 1240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 1200 0 0 {name=NPCTC model=pmos_lvt l=42n nfin=3}
C {lab_pin.sym} 1320 1170 0 0 {name=l103 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1280 1200 0 1 {name=l104 sig_type=std_logic lab=vcpf}
C {lab_pin.sym} 1320 1230 0 0 {name=l105 sig_type=std_logic lab=dcmp}
C {lab_pin.sym} 1320 1200 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {cascode at NPCT's density} 1325 1240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 1400 0 0 {name=NPC1 model=pmos_lvt l=42n nfin=2}
C {lab_pin.sym} 20 1370 0 0 {name=l107 sig_type=std_logic lab=yc}
C {lab_pin.sym} -20 1400 0 1 {name=l108 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 20 1430 0 0 {name=l109 sig_type=std_logic lab=tc}
C {lab_pin.sym} 20 1400 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {PMOS pair: inputs near 0.2 V} 25 1440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 1400 0 0 {name=NPC2 model=pmos_lvt l=42n nfin=2}
C {lab_pin.sym} 280 1370 0 0 {name=l111 sig_type=std_logic lab=co}
C {lab_pin.sym} 240 1400 0 1 {name=l112 sig_type=std_logic lab=vc_lo}
C {lab_pin.sym} 280 1430 0 0 {name=l113 sig_type=std_logic lab=tc}
C {lab_pin.sym} 280 1400 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 520 1400 0 0 {name=NMC1 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 540 1370 0 0 {name=l115 sig_type=std_logic lab=yc}
C {lab_pin.sym} 500 1400 0 1 {name=l116 sig_type=std_logic lab=yc}
C {lab_pin.sym} 540 1430 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1400 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 780 1400 0 0 {name=NMC2 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 800 1370 0 0 {name=l119 sig_type=std_logic lab=co}
C {lab_pin.sym} 760 1400 0 1 {name=l120 sig_type=std_logic lab=yc}
C {lab_pin.sym} 800 1430 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1400 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1040 1400 0 0 {name=NPI1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 1370 0 0 {name=l123 sig_type=std_logic lab=cob}
C {lab_pin.sym} 1020 1400 0 1 {name=l124 sig_type=std_logic lab=co}
C {lab_pin.sym} 1060 1430 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1400 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1300 1400 0 0 {name=NI1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 1370 0 0 {name=l127 sig_type=std_logic lab=cob}
C {lab_pin.sym} 1280 1400 0 1 {name=l128 sig_type=std_logic lab=co}
C {lab_pin.sym} 1320 1430 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1400 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1560 1400 0 0 {name=NPI2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 1370 0 0 {name=l131 sig_type=std_logic lab=rc_done}
C {lab_pin.sym} 1540 1400 0 1 {name=l132 sig_type=std_logic lab=cob}
C {lab_pin.sym} 1580 1430 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1400 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1820 1400 0 0 {name=NI2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 1370 0 0 {name=l135 sig_type=std_logic lab=rc_done}
C {lab_pin.sym} 1800 1400 0 1 {name=l136 sig_type=std_logic lab=cob}
C {lab_pin.sym} 1840 1430 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1400 0 0 {name=l138 sig_type=std_logic lab=vss}
T {WIRE LOADS} 0 1520 0 0 0.3 0.3 {}
C {capa.sym} 0 1600 0 0 {name=CW1 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l139 lab=co}
C {lab_pin.sym} 0 1630 0 0 {name=l140 lab=vss}
C {capa.sym} 260 1600 0 0 {name=CW2 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 260 1570 0 0 {name=l141 lab=cob}
C {lab_pin.sym} 260 1630 0 0 {name=l142 lab=vss}
C {capa.sym} 520 1600 0 0 {name=CW3 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 520 1570 0 0 {name=l143 lab=pb}
C {lab_pin.sym} 520 1630 0 0 {name=l144 lab=vss}
C {capa.sym} 780 1600 0 0 {name=CW4 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 780 1570 0 0 {name=l145 lab=pd}
C {lab_pin.sym} 780 1630 0 0 {name=l146 lab=vss}
C {capa.sym} 1040 1600 0 0 {name=CW5 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1040 1570 0 0 {name=l147 lab=tc}
C {lab_pin.sym} 1040 1630 0 0 {name=l148 lab=vss}
C {capa.sym} 1300 1600 0 0 {name=CW6 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1300 1570 0 0 {name=l149 lab=vcap}
C {lab_pin.sym} 1300 1630 0 0 {name=l150 lab=vss}
C {capa.sym} 1560 1600 0 0 {name=CW7 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1560 1570 0 0 {name=l151 lab=xr}
C {lab_pin.sym} 1560 1630 0 0 {name=l152 lab=vss}
C {capa.sym} 1820 1600 0 0 {name=CW8 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1820 1570 0 0 {name=l153 lab=yc}
C {lab_pin.sym} 1820 1630 0 0 {name=l154 lab=vss}
C {capa.sym} 0 1800 0 0 {name=CW9 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l155 lab=nb}
C {lab_pin.sym} 0 1830 0 0 {name=l156 lab=vss}
C {capa.sym} 260 1800 0 0 {name=CW10 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 260 1770 0 0 {name=l157 lab=nc}
C {lab_pin.sym} 260 1830 0 0 {name=l158 lab=vss}
C {capa.sym} 520 1800 0 0 {name=CW11 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 520 1770 0 0 {name=l159 lab=nm}
C {lab_pin.sym} 520 1830 0 0 {name=l160 lab=vss}
C {capa.sym} 780 1800 0 0 {name=CW12 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 780 1770 0 0 {name=l161 lab=vcp}
C {lab_pin.sym} 780 1830 0 0 {name=l162 lab=vss}
C {capa.sym} 1040 1800 0 0 {name=CW13 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1040 1770 0 0 {name=l163 lab=dcp}
C {lab_pin.sym} 1040 1830 0 0 {name=l164 lab=vss}
C {capa.sym} 1300 1800 0 0 {name=CW14 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1300 1770 0 0 {name=l165 lab=dldo}
C {lab_pin.sym} 1300 1830 0 0 {name=l166 lab=vss}
C {capa.sym} 1560 1800 0 0 {name=CW15 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1560 1770 0 0 {name=l167 lab=dvco}
C {lab_pin.sym} 1560 1830 0 0 {name=l168 lab=vss}
C {capa.sym} 1820 1800 0 0 {name=CW16 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1820 1770 0 0 {name=l169 lab=dtap}
C {lab_pin.sym} 1820 1830 0 0 {name=l170 lab=vss}
C {capa.sym} 0 2000 0 0 {name=CW17 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l171 lab=dtim}
C {lab_pin.sym} 0 2030 0 0 {name=l172 lab=vss}
C {capa.sym} 260 2000 0 0 {name=CW18 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 260 1970 0 0 {name=l173 lab=dcmp}
C {lab_pin.sym} 260 2030 0 0 {name=l174 lab=vss}
C {capa.sym} 520 2000 0 0 {name=CW19 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 520 1970 0 0 {name=l175 lab=vref_tap}
C {lab_pin.sym} 520 2030 0 0 {name=l176 lab=vss}
C {capa.sym} 780 2000 0 0 {name=CW20 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 780 1970 0 0 {name=l181 lab=pbf}
C {lab_pin.sym} 780 2030 0 0 {name=l182 lab=vss}
C {capa.sym} 1040 2000 0 0 {name=CW21 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 1040 1970 0 0 {name=l187 lab=vcpf}
C {lab_pin.sym} 1040 2030 0 0 {name=l188 lab=vss}
T {DISABLED STATE} 0 2200 0 0 0.3 0.3 {}
T {With en low both devices of every output cascode are off, and at ff and -40 C the node between them has no DC path that the operating point can find, so a switch ties it to vdd.} 0 2240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 2400 0 0 {name=NPZ1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2370 0 0 {name=l2001 sig_type=std_logic lab=dcp}
C {lab_pin.sym} -20 2400 0 1 {name=l2002 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 2430 0 0 {name=l2003 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l2004 sig_type=std_logic lab=vdd}
T {nfin 1: off while en is high} 25 2440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 2400 0 0 {name=NPZ2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 2370 0 0 {name=l2005 sig_type=std_logic lab=dldo}
C {lab_pin.sym} 240 2400 0 1 {name=l2006 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 2430 0 0 {name=l2007 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2400 0 0 {name=l2008 sig_type=std_logic lab=vdd}
T {as NPZ1} 285 2440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 2400 0 0 {name=NPZ3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 2370 0 0 {name=l2009 sig_type=std_logic lab=dvco}
C {lab_pin.sym} 500 2400 0 1 {name=l2010 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 2430 0 0 {name=l2011 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2400 0 0 {name=l2012 sig_type=std_logic lab=vdd}
T {as NPZ1} 545 2440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 2400 0 0 {name=NPZ4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 2370 0 0 {name=l2013 sig_type=std_logic lab=dtap}
C {lab_pin.sym} 760 2400 0 1 {name=l2014 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 2430 0 0 {name=l2015 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 2400 0 0 {name=l2016 sig_type=std_logic lab=vdd}
T {as NPZ1} 805 2440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 2400 0 0 {name=NPZ5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 2370 0 0 {name=l2017 sig_type=std_logic lab=dtim}
C {lab_pin.sym} 1020 2400 0 1 {name=l2018 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 2430 0 0 {name=l2019 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2400 0 0 {name=l2020 sig_type=std_logic lab=vdd}
T {as NPZ1} 1065 2440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 2400 0 0 {name=NPZ6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 2370 0 0 {name=l2021 sig_type=std_logic lab=dcmp}
C {lab_pin.sym} 1280 2400 0 1 {name=l2022 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 2430 0 0 {name=l2023 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2400 0 0 {name=l2024 sig_type=std_logic lab=vdd}
T {as NPZ1} 1325 2440 0 0 0.15 0.15 {}
