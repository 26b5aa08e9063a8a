v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REGULATOR CORE} -400 -700 0 0 0.4 0.4 {}
T {vsense is the OTA feedback input and vfb the divider tap. The parent joins them, and the loop-gain testbench opens the loop between them.} -400 -650 0 0 0.25 0.25 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vref_ldo}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=ibias}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=vsense}
C {opin.sym} -400 -480 0 0 {name=p5 lab=vfb}
C {opin.sym} -400 -450 0 0 {name=p6 lab=vreg}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vss}
T {BIAS} 0 -700 0 0 0.3 0.3 {}
C {sym/nfet.sym} 0 -600 0 0 {name=NB1 model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -600 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vss}
T {nfin 2, 2x L: 10 uA reference diode} 70 -610 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 -400 0 0 {name=NT model=nmos_lvt l=42n nfin=48}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -20 -400 0 1 {name=l6 lab=ibias}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=vss}
T {nfin 48, 2x L: wide, drops only 10 to 30 mV in triode} 70 -410 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 -250 0 0 {name=NBD model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 -280 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} -20 -250 0 1 {name=l10 lab=en_b}
C {lab_pin.sym} 20 -220 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -250 0 0 {name=l12 lab=vss}
T {nfin 2: shuts the tail off when en is low} 70 -260 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 -400 0 0 {name=NNP model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 -430 0 0 {name=l13 lab=en_b}
C {lab_pin.sym} 380 -400 0 1 {name=l14 lab=en}
C {lab_pin.sym} 420 -370 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -400 0 0 {name=l16 lab=vdd}
T {nfin 1: en inverter} 470 -410 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 -250 0 0 {name=NNN model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 -280 0 0 {name=l17 lab=en_b}
C {lab_pin.sym} 380 -250 0 1 {name=l18 lab=en}
C {lab_pin.sym} 420 -220 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 -250 0 0 {name=l20 lab=vss}
T {nfin 1: en inverter} 470 -260 0 0 0.2 0.2 {}
T {OTA} 800 -700 0 0 0.3 0.3 {}
C {sym/nfet.sym} 800 -400 0 0 {name=NI1 model=nmos_lvt l=21n nfin=48}
C {lab_pin.sym} 820 -430 0 0 {name=l21 lab=mir}
C {lab_pin.sym} 780 -400 0 1 {name=l22 lab=vsense}
C {lab_pin.sym} 820 -370 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 820 -400 0 0 {name=l24 lab=vss}
T {nfin 48: weak inversion at the 0.25 V input level} 870 -410 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 -400 0 0 {name=NI2 model=nmos_lvt l=21n nfin=48}
C {lab_pin.sym} 1220 -430 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 1180 -400 0 1 {name=l26 lab=vref_ldo}
C {lab_pin.sym} 1220 -370 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 1220 -400 0 0 {name=l28 lab=vss}
T {nfin 48: matched to NI1} 1270 -410 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 -600 0 0 {name=NL1 model=pmos_lvt l=42n nfin=32}
C {lab_pin.sym} 820 -630 0 0 {name=l29 lab=mir}
C {lab_pin.sym} 780 -600 0 1 {name=l30 lab=mir}
C {lab_pin.sym} 820 -570 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 820 -600 0 0 {name=l32 lab=vdd}
T {nfin 32, 2x L: mirror load, keeps the gate tied to vdd} 870 -610 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 -600 0 0 {name=NL2 model=pmos_lvt l=42n nfin=32}
C {lab_pin.sym} 1220 -630 0 0 {name=l33 lab=gate}
C {lab_pin.sym} 1180 -600 0 1 {name=l34 lab=mir}
C {lab_pin.sym} 1220 -570 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 -600 0 0 {name=l36 lab=vdd}
T {nfin 32, 2x L: matched to NL1} 1270 -610 0 0 0.2 0.2 {}
T {PASS DEVICE AND ENABLE} 1600 -700 0 0 0.3 0.3 {}
C {sym/pfet.sym} 1600 -600 0 0 {name=NPASS model=pmos_lvt l=21n nfin=1100}
C {lab_pin.sym} 1620 -630 0 0 {name=l37 lab=vreg}
C {lab_pin.sym} 1580 -600 0 1 {name=l38 lab=gate}
C {lab_pin.sym} 1620 -570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1620 -600 0 0 {name=l40 lab=vdd}
T {nfin 1100: 6 mA with 145 mV across it at ss, gate near 0.25 V} 1670 -610 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 -400 0 0 {name=NEG model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1620 -430 0 0 {name=l41 lab=gate}
C {lab_pin.sym} 1580 -400 0 1 {name=l42 lab=en}
C {lab_pin.sym} 1620 -370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 -400 0 0 {name=l44 lab=vdd}
T {nfin 8: holds the pass gate at vdd when en is low} 1670 -410 0 0 0.2 0.2 {}
T {FEEDBACK DIVIDER} 2000 -700 0 0 0.3 0.3 {}
C {res.sym} 2000 -600 0 0 {name=RTOP value="\{0.6k*rspread\}" m=1}
C {lab_pin.sym} 2000 -630 0 0 {name=l45 lab=vreg}
C {lab_pin.sym} 2000 -570 0 0 {name=l46 lab=vfb}
T {2:1, also the 0.4 mA minimum load} 2030 -610 0 0 0.2 0.2 {}
C {res.sym} 2000 -450 0 0 {name=RBOT value="\{0.6k*rspread\}" m=1}
C {lab_pin.sym} 2000 -480 0 0 {name=l47 lab=vfb}
C {lab_pin.sym} 2000 -420 0 0 {name=l48 lab=vss}
C {capa.sym} 2200 -600 0 0 {name=CFF value="\{2p*cspread\}" m=1}
C {lab_pin.sym} 2200 -630 0 0 {name=l49 lab=vreg}
C {lab_pin.sym} 2200 -570 0 0 {name=l50 lab=vfb}
T {feedforward zero near 130 MHz} 2230 -610 0 0 0.2 0.2 {}
C {capa.sym} 2400 -600 0 0 {name=COUT value="\{800p*cspread\}" m=1}
C {lab_pin.sym} 2400 -630 0 0 {name=l51 lab=vreg}
C {lab_pin.sym} 2400 -570 0 0 {name=l52 lab=cout_b}
T {output capacitor, 4 ohm at 50 MHz} 2430 -610 0 0 0.2 0.2 {}
C {res.sym} 2400 -450 0 0 {name=RESR value="\{1*rspread\}" m=1}
C {lab_pin.sym} 2400 -480 0 0 {name=l53 lab=cout_b}
C {lab_pin.sym} 2400 -420 0 0 {name=l54 lab=vss}
T {1 ohm: zero near 200 MHz for the 6 mA crossover} 2430 -460 0 0 0.2 0.2 {}
T {WIRE LOAD} 2700 -700 0 0 0.3 0.3 {}
C {capa.sym} 2700 -600 0 0 {name=CW1 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 2700 -630 0 0 {name=l55 lab=en_b}
C {lab_pin.sym} 2700 -570 0 0 {name=l56 lab=vss}
C {capa.sym} 2850 -600 0 0 {name=CW2 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 2850 -630 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 2850 -570 0 0 {name=l58 lab=vss}
C {capa.sym} 3000 -600 0 0 {name=CW3 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 3000 -630 0 0 {name=l59 lab=mir}
C {lab_pin.sym} 3000 -570 0 0 {name=l60 lab=vss}
C {capa.sym} 3150 -600 0 0 {name=CW4 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 3150 -630 0 0 {name=l61 lab=gate}
C {lab_pin.sym} 3150 -570 0 0 {name=l62 lab=vss}
C {capa.sym} 3300 -600 0 0 {name=CW5 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 3300 -630 0 0 {name=l63 lab=cout_b}
C {lab_pin.sym} 3300 -570 0 0 {name=l64 lab=vss}
