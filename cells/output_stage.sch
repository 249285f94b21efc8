v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1000 0 0 {name=p1 lab=down_n[47:0]}
C {devices/iopin.sym} -600 -980 0 0 {name=p2 lab=down_p[47:0]}
C {devices/iopin.sym} -600 -960 0 0 {name=p3 lab=pu_g[4:0]}
C {devices/iopin.sym} -600 -940 0 0 {name=p4 lab=out_p}
C {devices/iopin.sym} -600 -920 0 0 {name=p5 lab=out_n}
C {devices/iopin.sym} -600 -900 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -880 0 0 {name=p7 lab=vss}
T {R_TX, 51 ohm at typical with both heads, 20 um wide for the 9 mA of the low side at fast} -100 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -540 0 0 {name=RLP w=20e-6 l=3.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -510 0 1 {name=l2 lab=out_p}
C {sg13g2_pr/rppd.sym} 1000 -540 0 0 {name=RLN w=20e-6 l=3.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -570 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 1000 -510 0 1 {name=l4 lab=out_n}
T {pull-up unit 12 x 1 um / 0.2 um for 50 uA, wide for a low V_DSAT at the high level, m is the bit weight} -100 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -330 0 0 {name=MPUP0 l=0.2u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l5 lab=pu_g[0]}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l6 lab=out_p}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -330 0 0 {name=MPUP1 l=0.2u w=12u ng=12 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -330 0 0 {name=l9 lab=pu_g[1]}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l10 lab=out_p}
C {devices/lab_pin.sym} 180 -360 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 180 -330 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -330 0 0 {name=MPUP2 l=0.2u w=12u ng=12 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l13 lab=pu_g[2]}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l14 lab=out_p}
C {devices/lab_pin.sym} 340 -360 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 340 -330 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -330 0 0 {name=MPUP3 l=0.2u w=12u ng=12 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l17 lab=pu_g[3]}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l18 lab=out_p}
C {devices/lab_pin.sym} 500 -360 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -330 0 0 {name=MPUP4 l=0.2u w=12u ng=12 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l21 lab=pu_g[4]}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l22 lab=out_p}
C {devices/lab_pin.sym} 660 -360 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -330 0 0 {name=MPUN0 l=0.2u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -330 0 0 {name=l25 lab=pu_g[0]}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l26 lab=out_n}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -330 0 0 {name=MPUN1 l=0.2u w=12u ng=12 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 -330 0 0 {name=l29 lab=pu_g[1]}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l30 lab=out_n}
C {devices/lab_pin.sym} 1180 -360 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1180 -330 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -330 0 0 {name=MPUN2 l=0.2u w=12u ng=12 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l33 lab=pu_g[2]}
C {devices/lab_pin.sym} 1340 -300 0 1 {name=l34 lab=out_n}
C {devices/lab_pin.sym} 1340 -360 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1340 -330 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -330 0 0 {name=MPUN3 l=0.2u w=12u ng=12 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -330 0 0 {name=l37 lab=pu_g[3]}
C {devices/lab_pin.sym} 1500 -300 0 1 {name=l38 lab=out_n}
C {devices/lab_pin.sym} 1500 -360 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -330 0 0 {name=MPUN4 l=0.2u w=12u ng=12 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l41 lab=pu_g[4]}
C {devices/lab_pin.sym} 1660 -300 0 1 {name=l42 lab=out_n}
C {devices/lab_pin.sym} 1660 -360 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1660 -330 0 1 {name=l44 lab=vdd}
T {MUX 4 x 1.75 um / 0.4 um, index 4s+k: 0.81 mA with the gate at vdd - 0.15 V at ss, 1.14 V, 105 C and rppd best case; 0.4 um keeps r_out over 6 kohm at the low level} -100 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -60 0 0 {name=MMP[47:0] l=0.4u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l45 lab=down_p[47:0]}
C {devices/lab_pin.sym} 40 -90 0 1 {name=l46 lab=out_p}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 40 -60 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -60 0 0 {name=MMN[47:0] l=0.4u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -60 0 0 {name=l49 lab=down_n[47:0]}
C {devices/lab_pin.sym} 1040 -90 0 1 {name=l50 lab=out_n}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1040 -60 0 1 {name=l52 lab=vss}
