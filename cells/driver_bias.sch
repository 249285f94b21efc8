v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1000 0 0 {name=p1 lab=vdrv}
C {devices/iopin.sym} -600 -980 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -600 -960 0 0 {name=p3 lab=vss}
T {reference: V_ref at 0.70 vdd, 4 R_ref and the 1:4 replica MUX device} -60 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RTOP w=1e-6 l=45.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 lab=vref}
T {12 kohm with heads, top 0.30 of the V_ref divider} -60 -550 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RBOT w=1e-6 l=107.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l3 lab=vref}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l4 lab=vss}
T {28 kohm with heads: V_ref = 0.70 vdd, the low output level at code 0} -60 -350 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RREF4 w=2e-6 l=13.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l6 lab=sense}
T {4 R_ref, 1816 ohm: I_seg / 4 = 0.3 vdd / 4 R_ref, 0.198 mA at typical, 2 % over 0.78 mA so that slow keeps 0.65 mA while vdrv sags 20 mV} -60 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREP l=0.4u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=vdrv}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l8 lab=sense}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
T {one 1.75 um finger of the 7 um, 4-finger MUX device} -60 50 0 0 0.18 0.18 {}
T {error amplifier, 20 uA a side, with its PI network} 240 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 -600 0 0 {name=RBIAS w=1e-6 l=124.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l12 lab=nbias}
T {32.5 kohm, 20 uA into the bias diode} 240 -550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MBIAS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l16 lab=vss}
T {bias diode, long for the tail's output resistance} 240 -350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MTAIL l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l20 lab=vss}
T {tail, 40 uA, twice the bias diode: the integrator then slews 0.1 V in about 6 ns at slow} 240 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MINP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l21 lab=vref}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l22 lab=mirror}
C {devices/lab_pin.sym} 320 30 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l24 lab=vss}
T {4 um / 1 um, small gate so the sense pole stays above 1 GHz} 240 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MINN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 200 0 0 {name=l25 lab=sense}
C {devices/lab_pin.sym} 320 170 0 0 {name=l26 lab=amp}
C {devices/lab_pin.sym} 320 230 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 320 200 0 0 {name=l28 lab=vss}
T {4 um / 1 um on sense: too much replica current raises amp and throttles the pass device} 240 250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MLOADD l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 400 0 0 {name=l29 lab=mirror}
C {devices/lab_pin.sym} 320 370 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 320 430 0 0 {name=l31 lab=mirror}
C {devices/lab_pin.sym} 320 400 0 0 {name=l32 lab=vdd}
T {4 um / 0.25 um, short to keep the mirror pole above 1 GHz} 240 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MLOAD l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 600 0 0 {name=l33 lab=mirror}
C {devices/lab_pin.sym} 320 570 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 320 630 0 0 {name=l35 lab=amp}
C {devices/lab_pin.sym} 320 600 0 0 {name=l36 lab=vdd}
T {4 um / 0.25 um} 240 650 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=RZ w=2e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 770 0 0 {name=l37 lab=amp}
C {devices/lab_pin.sym} 300 830 0 0 {name=l38 lab=zero}
T {2.5 kohm: sets the loop gain above the zero, about 70 MHz crossover at typical} 240 850 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=CI model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 0 {name=l39 lab=zero}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l40 lab=vss}
T {2 pF: zero near 32 MHz, fast enough to settle in 64 UI at slow, with 48 degrees or more of phase margin at every corner} 240 1050 0 0 0.18 0.18 {}
T {pass device, its gate buffered by a current mirror} 540 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MDRIVE l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l41 lab=amp}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l43 lab=steer}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l44 lab=vdd}
T {16 um / 0.13 um, amp at 0.6 to 0.9 V over the load range} 540 -550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MSTEER l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l45 lab=steer}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l46 lab=steer}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l48 lab=vss}
T {2 um / 0.5 um} 540 -350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MPULL l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l49 lab=steer}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l50 lab=pgate}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l52 lab=vss}
T {4 um / 0.5 um, 1:2 from the steer diode} 540 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MGATE l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l53 lab=pgate}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l55 lab=pgate}
C {devices/lab_pin.sym} 620 0 0 0 {name=l56 lab=vdd}
T {8 um, 1:20 of the pass device: buffers its gate, pole above 400 MHz} 540 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RLIFT w=1e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 600 230 0 0 {name=l58 lab=pgate}
T {12 kohm, 50 uA into the gate node so that MPULL never runs dry} 540 250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPASS l=0.13u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 0 {name=l59 lab=pgate}
C {devices/lab_pin.sym} 620 370 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 620 430 0 0 {name=l61 lab=vdrv}
C {devices/lab_pin.sym} 620 400 0 0 {name=l62 lab=vdd}
T {160 um in 40 fingers: 1.7 mA at the crossed case with 0.15 V across it, in triode} 540 450 0 0 0.18 0.18 {}
T {bleeder and reservoir} 840 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=MBLEED l=0.4u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l63 lab=vdrv}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l64 lab=vdrv}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l66 lab=vss}
T {two MUX fingers as a diode, I_seg / 2: sinks more than the precharge return of 12 open windows} 840 -550 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=CRES model=cap_cmim w=35e-6 l=35e-6 m=15 spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l67 lab=vdrv}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l68 lab=vss}
T {27 pF: each UI draws about 0.45 pC for 12 MUX gates, so the ripple stays near 17 mV} 840 -350 0 0 0.18 0.18 {}
