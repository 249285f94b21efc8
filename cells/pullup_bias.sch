v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1000 0 0 {name=p1 lab=code[4:0]}
C {devices/iopin.sym} -600 -980 0 0 {name=p2 lab=pu_g[4:0]}
C {devices/iopin.sym} -600 -960 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -940 0 0 {name=p4 lab=vss}
T {two units as a diode at 100 uA, 50 uA per unit} -100 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MPD l=0.2u w=12u ng=12 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l1 lab=bias}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l2 lab=bias}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/rppd.sym} 20 -300 0 0 {name=RREF w=1e-6 l=26.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=bias}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l6 lab=vss}
T {code complement, minimum size} 250 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -460 0 0 {name=MIP[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l7 lab=code[4:0]}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l8 lab=code_b[4:0]}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MIN[4:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l11 lab=code[4:0]}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l12 lab=code_b[4:0]}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l14 lab=vss}
T {bias to pu_g when the bit is 1, static} 550 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -460 0 0 {name=MBP[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -460 0 0 {name=l15 lab=code_b[4:0]}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l16 lab=pu_g[4:0]}
C {devices/lab_pin.sym} 620 -490 0 1 {name=l17 lab=bias}
C {devices/lab_pin.sym} 620 -460 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MBN[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l19 lab=code[4:0]}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l20 lab=pu_g[4:0]}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l21 lab=bias}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l22 lab=vss}
T {vdd to pu_g when the bit is 0, static} 850 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -460 0 0 {name=MVP[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -460 0 0 {name=l23 lab=code[4:0]}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l24 lab=pu_g[4:0]}
C {devices/lab_pin.sym} 920 -490 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 920 -460 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MVN[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l27 lab=code_b[4:0]}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l28 lab=pu_g[4:0]}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l30 lab=vss}
