v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {kit 2 kV diode to vdd, 24.6 fF at 0.6 V, tt 25 C} -120 -120 0 0 0.25 0.25 {}
T {kit 2 kV diode to vss, 27.2 fF at 0.6 V, tt 25 C} 100 -120 0 0 0.25 0.25 {}
T {9.89 x 9.89 um, 148.6 fF typ: makes 200 fF at the pad} 320 -120 0 0 0.25 0.25 {}
T {with the diodes (the bondpad model is empty)} 320 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/diodevdd_2kv.sym} 0 0 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {sg13g2_pr/diodevss_2kv.sym} 200 0 0 0 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=9.89e-6 l=9.89e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=pad}
C {devices/lab_pin.sym} -30 0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 170 0 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=pad}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=pad}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=vss}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=vss}
