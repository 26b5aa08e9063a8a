v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -130 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=in dir=in}
T {in} -75 -106 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ibias dir=in}
T {ibias} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pbias dir=in}
T {pbias} -75 -26 0 0 0.15 0.15 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=x dir=out}
T {x} 75 -106 0 1 0.15 0.15 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vdd dir=inout}
T {vdd} 75 -66 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vss dir=inout}
T {vss} 75 -26 0 1 0.15 0.15 {}
T {@symname} -60 -125 0 0 0.2 0.2 {}
T {@name} -60 55 0 0 0.2 0.2 {}
