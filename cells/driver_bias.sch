v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 2000 -150 0 0 {name=p1 lab=vdrv}
C {devices/lab_wire.sym} -900 -175 0 0 {name=n1 lab=nbias}
C {devices/lab_wire.sym} -550 -310 0 0 {name=n2 lab=vref}
C {devices/lab_wire.sym} -180 -60 0 0 {name=n3 lab=tail}
C {devices/lab_wire.sym} -110 -400 0 0 {name=n4 lab=mirror}
C {devices/lab_wire.sym} 180 -325 0 0 {name=n5 lab=amp}
C {devices/lab_wire.sym} 450 -130 0 0 {name=n6 lab=zero}
C {devices/lab_wire.sym} 720 -185 0 0 {name=n7 lab=steer}
C {devices/lab_wire.sym} 1020 -310 0 0 {name=n8 lab=pgate}
C {devices/lab_wire.sym} 400 480 0 0 {name=n9 lab=sense}
C {devices/lab_wire.sym} 620 560 0 0 {name=n10 lab=replica_gate}
C {devices/iopin.sym} -1100 -640 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -1100 -610 0 0 {name=p3 lab=vss}
T {tail bias} -960 -600 0 0 0.25 0.25 {}
T {V_ref divider} -640 -600 0 0 0.25 0.25 {}
T {error amplifier} -240 -600 0 0 0.25 0.25 {}
T {PI network} 430 -330 0 0 0.25 0.25 {}
T {buffered pass device} 640 -600 0 0 0.25 0.25 {}
T {bleeder and reservoir} 1500 -230 0 0 0.25 0.25 {}
T {replica on a tap of vdrv} 320 320 0 0 0.25 0.25 {}
T {32.5 kohm, 20 uA} -960 -520 0 0 0.18 0.18 {}
T {bias diode, long for the} -1000 175 0 0 0.18 0.18 {}
T {tail's output resistance} -1000 195 0 0 0.18 0.18 {}
T {12 kohm with heads} -640 -520 0 0 0.18 0.18 {}
T {28 kohm: V_ref = 0.70 vdd,} -640 -20 0 0 0.18 0.18 {}
T {the low output level at code 0} -640 0 0 0 0.18 0.18 {}
T {4 um / 1 um pair: the sense} -120 -70 0 0 0.18 0.18 {}
T {pole stays above 1 GHz} -120 -50 0 0 0.18 0.18 {}
T {40 uA, twice the bias diode:} -80 175 0 0 0.18 0.18 {}
T {slews 0.1 V in about 6 ns at slow} -80 195 0 0 0.18 0.18 {}
T {4 um / 0.25 um, short for a} -200 -520 0 0 0.18 0.18 {}
T {mirror pole above 1 GHz} -200 -500 0 0 0.18 0.18 {}
T {2.5 kohm: about 70 MHz} 475 -150 0 0 0.18 0.18 {}
T {crossover at typical} 475 -130 0 0 0.18 0.18 {}
T {2 pF: zero near 32 MHz,} 475 0 0 0 0.18 0.18 {}
T {48 degrees or more of margin} 475 20 0 0 0.18 0.18 {}
T {16 um / 0.13 um,} 640 -520 0 0 0.18 0.18 {}
T {amp at 0.6 to 0.9 V} 640 -500 0 0 0.18 0.18 {}
T {steer diode} 660 175 0 0 0.18 0.18 {}
T {1:2 from the steer diode} 960 175 0 0 0.18 0.18 {}
T {8 um, 1:20 of the pass device,} 880 -520 0 0 0.18 0.18 {}
T {pole above 400 MHz} 880 -500 0 0 0.18 0.18 {}
T {12 kohm, 50 uA, so that} 1100 -560 0 0 0.18 0.18 {}
T {MPULL never runs dry} 1100 -540 0 0 0.18 0.18 {}
T {160 um in 40 fingers: 1.7 mA at} 1300 -520 0 0 0.18 0.18 {}
T {the crossed case with 0.15 V across it} 1300 -500 0 0 0.18 0.18 {}
T {two MUX fingers as a diode, I_seg / 2:} 1520 175 0 0 0.18 0.18 {}
T {sinks the precharge return of 12 windows} 1520 195 0 0 0.18 0.18 {}
T {27 pF: 0.45 pC a UI for 12 MUX gates,} 1780 120 0 0 0.18 0.18 {}
T {so the ripple stays near 17 mV} 1780 140 0 0 0.18 0.18 {}
T {4 R_ref, 2.21 kohm:} 320 375 0 0 0.18 0.18 {}
T {sets the typical} 320 395 0 0 0.18 0.18 {}
T {segment current} 320 415 0 0 0.18 0.18 {}
T {one 1.75 um finger of the} 420 630 0 0 0.18 0.18 {}
T {7 um, 4-finger MUX device} 420 650 0 0 0.18 0.18 {}
T {3.7 kohm over 48.4 kohm:} 840 420 0 0 0.18 0.18 {}
T {the replica's gate at 0.929 vdrv,} 840 440 0 0 0.18 0.18 {}
T {16 uA off vdrv} 840 460 0 0 0.18 0.18 {}
T {We hold the replica's gate 7 % under the pulse height. At each handover the} 840 590 0 0 0.18 0.18 {}
T {pulsed devices carry less than a static copy, most at slow and -40 C, where they} 840 610 0 0 0.18 0.18 {}
T {run closest to threshold and their current rises fastest with the gate. A fixed} 840 630 0 0 0.18 0.18 {}
T {fraction of vdrv lifts them most there (design review, case E4).} 840 650 0 0 0.18 0.18 {}
N -900 -370 -900 -175 {}
N -900 -175 -900 20 {}
N -900 20 -900 70 {}
N -860 100 -820 100 {}
N -820 20 -820 100 {}
N -900 20 -820 20 {}
N -900 100 -900 130 {}
N -550 -370 -550 -310 {}
N -550 -310 -550 -250 {}
N -550 -250 -550 -130 {}
N -550 -250 -300 -250 {}
N -300 -250 -300 -150 {}
N -300 -150 -220 -150 {}
N -820 100 -40 100 {}
N -180 -120 -180 -60 {}
N -180 -60 -180 0 {}
N -180 0 0 0 {}
N 0 0 180 0 {}
N 180 -120 180 0 {}
N 0 0 0 70 {}
N 0 100 0 130 {}
N -180 -150 -160 -150 {}
N 160 -150 180 -150 {}
N -180 -430 -180 -400 {}
N 180 -430 180 -400 {}
N -140 -400 -110 -400 {}
N -110 -400 -80 -400 {}
N -80 -400 140 -400 {}
N -80 -400 -80 -300 {}
N -180 -300 -80 -300 {}
N -180 -370 -180 -300 {}
N -180 -300 -180 -180 {}
N 180 -370 180 -325 {}
N 180 -325 180 -280 {}
N 180 -280 180 -180 {}
N 180 -280 450 -280 {}
N 450 -280 450 -230 {}
N 450 -170 450 -130 {}
N 450 -130 450 -90 {}
N 450 -280 600 -280 {}
N 600 -400 600 -280 {}
N 600 -400 680 -400 {}
N 720 -430 720 -400 {}
N 720 -370 720 -185 {}
N 720 -185 720 0 {}
N 720 0 720 70 {}
N 760 100 820 100 {}
N 820 100 980 100 {}
N 820 0 820 100 {}
N 720 0 820 0 {}
N 720 100 720 130 {}
N 1020 100 1020 130 {}
N 1020 -430 1020 -400 {}
N 1020 -370 1020 -310 {}
N 1020 -310 1020 -250 {}
N 1020 -250 1020 70 {}
N 940 -400 980 -400 {}
N 940 -400 940 -250 {}
N 940 -250 1020 -250 {}
N 1150 -370 1150 -250 {}
N 1020 -250 1150 -250 {}
N 1150 -250 1300 -250 {}
N 1300 -400 1300 -250 {}
N 1300 -400 1380 -400 {}
N 1420 -430 1420 -400 {}
N 1420 -370 1420 -150 {}
N 1420 -150 1620 -150 {}
N 1620 -150 1800 -150 {}
N 1620 -150 1620 0 {}
N 1620 0 1620 70 {}
N 1540 100 1580 100 {}
N 1540 0 1540 100 {}
N 1540 0 1620 0 {}
N 1620 100 1620 130 {}
N 1800 -150 1800 10 {}
N 1800 -150 2000 -150 {}
N 220 -150 300 -150 {}
N 300 -150 300 480 {}
N 300 480 400 480 {}
N 400 480 500 480 {}
N 500 430 500 480 {}
N 500 480 500 530 {}
N 500 560 500 590 {}
N 540 560 620 560 {}
N 620 560 700 560 {}
N 700 510 700 560 {}
N 700 560 700 630 {}
N 700 380 700 450 {}
N 700 380 820 380 {}
C {sg13g2_pr/rppd.sym} -550 -400 0 0 {name=RTOP w=1e-6 l=45.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -550 -100 0 0 {name=RBOT w=1e-6 l=107.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=RREF4 w=2e-6 l=16.74e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 1 {name=MREP l=0.4u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -900 -400 0 0 {name=RBIAS w=1e-6 l=124.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 100 0 1 {name=MBIAS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 100 0 0 {name=MTAIL l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -150 0 0 {name=MINP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 1 {name=MINN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -400 0 1 {name=MLOADD l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -400 0 0 {name=MLOAD l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 450 -200 0 0 {name=RZ w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 450 -60 0 0 {name=CI model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MDRIVE l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 100 0 1 {name=MSTEER l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MPULL l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MGATE l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1150 -400 0 0 {name=RLIFT w=1e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MPASS l=0.13u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MBLEED l=0.4u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 40 0 0 {name=CRES model=cap_cmim w=35e-6 l=35e-6 m=15 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 480 0 0 {name=RGATE_TOP w=1e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 660 0 0 {name=RGATE_BOTTOM w=1e-6 l=186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -900 -430 3 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -900 130 1 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -550 -430 3 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -550 -70 1 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 0 130 1 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -160 -150 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 160 -150 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 -430 3 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 180 -430 3 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 450 -30 1 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 720 -430 3 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 720 130 1 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1020 130 1 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1020 -430 3 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1150 -430 3 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1420 -430 3 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1620 130 1 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1800 70 1 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 500 370 3 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 500 590 1 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 820 380 2 0 {name=l21 lab=vdrv}
C {devices/lab_pin.sym} 700 690 1 0 {name=l22 lab=vss}
