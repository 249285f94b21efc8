v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 10 -70 20 {}
L 4 -70 20 -80 30 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=clk dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {inp} -75 -47 0 0 0.2 0.2 {}
T {inn} -75 -27 0 0 0.2 0.2 {}
T {clk} -65 13 0 0 0.2 0.2 {}
T {q} 65 -7 0 0 0.2 0.2 {}
T {vdd} -10 -57 0 0 0.2 0.2 {}
T {vss} -10 43 0 0 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
