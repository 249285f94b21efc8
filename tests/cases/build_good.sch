v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=y}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 40 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 10 0 1 {name=l6 lab=y}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l8 lab=vss}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
