v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {16/36 um, a third of the last stage} -60 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1p l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=mid}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M1n l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 40 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 10 0 1 {name=l6 lab=mid}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l8 lab=vss}
T {48/108 um, 20-80 % under 60 ps at ss into a 640 fF phase net} 240 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M2p l=0.13u w=108u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l10 lab=out}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M2n l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 40 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 320 10 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 320 70 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 40 0 1 {name=l16 lab=vss}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
