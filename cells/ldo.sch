v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOW-DROPOUT REGULATOR, 0.50 V} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -340 0 0 {name=p1 lab=vref_ldo}
C {ipin.sym} -400 -310 0 0 {name=p2 lab=ibias}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=en}
C {opin.sym} -400 -250 0 0 {name=p4 lab=vreg}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -190 0 0 {name=p6 lab=vss}
C {ldo_core.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -100 0 1 {name=l1 lab=vref_ldo}
C {lab_pin.sym} -100 -60 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} -100 -20 0 1 {name=l3 lab=en}
C {lab_pin.sym} -100 20 0 1 {name=l4 lab=vfb}
C {lab_pin.sym} 100 -100 0 0 {name=l5 lab=vfb}
C {lab_pin.sym} 100 -60 0 0 {name=l6 lab=vreg}
C {lab_pin.sym} 100 -20 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 100 20 0 0 {name=l8 lab=vss}
T {WIRE LOAD} 300 -200 0 0 0.3 0.3 {}
C {capa.sym} 300 -100 0 0 {name=CW1 value="\{0.15f*wireload\}" m=1}
C {lab_pin.sym} 300 -130 0 0 {name=l9 lab=vfb}
C {lab_pin.sym} 300 -70 0 0 {name=l10 lab=vss}
