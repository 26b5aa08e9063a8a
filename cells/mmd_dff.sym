v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -50 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=clk dir=in}
L 4 -80 -40 -60 -40 {}
T {clk} -55 -45 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=d dir=in}
L 4 80 -40 60 -40 {}
T {d} 55 -45 0 1 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=q dir=out}
L 4 -80 -20 -60 -20 {}
T {q} -55 -25 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vdd dir=inout}
L 4 80 -20 60 -20 {}
T {vdd} 55 -25 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vss dir=inout}
L 4 -80 0 -60 0 {}
T {vss} -55 -5 0 0 0.15 0.15 {}
T {@symname} -50 35 0 0 0.2 0.2 {}
T {@name} -50 -70 0 0 0.2 0.2 {}
