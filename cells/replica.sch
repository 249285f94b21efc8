v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1000 0 0 {name=p1 lab=pu_g[4:0]}
C {devices/iopin.sym} -600 -980 0 0 {name=p2 lab=select}
C {devices/iopin.sym} -600 -880 0 0 {name=p7 lab=vdrv}
C {devices/iopin.sym} -600 -960 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -600 -940 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -600 -920 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -900 0 0 {name=p6 lab=vss}
T {1:24 copy of the lowest state: two MUX fingers (half a segment's device) gated from vdrv, 24 x R_TX and 24 x 100 ohm, for about 0.2 pJ/bit} -100 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -660 0 0 {name=RLL w=1e-6 l=4.465e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -690 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l2 lab=low}
C {sg13g2_pr/rppd.sym} 200 -660 0 0 {name=RLH w=1e-6 l=4.465e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -690 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 200 -630 0 1 {name=l4 lab=high}
C {sg13g2_pr/rppd.sym} 400 -660 0 0 {name=RRX w=1e-6 l=9.015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -690 0 1 {name=l5 lab=low}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l6 lab=high}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MMR l=0.4u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l7 lab=vdrv}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l8 lab=low}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l10 lab=vss}
T {pull-up at 1:24 in 1 um fingers like the output stage's units, bit 0 a single 0.5 um finger} -100 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPUL0 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l11 lab=pu_g[0]}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l12 lab=low}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=MPUL1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l15 lab=pu_g[1]}
C {devices/lab_pin.sym} 180 -270 0 1 {name=l16 lab=low}
C {devices/lab_pin.sym} 180 -330 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=MPUL2 l=0.2u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l19 lab=pu_g[2]}
C {devices/lab_pin.sym} 340 -270 0 1 {name=l20 lab=low}
C {devices/lab_pin.sym} 340 -330 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=MPUL3 l=0.2u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l23 lab=pu_g[3]}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l24 lab=low}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 0 {name=MPUL4 l=0.2u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l27 lab=pu_g[4]}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l28 lab=low}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPUH0 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l31 lab=pu_g[0]}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l32 lab=high}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -300 0 0 {name=MPUH1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 -300 0 0 {name=l35 lab=pu_g[1]}
C {devices/lab_pin.sym} 1080 -270 0 1 {name=l36 lab=high}
C {devices/lab_pin.sym} 1080 -330 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -300 0 0 {name=MPUH2 l=0.2u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -300 0 0 {name=l39 lab=pu_g[2]}
C {devices/lab_pin.sym} 1240 -270 0 1 {name=l40 lab=high}
C {devices/lab_pin.sym} 1240 -330 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -300 0 0 {name=MPUH3 l=0.2u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -300 0 0 {name=l43 lab=pu_g[3]}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l44 lab=high}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1400 -300 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -300 0 0 {name=MPUH4 l=0.2u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l47 lab=pu_g[4]}
C {devices/lab_pin.sym} 1560 -270 0 1 {name=l48 lab=high}
C {devices/lab_pin.sym} 1560 -330 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1560 -300 0 1 {name=l50 lab=vdd}
T {48 kohm dividers: ref_low 0.70 vdrv, which sits 0.16 V above the MUX saturation edge at every corner; ref_high 0.918 vdd, which fails where the pull-up has about 0.1 V left, 20 mV above the code-0 high level} -100 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=RDL1 w=1e-6 l=55.115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l51 lab=vdrv}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l52 lab=ref_low}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=RDL2 w=1e-6 l=128.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 30 0 1 {name=l53 lab=ref_low}
C {devices/lab_pin.sym} 0 90 0 1 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=RDH1 w=1e-6 l=14.87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -90 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l56 lab=ref_high}
C {sg13g2_pr/rppd.sym} 200 60 0 0 {name=RDH2 w=1e-6 l=169.21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 30 0 1 {name=l57 lab=ref_high}
C {devices/lab_pin.sym} 200 90 0 1 {name=l58 lab=vss}
T {select 0 gives (low, ref_low), select 1 gives (ref_high, high), minimum static switches} 750 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l59 lab=select}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l60 lab=select_b}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 80 0 0 {name=l63 lab=select}
C {devices/lab_pin.sym} 820 50 0 1 {name=l64 lab=select_b}
C {devices/lab_pin.sym} 820 110 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 820 80 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=MTP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l67 lab=select}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l68 lab=inp}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l69 lab=low_tap}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 0 {name=MTN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 80 0 0 {name=l71 lab=select_b}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l72 lab=inp}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l73 lab=low_tap}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -60 0 0 {name=MTP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 -60 0 0 {name=l75 lab=select_b}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l76 lab=inp}
C {devices/lab_pin.sym} 1180 -90 0 1 {name=l77 lab=ref_high}
C {devices/lab_pin.sym} 1180 -60 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 80 0 0 {name=MTN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 80 0 0 {name=l79 lab=select}
C {devices/lab_pin.sym} 1180 50 0 1 {name=l80 lab=inp}
C {devices/lab_pin.sym} 1180 110 0 1 {name=l81 lab=ref_high}
C {devices/lab_pin.sym} 1180 80 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -60 0 0 {name=MTP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=l83 lab=select}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l84 lab=inn}
C {devices/lab_pin.sym} 1340 -90 0 1 {name=l85 lab=ref_low}
C {devices/lab_pin.sym} 1340 -60 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 80 0 0 {name=MTN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 80 0 0 {name=l87 lab=select_b}
C {devices/lab_pin.sym} 1340 50 0 1 {name=l88 lab=inn}
C {devices/lab_pin.sym} 1340 110 0 1 {name=l89 lab=ref_low}
C {devices/lab_pin.sym} 1340 80 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -60 0 0 {name=MTP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -60 0 0 {name=l91 lab=select_b}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l92 lab=inn}
C {devices/lab_pin.sym} 1500 -90 0 1 {name=l93 lab=high_tap}
C {devices/lab_pin.sym} 1500 -60 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 80 0 0 {name=MTN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 80 0 0 {name=l95 lab=select}
C {devices/lab_pin.sym} 1500 50 0 1 {name=l96 lab=inn}
C {devices/lab_pin.sym} 1500 110 0 1 {name=l97 lab=high_tap}
C {devices/lab_pin.sym} 1500 80 0 1 {name=l98 lab=vss}
T {Series resistors bring the replica nodes up to the divider impedance that faces them in the same check. The strongarm kicks both inputs on the clock edge, and with 3.55 kohm on inp against 1.16 kohm on inn the high check moved by 18 mV, with 5.76 against 5.41 kohm (transmission gates included) by 2 mV} 750 240 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 360 0 0 {name=RSH w=1e-6 l=10.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 330 0 1 {name=l99 lab=high}
C {devices/lab_pin.sym} 800 390 0 1 {name=l100 lab=high_tap}
T {2.76 kohm: the high node is about 0.8 kohm near the turnover (RLH beside RRX and the low node), so inn matches the 3.55 kohm of ref_high} 700 420 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1200 360 0 0 {name=RSL w=1e-6 l=33.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l101 lab=low}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l102 lab=low_tap}
T {8.8 kohm: brings the low node to about the 10 kohm of ref_low} 1100 420 0 0 0.18 0.18 {}
