v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ph_b}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=weak}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1u, precharge switch, off while ph_b is high, small beside RW} -60 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MEA_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 240 0 0 0 {name=l5 lab=d_b}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=nor_p}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {0.5u, enable rises a UI before the window, not timed} 200 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MEB_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 240 200 0 0 {name=l9 lab=ph_b}
C {devices/lab_pin.sym} 280 230 0 0 {name=l10 lab=enable_p}
C {devices/lab_pin.sym} 280 170 0 0 {name=l11 lab=nor_p}
C {devices/lab_pin.sym} 280 200 0 0 {name=l12 lab=vdd}
T {0.5u, enable rises a UI before the window, not timed} 200 250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MEC_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 400 0 0 {name=l13 lab=d_b}
C {devices/lab_pin.sym} 280 370 0 0 {name=l14 lab=enable_p}
C {devices/lab_pin.sym} 280 430 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 280 400 0 0 {name=l16 lab=vss}
T {0.5u, keeps enable low while d is 0, not timed} 200 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MED_p l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 600 0 0 {name=l17 lab=ph_b}
C {devices/lab_pin.sym} 280 570 0 0 {name=l18 lab=enable_p}
C {devices/lab_pin.sym} 280 630 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 280 600 0 0 {name=l20 lab=vss}
T {2.4u, ph_b drops enable, times the falling edge} 200 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MGA_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 0 0 0 {name=l21 lab=ph_a}
C {devices/lab_pin.sym} 540 30 0 0 {name=l22 lab=gate_p}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l23 lab=lift_a_p}
C {devices/lab_pin.sym} 540 0 0 0 {name=l24 lab=vdd}
T {0.5u, with MGB and MGD parks gate at vdrv in the UI before the window, so MPO turns on sooner} 460 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MGE_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 200 0 0 {name=l25 lab=enable_p}
C {devices/lab_pin.sym} 540 230 0 0 {name=l26 lab=gate_p}
C {devices/lab_pin.sym} 540 170 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 540 200 0 0 {name=l28 lab=vdd}
T {3u, lifts gate to vdd to end the pulse, sets the lead against MNE} 460 250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MNA_p l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 400 0 0 {name=l29 lab=ph_a}
C {devices/lab_pin.sym} 540 370 0 0 {name=l30 lab=gate_p}
C {devices/lab_pin.sym} 540 430 0 0 {name=l31 lab=stack_p}
C {devices/lab_pin.sym} 540 400 0 0 {name=l32 lab=vss}
T {2.4u each, pull gate low on ph_a to open the pulse} 460 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MNE_p l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 600 0 0 {name=l33 lab=enable_p}
C {devices/lab_pin.sym} 540 570 0 0 {name=l34 lab=stack_p}
C {devices/lab_pin.sym} 540 630 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 540 600 0 0 {name=l36 lab=vss}
T {2.4u, holds gate low against MGE until enable falls, sets the lead} 460 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPO_p l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 0 0 0 {name=l37 lab=gate_p}
C {devices/lab_pin.sym} 800 30 0 0 {name=l38 lab=p}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l39 lab=vdrv}
C {devices/lab_pin.sym} 800 0 0 0 {name=l40 lab=vdd}
T {12u in 4 fingers from vdrv, 42 to 54 ps rise into the 7 um MUX gate and 10 fF} 720 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MNS_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 200 0 0 {name=l41 lab=gate_p}
C {devices/lab_pin.sym} 800 170 0 0 {name=l42 lab=p}
C {devices/lab_pin.sym} 800 230 0 0 {name=l43 lab=foot_p}
C {devices/lab_pin.sym} 800 200 0 0 {name=l44 lab=vss}
T {4u in 2 fingers, falling edge in series with MNB} 720 250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MNB_p l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 400 0 0 {name=l45 lab=ph_b}
C {devices/lab_pin.sym} 800 370 0 0 {name=l46 lab=foot_p}
C {devices/lab_pin.sym} 800 430 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 800 400 0 0 {name=l48 lab=vss}
T {5u in 2 fingers, shorts the clamp after the window, small for the ph_b load} 720 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MNC_p l=0.4u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 600 0 0 {name=l49 lab=foot_p}
C {devices/lab_pin.sym} 800 570 0 0 {name=l50 lab=foot_p}
C {devices/lab_pin.sym} 800 630 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 800 600 0 0 {name=l52 lab=vss}
T {copy of the MUX device (7u in 4 fingers, L 0.4), so the clamp tracks its threshold} 720 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPW_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l53 lab=d_b}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l54 lab=res_p}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l55 lab=weak}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l56 lab=vdd}
T {0.6u, switch only, RW sets the current} 980 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=RW_p w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l57 lab=res_p}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l58 lab=p}
T {about 19 kohm, precharge ramp to 0.22 to 0.32 V in one UI} 980 250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MNH_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l59 lab=d_b}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l60 lab=p}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l62 lab=vss}
T {0.5u, holds p at ground while d is 0} 980 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MEA_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l63 lab=d}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l64 lab=nor_n}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MEB_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l67 lab=ph_b}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l68 lab=enable_n}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l69 lab=nor_n}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MEC_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l71 lab=d}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l72 lab=enable_n}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MED_n l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l75 lab=ph_b}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l76 lab=enable_n}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MGA_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l79 lab=ph_a}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l80 lab=gate_n}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l81 lab=lift_a_n}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MGE_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l83 lab=enable_n}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l84 lab=gate_n}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=MNA_n l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l87 lab=ph_a}
C {devices/lab_pin.sym} 1580 370 0 0 {name=l88 lab=gate_n}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l89 lab=stack_n}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MNE_n l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l91 lab=enable_n}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l92 lab=stack_n}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MPO_n l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l95 lab=gate_n}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l96 lab=n}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l97 lab=vdrv}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=MNS_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l99 lab=gate_n}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l100 lab=n}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l101 lab=foot_n}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MNB_n l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l103 lab=ph_b}
C {devices/lab_pin.sym} 1840 370 0 0 {name=l104 lab=foot_n}
C {devices/lab_pin.sym} 1840 430 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1840 400 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 600 0 0 {name=MNC_n l=0.4u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l107 lab=foot_n}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l108 lab=foot_n}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MPW_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l111 lab=d}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l112 lab=res_n}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l113 lab=weak}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/rppd.sym} 2080 200 0 0 {name=RW_n w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 170 0 0 {name=l115 lab=res_n}
C {devices/lab_pin.sym} 2080 230 0 0 {name=l116 lab=n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=MNH_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l117 lab=d}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l118 lab=n}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2100 400 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MGB_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 800 0 0 {name=l121 lab=ph_b}
C {devices/lab_pin.sym} 540 830 0 0 {name=l122 lab=lift_a_p}
C {devices/lab_pin.sym} 540 770 0 0 {name=l123 lab=lift_b_p}
C {devices/lab_pin.sym} 540 800 0 0 {name=l124 lab=vdd}
T {0.5u, opens the parking path only while ph_b is low} 460 850 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MGD_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l125 lab=d_b}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l126 lab=lift_b_p}
C {devices/lab_pin.sym} 540 970 0 0 {name=l127 lab=vdrv}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l128 lab=vdd}
T {0.5u, closes it while d is 0, where MGE holds gate at vdd} 460 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=MGB_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l129 lab=ph_b}
C {devices/lab_pin.sym} 1580 830 0 0 {name=l130 lab=lift_a_n}
C {devices/lab_pin.sym} 1580 770 0 0 {name=l131 lab=lift_b_n}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1000 0 0 {name=MGD_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l133 lab=d}
C {devices/lab_pin.sym} 1580 1030 0 0 {name=l134 lab=lift_b_n}
C {devices/lab_pin.sym} 1580 970 0 0 {name=l135 lab=vdrv}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l136 lab=vdd}
T {n side, same sizes as p with d and d_b swapped} 1240 -120 0 0 0.25 0.25 {}
T {p is high for the UI with ph_a high and ph_b low when d is high} 200 -120 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=d}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=d_b}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=ph_a}
C {devices/iopin.sym} -300 -10 0 0 {name=p4 lab=ph_b}
C {devices/iopin.sym} -300 20 0 0 {name=p5 lab=p}
C {devices/iopin.sym} -300 50 0 0 {name=p6 lab=n}
C {devices/iopin.sym} -300 80 0 0 {name=p7 lab=vdrv}
C {devices/iopin.sym} -300 110 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 140 0 0 {name=p9 lab=vss}
