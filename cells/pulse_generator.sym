v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 60 100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=d dir=inout sim_pinnumber=1}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d_b dir=inout sim_pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=ph_a dir=inout sim_pinnumber=3}
B 5 -102.5 27.5 -97.5 32.5 {name=ph_b dir=inout sim_pinnumber=4}
B 5 97.5 -42.5 102.5 -37.5 {name=p dir=inout sim_pinnumber=5}
B 5 97.5 -2.5 102.5 2.5 {name=n dir=inout sim_pinnumber=6}
B 5 97.5 57.5 102.5 62.5 {name=vdrv dir=inout sim_pinnumber=7}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=8}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout sim_pinnumber=9}
T {d} -75 -77 0 0 0.2 0.2 {}
T {d_b} -75 -47 0 0 0.2 0.2 {}
T {ph_a} -75 -7 0 0 0.2 0.2 {}
T {ph_b} -75 23 0 0 0.2 0.2 {}
T {p} 75 -47 0 1 0.2 0.2 {}
T {n} 75 -7 0 1 0.2 0.2 {}
T {vdrv} 75 53 0 1 0.2 0.2 {}
T {vdd} 5 -97 0 0 0.2 0.2 {}
T {vss} 5 85 0 0 0.2 0.2 {}
T {@symname} -40 55 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
