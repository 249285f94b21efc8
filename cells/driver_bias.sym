v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -50 100 50 {}
T {@symname} -90 -70 0 0 0.3 0.3 {}
T {@name} -90 55 0 0 0.2 0.2 {}
L 4 100 -30 120 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vdrv dir=inout sim_pinnumber=1}
T {vdrv} 95 -36 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=vdd dir=inout sim_pinnumber=2}
T {vdd} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=vss dir=inout sim_pinnumber=3}
T {vss} 95 24 0 1 0.2 0.2 {}
