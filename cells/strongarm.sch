v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -580 -300 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -580 -270 0 0 {name=l3 lab=xp}
C {devices/lab_pin.sym} -580 -330 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l7 lab=outn}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l11 lab=outn}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l15 lab=outp}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l17 lab=clk}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l19 lab=outp}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M10 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l21 lab=clk}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l23 lab=xn}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=M3 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l27 lab=outn}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l28 lab=xp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M4 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l31 lab=outp}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l32 lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M1 l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 100 0 0 {name=l33 lab=inp}
C {devices/lab_pin.sym} -180 100 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} -180 70 0 0 {name=l35 lab=xp}
C {devices/lab_pin.sym} -180 130 0 0 {name=l36 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l37 lab=inn}
C {devices/lab_pin.sym} 20 100 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 20 70 0 0 {name=l39 lab=xn}
C {devices/lab_pin.sym} 20 130 0 0 {name=l40 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=M0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 300 0 0 {name=l41 lab=clk}
C {devices/lab_pin.sym} -80 300 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} -80 270 0 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} -80 330 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -450 100 0 0 {name=C1 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -450 70 0 0 {name=l45 lab=xp}
C {devices/lab_pin.sym} -450 130 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 100 0 0 {name=C2 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 70 0 0 {name=l47 lab=xn}
C {devices/lab_pin.sym} 250 130 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l49 lab=outn}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l51 lab=q}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l53 lab=qb}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l55 lab=q}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l57 lab=qb}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l59 lab=q}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l60 lab=na}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 100 0 0 {name=l61 lab=outn}
C {devices/lab_pin.sym} 720 100 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 720 70 0 0 {name=l63 lab=na}
C {devices/lab_pin.sym} 720 130 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l67 lab=qb}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l69 lab=q}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l71 lab=qb}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l75 lab=qb}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l76 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l77 lab=outp}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l79 lab=nb}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l80 lab=vss}
T {M7 to M10: 0.5u/0.5u, slow enough to hold the reset kick on the inputs near 0.1 V at typical, strong enough to precharge within 2 mV at the slow corner} -640 -420 0 0 0.25 0.25 {}
T {M5 M6: 2u/0.5u, act late in the decision so their mismatch weighs little} -200 -460 0 0 0.25 0.25 {}
T {M3 M4: 8u/0.5u (4 um2), latch Vt mismatch is divided by the input pair's gain} 60 -130 0 0 0.25 0.25 {}
T {M1 M2: 20u/1u, 20 um2 each so that 3 sigma offset with the latch share stays under 5.2 mV} -420 190 0 0 0.25 0.25 {}
T {L 1u keeps the kit's 2 nm length spread at 0.2 % (a 40u/0.5u pair kicks back just as much)} -420 215 0 0 0.25 0.25 {}
T {C1 C2: 120 fF slow the drains, so the pair stays saturated while M3 M4 turn on} 300 150 0 0 0.25 0.25 {}
T {M0: 1u/2u limits the tail current, so the pair integrates longer at both input levels} -40 290 0 0 0.25 0.25 {}
T {M11 to M18: 0.5u, light load on outn and outp} 680 170 0 0 0.25 0.25 {}
T {outn and outp drive the NMOS next to vss, so their load does not depend on q (no hysteresis)} 680 195 0 0 0.25 0.25 {}
C {devices/iopin.sym} -900 -180 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -900 -160 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -900 -140 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} -900 -120 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -900 -100 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -900 -80 0 0 {name=p6 lab=vss}
