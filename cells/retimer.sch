v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clk8 inverters
1.2/0.6 um keeps the clk8 pin one small gate.
2.4/1.2 um drives the twelve clk8 latches, so the
first latch shuts soon after the falling edge.} 40 -1000 0 0 0.25 0.25 {}
T {select k is clk8 delayed by k+1 UI: a latch on ph k+1 fed by select k-1,
or by clk8 for select 0. It turns 0.85 UI before stream latch k opens at ss.
0.6/0.6 um gates and 1.2/0.6 um inverters, as both polarities drive mux gates.} 560 -1000 0 0 0.25 0.25 {}
T {first latch, clk8 high
NMOS 0.15 um, the side that shuts last at the
falling edge. PMOS 0.3 um. 2/1 um inverter: bits
0 to 3 drive the mux and stream latch, and its
load keeps a word that arrives just after the
edge from reaching the node. No keeper, it
holds for 4 UI at most.} 0 -430 0 0 0.25 0.25 {}
T {second latch, clk8 low
clocked inverter 0.6/0.3 um, so the first
latch drives gates only. 1/0.5 um inverter
for the mux.} 440 -430 0 0 0.25 0.25 {}
T {mux 0.6/1.2 um
select k high passes bit k of the
first latch, low bit k+4 of the second.} 900 -430 0 0 0.25 0.25 {}
T {stream latch k, ph k+2 high
clocked by ph k+2 and ph k, no local
inverter. 6/3 um into the 12/6 um inverter.} 1200 -310 0 0 0.25 0.25 {}
T {output stages
24/12 um into 430 fF (twelve tap_select inputs
and wire). d4 is two stages after the stream
latch and d4_b three, through 12/6 um. d4_b, the
later, settles 0.77 UI after ph k+2 at ss.} 1700 -430 0 0 0.25 0.25 {}
T {keeper 0.15 um
holds the stream node when the
phases stop, so the output stages
never rest mid-rail.} 1460 620 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 0 -700 0 0 {name=l1 lab=clk8}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -760 0 0 {name=MC8ap l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -640 0 0 {name=MC8an l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -760 0 0 {name=MC8bp l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -640 0 0 {name=MC8bn l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 250 -540 0 0 {name=l2 lab=clock8_b}
C {devices/lab_pin.sym} 110 -810 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 110 -590 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 290 -810 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 290 -590 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 480 -540 0 0 {name=l7 lab=clock8}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -750 1 0 {name=MK0tp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -650 3 0 {name=MK0tn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -710 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 620 -690 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l10 lab=ph[3]}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l11 lab=ph[1]}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -760 0 0 {name=MK0ip l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -640 0 0 {name=MK0in l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -810 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 720 -590 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 710 -540 0 0 {name=l14 lab=select0}
C {devices/lab_pin.sym} 890 -540 0 0 {name=l15 lab=select0_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -750 1 0 {name=MK1tp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -650 3 0 {name=MK1tn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -710 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 980 -690 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 980 -770 0 0 {name=l18 lab=ph[0]}
C {devices/lab_pin.sym} 980 -630 0 0 {name=l19 lab=ph[2]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -760 0 0 {name=MK1ip l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -640 0 0 {name=MK1in l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -810 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1080 -590 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1070 -540 0 0 {name=l22 lab=select1_b}
C {devices/lab_pin.sym} 1250 -540 0 0 {name=l23 lab=select1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -750 1 0 {name=MK2tp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -650 3 0 {name=MK2tn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 -710 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1340 -690 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1340 -770 0 0 {name=l26 lab=ph[1]}
C {devices/lab_pin.sym} 1340 -630 0 0 {name=l27 lab=ph[3]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -760 0 0 {name=MK2ip l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -640 0 0 {name=MK2in l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 -810 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1440 -590 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1430 -540 0 0 {name=l30 lab=select2}
C {devices/lab_pin.sym} 1610 -540 0 0 {name=l31 lab=select2_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -750 1 0 {name=MK3tp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -650 3 0 {name=MK3tn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -710 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1700 -690 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1700 -770 0 0 {name=l34 lab=ph[2]}
C {devices/lab_pin.sym} 1700 -630 0 0 {name=l35 lab=ph[0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -760 0 0 {name=MK3ip l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -640 0 0 {name=MK3in l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 -810 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1800 -590 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1790 -540 0 0 {name=l38 lab=select3_b}
C {devices/lab_pin.sym} 1970 -540 0 0 {name=l39 lab=select3}
C {devices/lab_pin.sym} 0 0 0 0 {name=l40 lab=d8[0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -50 1 0 {name=MF0tp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 50 3 0 {name=MF0tn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 150 -10 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 150 10 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 150 -70 0 0 {name=l43 lab=clock8_b}
C {devices/lab_pin.sym} 150 70 0 0 {name=l44 lab=clock8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MF0ip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MF0in l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 220 0 0 0 {name=l45 lab=first0}
C {devices/lab_pin.sym} 250 -110 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 250 110 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 0 300 0 0 {name=l48 lab=d8[4]}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 250 1 0 {name=MF4tp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 350 3 0 {name=MF4tn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 150 290 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 150 310 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 150 230 0 0 {name=l51 lab=clock8_b}
C {devices/lab_pin.sym} 150 370 0 0 {name=l52 lab=clock8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 240 0 0 {name=MF4ip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MF4in l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 220 300 0 0 {name=l53 lab=first4}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 170 0 0 {name=MS4p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 250 0 0 {name=MS4p2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 350 0 0 {name=MS4n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 430 0 0 {name=MS4n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 530 250 0 0 {name=l54 lab=clock8}
C {devices/lab_pin.sym} 530 350 0 0 {name=l55 lab=clock8_b}
C {devices/lab_wire.sym} 380 300 0 0 {name=l56 lab=first4_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 240 0 0 {name=MS4ip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 360 0 0 {name=MS4in l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 660 300 0 0 {name=l57 lab=second4}
C {devices/lab_pin.sym} 250 190 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 250 410 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 540 120 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 540 480 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 690 190 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 690 410 0 0 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -50 1 0 {name=MX0ap l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 50 3 0 {name=MX0an l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -10 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1000 10 0 0 {name=l65 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 1 0 {name=MX0bp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 350 3 0 {name=MX0bn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1000 310 0 0 {name=l67 lab=vss}
C {devices/lab_wire.sym} 880 0 0 0 {name=l68 lab=first0_b}
C {devices/lab_wire.sym} 880 300 0 0 {name=l69 lab=second4_b}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l70 lab=select0_b}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l71 lab=select0}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l72 lab=select0_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 20 0 0 {name=MT0p1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=MT0p2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MT0n2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 280 0 0 {name=MT0n1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1250 100 0 0 {name=l73 lab=ph[0]}
C {devices/lab_pin.sym} 1250 200 0 0 {name=l74 lab=ph[2]}
C {devices/lab_wire.sym} 1100 150 0 0 {name=l75 lab=pick0}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l77 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 90 0 0 {name=MD0ap l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 210 0 0 {name=MD0an l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1440 150 0 0 {name=l78 lab=stream0}
C {devices/lab_pin.sym} 1470 40 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1470 260 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 390 0 1 {name=MT0kp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 510 0 1 {name=MT0kn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 340 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1540 560 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 90 0 0 {name=MD0bp l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 210 0 0 {name=MD0bn l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1700 150 0 0 {name=l83 lab=stream0_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 540 0 0 {name=MD0cp l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 660 0 0 {name=MD0cn l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 540 0 0 {name=MD0dp l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 660 0 0 {name=MD0dn l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1900 600 0 0 {name=l84 lab=drive0}
C {devices/lab_pin.sym} 2160 150 0 1 {name=l85 lab=d4[0]}
C {devices/lab_pin.sym} 2160 600 0 1 {name=l86 lab=d4_b[0]}
C {devices/lab_pin.sym} 1750 40 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1750 260 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1750 490 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1750 710 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 0 900 0 0 {name=l91 lab=d8[1]}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 850 1 0 {name=MF1tp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 950 3 0 {name=MF1tn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 150 890 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 150 910 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 150 830 0 0 {name=l94 lab=clock8_b}
C {devices/lab_pin.sym} 150 970 0 0 {name=l95 lab=clock8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 840 0 0 {name=MF1ip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 960 0 0 {name=MF1in l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 220 900 0 0 {name=l96 lab=first1}
C {devices/lab_pin.sym} 250 790 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 250 1010 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 0 1200 0 0 {name=l99 lab=d8[5]}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1150 1 0 {name=MF5tp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1250 3 0 {name=MF5tn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 150 1190 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 150 1210 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 150 1130 0 0 {name=l102 lab=clock8_b}
C {devices/lab_pin.sym} 150 1270 0 0 {name=l103 lab=clock8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1140 0 0 {name=MF5ip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1260 0 0 {name=MF5in l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 220 1200 0 0 {name=l104 lab=first5}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1070 0 0 {name=MS5p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1150 0 0 {name=MS5p2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1250 0 0 {name=MS5n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1330 0 0 {name=MS5n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 530 1150 0 0 {name=l105 lab=clock8}
C {devices/lab_pin.sym} 530 1250 0 0 {name=l106 lab=clock8_b}
C {devices/lab_wire.sym} 380 1200 0 0 {name=l107 lab=first5_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1140 0 0 {name=MS5ip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1260 0 0 {name=MS5in l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 660 1200 0 0 {name=l108 lab=second5}
C {devices/lab_pin.sym} 250 1090 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 250 1310 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 540 1020 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 540 1380 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 690 1090 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 690 1310 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 850 1 0 {name=MX1ap l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 950 3 0 {name=MX1an l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 890 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1000 910 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1150 1 0 {name=MX1bp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1250 3 0 {name=MX1bn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1190 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1000 1210 0 0 {name=l118 lab=vss}
C {devices/lab_wire.sym} 880 900 0 0 {name=l119 lab=first1_b}
C {devices/lab_wire.sym} 880 1200 0 0 {name=l120 lab=second5_b}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l121 lab=select1_b}
C {devices/lab_pin.sym} 1000 1050 0 0 {name=l122 lab=select1}
C {devices/lab_pin.sym} 1000 1270 0 0 {name=l123 lab=select1_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 920 0 0 {name=MT1p1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=MT1p2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=MT1n2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1180 0 0 {name=MT1n1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1250 1000 0 0 {name=l124 lab=ph[1]}
C {devices/lab_pin.sym} 1250 1100 0 0 {name=l125 lab=ph[3]}
C {devices/lab_wire.sym} 1100 1050 0 0 {name=l126 lab=pick1}
C {devices/lab_pin.sym} 1260 870 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1260 1230 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 990 0 0 {name=MD1ap l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1110 0 0 {name=MD1an l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1440 1050 0 0 {name=l129 lab=stream1}
C {devices/lab_pin.sym} 1470 940 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1470 1160 0 0 {name=l131 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1290 0 1 {name=MT1kp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1410 0 1 {name=MT1kn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 1240 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 1540 1460 0 0 {name=l133 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 990 0 0 {name=MD1bp l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1110 0 0 {name=MD1bn l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1700 1050 0 0 {name=l134 lab=stream1_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1440 0 0 {name=MD1cp l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=MD1cn l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1440 0 0 {name=MD1dp l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1560 0 0 {name=MD1dn l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1900 1500 0 0 {name=l135 lab=drive1}
C {devices/lab_pin.sym} 2160 1050 0 1 {name=l136 lab=d4[1]}
C {devices/lab_pin.sym} 2160 1500 0 1 {name=l137 lab=d4_b[1]}
C {devices/lab_pin.sym} 1750 940 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1750 1160 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1750 1390 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 1750 1610 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 0 1800 0 0 {name=l142 lab=d8[2]}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1750 1 0 {name=MF2tp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1850 3 0 {name=MF2tn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 150 1790 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 150 1810 0 0 {name=l144 lab=vss}
C {devices/lab_pin.sym} 150 1730 0 0 {name=l145 lab=clock8_b}
C {devices/lab_pin.sym} 150 1870 0 0 {name=l146 lab=clock8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1740 0 0 {name=MF2ip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1860 0 0 {name=MF2in l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 220 1800 0 0 {name=l147 lab=first2}
C {devices/lab_pin.sym} 250 1690 0 0 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 250 1910 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 0 2100 0 0 {name=l150 lab=d8[6]}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 2050 1 0 {name=MF6tp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 2150 3 0 {name=MF6tn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 150 2090 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 150 2110 0 0 {name=l152 lab=vss}
C {devices/lab_pin.sym} 150 2030 0 0 {name=l153 lab=clock8_b}
C {devices/lab_pin.sym} 150 2170 0 0 {name=l154 lab=clock8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2040 0 0 {name=MF6ip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2160 0 0 {name=MF6in l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 220 2100 0 0 {name=l155 lab=first6}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1970 0 0 {name=MS6p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 2050 0 0 {name=MS6p2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 2150 0 0 {name=MS6n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 2230 0 0 {name=MS6n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 530 2050 0 0 {name=l156 lab=clock8}
C {devices/lab_pin.sym} 530 2150 0 0 {name=l157 lab=clock8_b}
C {devices/lab_wire.sym} 380 2100 0 0 {name=l158 lab=first6_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 2040 0 0 {name=MS6ip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 2160 0 0 {name=MS6in l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 660 2100 0 0 {name=l159 lab=second6}
C {devices/lab_pin.sym} 250 1990 0 0 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 250 2210 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 540 1920 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 540 2280 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 690 1990 0 0 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 690 2210 0 0 {name=l165 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1750 1 0 {name=MX2ap l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1850 3 0 {name=MX2an l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1790 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 1000 1810 0 0 {name=l167 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2050 1 0 {name=MX2bp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2150 3 0 {name=MX2bn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 2090 0 0 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 1000 2110 0 0 {name=l169 lab=vss}
C {devices/lab_wire.sym} 880 1800 0 0 {name=l170 lab=first2_b}
C {devices/lab_wire.sym} 880 2100 0 0 {name=l171 lab=second6_b}
C {devices/lab_pin.sym} 1000 1730 0 0 {name=l172 lab=select2_b}
C {devices/lab_pin.sym} 1000 1950 0 0 {name=l173 lab=select2}
C {devices/lab_pin.sym} 1000 2170 0 0 {name=l174 lab=select2_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1820 0 0 {name=MT2p1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1900 0 0 {name=MT2p2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2000 0 0 {name=MT2n2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2080 0 0 {name=MT2n1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1250 1900 0 0 {name=l175 lab=ph[2]}
C {devices/lab_pin.sym} 1250 2000 0 0 {name=l176 lab=ph[0]}
C {devices/lab_wire.sym} 1100 1950 0 0 {name=l177 lab=pick2}
C {devices/lab_pin.sym} 1260 1770 0 0 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 1260 2130 0 0 {name=l179 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1890 0 0 {name=MD2ap l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2010 0 0 {name=MD2an l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1440 1950 0 0 {name=l180 lab=stream2}
C {devices/lab_pin.sym} 1470 1840 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1470 2060 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2190 0 1 {name=MT2kp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2310 0 1 {name=MT2kn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 2140 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1540 2360 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1890 0 0 {name=MD2bp l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2010 0 0 {name=MD2bn l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1700 1950 0 0 {name=l185 lab=stream2_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2340 0 0 {name=MD2cp l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2460 0 0 {name=MD2cn l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2340 0 0 {name=MD2dp l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2460 0 0 {name=MD2dn l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1900 2400 0 0 {name=l186 lab=drive2}
C {devices/lab_pin.sym} 2160 1950 0 1 {name=l187 lab=d4[2]}
C {devices/lab_pin.sym} 2160 2400 0 1 {name=l188 lab=d4_b[2]}
C {devices/lab_pin.sym} 1750 1840 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1750 2060 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1750 2290 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 1750 2510 0 0 {name=l192 lab=vss}
C {devices/lab_pin.sym} 0 2700 0 0 {name=l193 lab=d8[3]}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 2650 1 0 {name=MF3tp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 2750 3 0 {name=MF3tn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 150 2690 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 150 2710 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 150 2630 0 0 {name=l196 lab=clock8_b}
C {devices/lab_pin.sym} 150 2770 0 0 {name=l197 lab=clock8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2640 0 0 {name=MF3ip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2760 0 0 {name=MF3in l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 220 2700 0 0 {name=l198 lab=first3}
C {devices/lab_pin.sym} 250 2590 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 250 2810 0 0 {name=l200 lab=vss}
C {devices/lab_pin.sym} 0 3000 0 0 {name=l201 lab=d8[7]}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 2950 1 0 {name=MF7tp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 3050 3 0 {name=MF7tn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 150 2990 0 0 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 150 3010 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 150 2930 0 0 {name=l204 lab=clock8_b}
C {devices/lab_pin.sym} 150 3070 0 0 {name=l205 lab=clock8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2940 0 0 {name=MF7ip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3060 0 0 {name=MF7in l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 220 3000 0 0 {name=l206 lab=first7}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 2870 0 0 {name=MS7p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 2950 0 0 {name=MS7p2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 3050 0 0 {name=MS7n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 3130 0 0 {name=MS7n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 530 2950 0 0 {name=l207 lab=clock8}
C {devices/lab_pin.sym} 530 3050 0 0 {name=l208 lab=clock8_b}
C {devices/lab_wire.sym} 380 3000 0 0 {name=l209 lab=first7_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 2940 0 0 {name=MS7ip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 3060 0 0 {name=MS7in l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 660 3000 0 0 {name=l210 lab=second7}
C {devices/lab_pin.sym} 250 2890 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 250 3110 0 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 540 2820 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 540 3180 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 690 2890 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 690 3110 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2650 1 0 {name=MX3ap l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2750 3 0 {name=MX3an l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 2690 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1000 2710 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2950 1 0 {name=MX3bp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3050 3 0 {name=MX3bn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 2990 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 1000 3010 0 0 {name=l220 lab=vss}
C {devices/lab_wire.sym} 880 2700 0 0 {name=l221 lab=first3_b}
C {devices/lab_wire.sym} 880 3000 0 0 {name=l222 lab=second7_b}
C {devices/lab_pin.sym} 1000 2630 0 0 {name=l223 lab=select3_b}
C {devices/lab_pin.sym} 1000 2850 0 0 {name=l224 lab=select3}
C {devices/lab_pin.sym} 1000 3070 0 0 {name=l225 lab=select3_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2720 0 0 {name=MT3p1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2800 0 0 {name=MT3p2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2900 0 0 {name=MT3n2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2980 0 0 {name=MT3n1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1250 2800 0 0 {name=l226 lab=ph[3]}
C {devices/lab_pin.sym} 1250 2900 0 0 {name=l227 lab=ph[1]}
C {devices/lab_wire.sym} 1100 2850 0 0 {name=l228 lab=pick3}
C {devices/lab_pin.sym} 1260 2670 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 1260 3030 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2790 0 0 {name=MD3ap l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2910 0 0 {name=MD3an l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1440 2850 0 0 {name=l231 lab=stream3}
C {devices/lab_pin.sym} 1470 2740 0 0 {name=l232 lab=vdd}
C {devices/lab_pin.sym} 1470 2960 0 0 {name=l233 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3090 0 1 {name=MT3kp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3210 0 1 {name=MT3kn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 3040 0 0 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 1540 3260 0 0 {name=l235 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2790 0 0 {name=MD3bp l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2910 0 0 {name=MD3bn l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1700 2850 0 0 {name=l236 lab=stream3_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3240 0 0 {name=MD3cp l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3360 0 0 {name=MD3cn l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3240 0 0 {name=MD3dp l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3360 0 0 {name=MD3dn l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1900 3300 0 0 {name=l237 lab=drive3}
C {devices/lab_pin.sym} 2160 2850 0 1 {name=l238 lab=d4[3]}
C {devices/lab_pin.sym} 2160 3300 0 1 {name=l239 lab=d4_b[3]}
C {devices/lab_pin.sym} 1750 2740 0 0 {name=l240 lab=vdd}
C {devices/lab_pin.sym} 1750 2960 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} 1750 3190 0 0 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 1750 3410 0 0 {name=l243 lab=vss}
C {devices/iopin.sym} -400 -900 0 0 {name=p244 lab=d8[7:0]}
C {devices/iopin.sym} -400 -860 0 0 {name=p245 lab=clk8}
C {devices/iopin.sym} -400 -820 0 0 {name=p246 lab=ph[3:0]}
C {devices/iopin.sym} -400 -780 0 0 {name=p247 lab=vdd}
C {devices/iopin.sym} -400 -740 0 0 {name=p248 lab=vss}
C {devices/iopin.sym} 2400 -900 0 0 {name=p249 lab=d4[3:0]}
C {devices/iopin.sym} 2400 -860 0 0 {name=p250 lab=d4_b[3:0]}
N 140 -760 140 -640 {}
N 180 -730 180 -670 {}
N 180 -760 180 -810 {}
N 180 -640 180 -590 {}
N 320 -760 320 -640 {}
N 360 -730 360 -670 {}
N 360 -760 360 -810 {}
N 360 -640 360 -590 {}
N 0 -700 140 -700 {}
N 180 -700 320 -700 {}
N 250 -700 250 -540 {}
N 110 -810 200 -810 {}
N 110 -590 200 -590 {}
N 290 -810 400 -810 {}
N 290 -590 400 -590 {}
N 360 -700 590 -700 {}
N 480 -700 480 -540 {}
N 590 -730 590 -670 {}
N 650 -730 650 -670 {}
N 620 -730 620 -710 {}
N 620 -670 620 -690 {}
N 760 -760 760 -640 {}
N 800 -730 800 -670 {}
N 800 -760 800 -810 {}
N 800 -640 800 -590 {}
N 650 -700 760 -700 {}
N 720 -810 840 -810 {}
N 720 -590 840 -590 {}
N 710 -700 710 -540 {}
N 800 -700 950 -700 {}
N 890 -700 890 -540 {}
N 950 -730 950 -670 {}
N 1010 -730 1010 -670 {}
N 980 -730 980 -710 {}
N 980 -670 980 -690 {}
N 1120 -760 1120 -640 {}
N 1160 -730 1160 -670 {}
N 1160 -760 1160 -810 {}
N 1160 -640 1160 -590 {}
N 1010 -700 1120 -700 {}
N 1080 -810 1200 -810 {}
N 1080 -590 1200 -590 {}
N 1070 -700 1070 -540 {}
N 1160 -700 1310 -700 {}
N 1250 -700 1250 -540 {}
N 1310 -730 1310 -670 {}
N 1370 -730 1370 -670 {}
N 1340 -730 1340 -710 {}
N 1340 -670 1340 -690 {}
N 1480 -760 1480 -640 {}
N 1520 -730 1520 -670 {}
N 1520 -760 1520 -810 {}
N 1520 -640 1520 -590 {}
N 1370 -700 1480 -700 {}
N 1440 -810 1560 -810 {}
N 1440 -590 1560 -590 {}
N 1430 -700 1430 -540 {}
N 1520 -700 1670 -700 {}
N 1610 -700 1610 -540 {}
N 1670 -730 1670 -670 {}
N 1730 -730 1730 -670 {}
N 1700 -730 1700 -710 {}
N 1700 -670 1700 -690 {}
N 1840 -760 1840 -640 {}
N 1880 -730 1880 -670 {}
N 1880 -760 1880 -810 {}
N 1880 -640 1880 -590 {}
N 1730 -700 1840 -700 {}
N 1800 -810 1920 -810 {}
N 1800 -590 1920 -590 {}
N 1790 -700 1790 -540 {}
N 1880 -700 1970 -700 {}
N 1970 -700 1970 -540 {}
N 120 -30 120 30 {}
N 180 -30 180 30 {}
N 150 -30 150 -10 {}
N 150 30 150 10 {}
N 0 0 120 0 {}
N 280 -60 280 60 {}
N 320 -30 320 30 {}
N 320 -60 320 -110 {}
N 320 60 320 110 {}
N 180 0 280 0 {}
N 250 -110 360 -110 {}
N 250 110 360 110 {}
N 120 270 120 330 {}
N 180 270 180 330 {}
N 150 270 150 290 {}
N 150 330 150 310 {}
N 0 300 120 300 {}
N 280 240 280 360 {}
N 320 270 320 330 {}
N 320 240 320 190 {}
N 320 360 320 410 {}
N 180 300 280 300 {}
N 600 200 600 220 {}
N 600 280 600 320 {}
N 600 380 600 400 {}
N 600 170 600 120 {}
N 600 430 600 480 {}
N 600 250 630 250 {}
N 630 250 630 140 {}
N 630 140 600 140 {}
N 600 350 630 350 {}
N 630 350 630 460 {}
N 630 460 600 460 {}
N 440 170 560 170 {}
N 440 430 560 430 {}
N 440 170 440 430 {}
N 560 250 530 250 {}
N 560 350 530 350 {}
N 320 300 440 300 {}
N 720 240 720 360 {}
N 760 270 760 330 {}
N 760 240 760 190 {}
N 760 360 760 410 {}
N 600 300 720 300 {}
N 250 190 360 190 {}
N 250 410 360 410 {}
N 540 120 640 120 {}
N 540 480 640 480 {}
N 690 190 800 190 {}
N 690 410 800 410 {}
N 970 -30 970 30 {}
N 1030 -30 1030 30 {}
N 1000 -30 1000 -10 {}
N 1000 30 1000 10 {}
N 970 270 970 330 {}
N 1030 270 1030 330 {}
N 1000 270 1000 290 {}
N 1000 330 1000 310 {}
N 320 0 970 0 {}
N 760 300 970 300 {}
N 1000 70 1000 230 {}
N 1030 30 1030 270 {}
N 1320 50 1320 70 {}
N 1320 130 1320 170 {}
N 1320 230 1320 250 {}
N 1320 20 1320 -30 {}
N 1320 280 1320 330 {}
N 1320 100 1350 100 {}
N 1350 100 1350 -10 {}
N 1350 -10 1320 -10 {}
N 1320 200 1350 200 {}
N 1350 200 1350 310 {}
N 1350 310 1320 310 {}
N 1160 20 1280 20 {}
N 1160 280 1280 280 {}
N 1160 20 1160 280 {}
N 1280 100 1250 100 {}
N 1280 200 1250 200 {}
N 1030 150 1160 150 {}
N 1260 -30 1360 -30 {}
N 1260 330 1360 330 {}
N 1500 90 1500 210 {}
N 1540 120 1540 180 {}
N 1540 90 1540 40 {}
N 1540 210 1540 260 {}
N 1320 150 1500 150 {}
N 1470 40 1580 40 {}
N 1470 260 1580 260 {}
N 1620 390 1620 510 {}
N 1580 420 1580 480 {}
N 1580 390 1580 340 {}
N 1580 510 1580 560 {}
N 1580 450 1420 450 {}
N 1420 450 1420 150 {}
N 1620 450 1660 450 {}
N 1660 450 1660 150 {}
N 1540 340 1620 340 {}
N 1540 560 1620 560 {}
N 1780 90 1780 210 {}
N 1820 120 1820 180 {}
N 1820 90 1820 40 {}
N 1820 210 1820 260 {}
N 1540 150 1780 150 {}
N 1780 540 1780 660 {}
N 1820 570 1820 630 {}
N 1820 540 1820 490 {}
N 1820 660 1820 710 {}
N 1740 150 1740 600 {}
N 1740 600 1780 600 {}
N 1980 540 1980 660 {}
N 2020 570 2020 630 {}
N 2020 540 2020 490 {}
N 2020 660 2020 710 {}
N 1820 600 1980 600 {}
N 1820 150 2160 150 {}
N 2020 600 2160 600 {}
N 1750 40 1860 40 {}
N 1750 260 1860 260 {}
N 1750 490 2060 490 {}
N 1750 710 2060 710 {}
N 120 870 120 930 {}
N 180 870 180 930 {}
N 150 870 150 890 {}
N 150 930 150 910 {}
N 0 900 120 900 {}
N 280 840 280 960 {}
N 320 870 320 930 {}
N 320 840 320 790 {}
N 320 960 320 1010 {}
N 180 900 280 900 {}
N 250 790 360 790 {}
N 250 1010 360 1010 {}
N 120 1170 120 1230 {}
N 180 1170 180 1230 {}
N 150 1170 150 1190 {}
N 150 1230 150 1210 {}
N 0 1200 120 1200 {}
N 280 1140 280 1260 {}
N 320 1170 320 1230 {}
N 320 1140 320 1090 {}
N 320 1260 320 1310 {}
N 180 1200 280 1200 {}
N 600 1100 600 1120 {}
N 600 1180 600 1220 {}
N 600 1280 600 1300 {}
N 600 1070 600 1020 {}
N 600 1330 600 1380 {}
N 600 1150 630 1150 {}
N 630 1150 630 1040 {}
N 630 1040 600 1040 {}
N 600 1250 630 1250 {}
N 630 1250 630 1360 {}
N 630 1360 600 1360 {}
N 440 1070 560 1070 {}
N 440 1330 560 1330 {}
N 440 1070 440 1330 {}
N 560 1150 530 1150 {}
N 560 1250 530 1250 {}
N 320 1200 440 1200 {}
N 720 1140 720 1260 {}
N 760 1170 760 1230 {}
N 760 1140 760 1090 {}
N 760 1260 760 1310 {}
N 600 1200 720 1200 {}
N 250 1090 360 1090 {}
N 250 1310 360 1310 {}
N 540 1020 640 1020 {}
N 540 1380 640 1380 {}
N 690 1090 800 1090 {}
N 690 1310 800 1310 {}
N 970 870 970 930 {}
N 1030 870 1030 930 {}
N 1000 870 1000 890 {}
N 1000 930 1000 910 {}
N 970 1170 970 1230 {}
N 1030 1170 1030 1230 {}
N 1000 1170 1000 1190 {}
N 1000 1230 1000 1210 {}
N 320 900 970 900 {}
N 760 1200 970 1200 {}
N 1000 970 1000 1130 {}
N 1030 930 1030 1170 {}
N 1320 950 1320 970 {}
N 1320 1030 1320 1070 {}
N 1320 1130 1320 1150 {}
N 1320 920 1320 870 {}
N 1320 1180 1320 1230 {}
N 1320 1000 1350 1000 {}
N 1350 1000 1350 890 {}
N 1350 890 1320 890 {}
N 1320 1100 1350 1100 {}
N 1350 1100 1350 1210 {}
N 1350 1210 1320 1210 {}
N 1160 920 1280 920 {}
N 1160 1180 1280 1180 {}
N 1160 920 1160 1180 {}
N 1280 1000 1250 1000 {}
N 1280 1100 1250 1100 {}
N 1030 1050 1160 1050 {}
N 1260 870 1360 870 {}
N 1260 1230 1360 1230 {}
N 1500 990 1500 1110 {}
N 1540 1020 1540 1080 {}
N 1540 990 1540 940 {}
N 1540 1110 1540 1160 {}
N 1320 1050 1500 1050 {}
N 1470 940 1580 940 {}
N 1470 1160 1580 1160 {}
N 1620 1290 1620 1410 {}
N 1580 1320 1580 1380 {}
N 1580 1290 1580 1240 {}
N 1580 1410 1580 1460 {}
N 1580 1350 1420 1350 {}
N 1420 1350 1420 1050 {}
N 1620 1350 1660 1350 {}
N 1660 1350 1660 1050 {}
N 1540 1240 1620 1240 {}
N 1540 1460 1620 1460 {}
N 1780 990 1780 1110 {}
N 1820 1020 1820 1080 {}
N 1820 990 1820 940 {}
N 1820 1110 1820 1160 {}
N 1540 1050 1780 1050 {}
N 1780 1440 1780 1560 {}
N 1820 1470 1820 1530 {}
N 1820 1440 1820 1390 {}
N 1820 1560 1820 1610 {}
N 1740 1050 1740 1500 {}
N 1740 1500 1780 1500 {}
N 1980 1440 1980 1560 {}
N 2020 1470 2020 1530 {}
N 2020 1440 2020 1390 {}
N 2020 1560 2020 1610 {}
N 1820 1500 1980 1500 {}
N 1820 1050 2160 1050 {}
N 2020 1500 2160 1500 {}
N 1750 940 1860 940 {}
N 1750 1160 1860 1160 {}
N 1750 1390 2060 1390 {}
N 1750 1610 2060 1610 {}
N 120 1770 120 1830 {}
N 180 1770 180 1830 {}
N 150 1770 150 1790 {}
N 150 1830 150 1810 {}
N 0 1800 120 1800 {}
N 280 1740 280 1860 {}
N 320 1770 320 1830 {}
N 320 1740 320 1690 {}
N 320 1860 320 1910 {}
N 180 1800 280 1800 {}
N 250 1690 360 1690 {}
N 250 1910 360 1910 {}
N 120 2070 120 2130 {}
N 180 2070 180 2130 {}
N 150 2070 150 2090 {}
N 150 2130 150 2110 {}
N 0 2100 120 2100 {}
N 280 2040 280 2160 {}
N 320 2070 320 2130 {}
N 320 2040 320 1990 {}
N 320 2160 320 2210 {}
N 180 2100 280 2100 {}
N 600 2000 600 2020 {}
N 600 2080 600 2120 {}
N 600 2180 600 2200 {}
N 600 1970 600 1920 {}
N 600 2230 600 2280 {}
N 600 2050 630 2050 {}
N 630 2050 630 1940 {}
N 630 1940 600 1940 {}
N 600 2150 630 2150 {}
N 630 2150 630 2260 {}
N 630 2260 600 2260 {}
N 440 1970 560 1970 {}
N 440 2230 560 2230 {}
N 440 1970 440 2230 {}
N 560 2050 530 2050 {}
N 560 2150 530 2150 {}
N 320 2100 440 2100 {}
N 720 2040 720 2160 {}
N 760 2070 760 2130 {}
N 760 2040 760 1990 {}
N 760 2160 760 2210 {}
N 600 2100 720 2100 {}
N 250 1990 360 1990 {}
N 250 2210 360 2210 {}
N 540 1920 640 1920 {}
N 540 2280 640 2280 {}
N 690 1990 800 1990 {}
N 690 2210 800 2210 {}
N 970 1770 970 1830 {}
N 1030 1770 1030 1830 {}
N 1000 1770 1000 1790 {}
N 1000 1830 1000 1810 {}
N 970 2070 970 2130 {}
N 1030 2070 1030 2130 {}
N 1000 2070 1000 2090 {}
N 1000 2130 1000 2110 {}
N 320 1800 970 1800 {}
N 760 2100 970 2100 {}
N 1000 1870 1000 2030 {}
N 1030 1830 1030 2070 {}
N 1320 1850 1320 1870 {}
N 1320 1930 1320 1970 {}
N 1320 2030 1320 2050 {}
N 1320 1820 1320 1770 {}
N 1320 2080 1320 2130 {}
N 1320 1900 1350 1900 {}
N 1350 1900 1350 1790 {}
N 1350 1790 1320 1790 {}
N 1320 2000 1350 2000 {}
N 1350 2000 1350 2110 {}
N 1350 2110 1320 2110 {}
N 1160 1820 1280 1820 {}
N 1160 2080 1280 2080 {}
N 1160 1820 1160 2080 {}
N 1280 1900 1250 1900 {}
N 1280 2000 1250 2000 {}
N 1030 1950 1160 1950 {}
N 1260 1770 1360 1770 {}
N 1260 2130 1360 2130 {}
N 1500 1890 1500 2010 {}
N 1540 1920 1540 1980 {}
N 1540 1890 1540 1840 {}
N 1540 2010 1540 2060 {}
N 1320 1950 1500 1950 {}
N 1470 1840 1580 1840 {}
N 1470 2060 1580 2060 {}
N 1620 2190 1620 2310 {}
N 1580 2220 1580 2280 {}
N 1580 2190 1580 2140 {}
N 1580 2310 1580 2360 {}
N 1580 2250 1420 2250 {}
N 1420 2250 1420 1950 {}
N 1620 2250 1660 2250 {}
N 1660 2250 1660 1950 {}
N 1540 2140 1620 2140 {}
N 1540 2360 1620 2360 {}
N 1780 1890 1780 2010 {}
N 1820 1920 1820 1980 {}
N 1820 1890 1820 1840 {}
N 1820 2010 1820 2060 {}
N 1540 1950 1780 1950 {}
N 1780 2340 1780 2460 {}
N 1820 2370 1820 2430 {}
N 1820 2340 1820 2290 {}
N 1820 2460 1820 2510 {}
N 1740 1950 1740 2400 {}
N 1740 2400 1780 2400 {}
N 1980 2340 1980 2460 {}
N 2020 2370 2020 2430 {}
N 2020 2340 2020 2290 {}
N 2020 2460 2020 2510 {}
N 1820 2400 1980 2400 {}
N 1820 1950 2160 1950 {}
N 2020 2400 2160 2400 {}
N 1750 1840 1860 1840 {}
N 1750 2060 1860 2060 {}
N 1750 2290 2060 2290 {}
N 1750 2510 2060 2510 {}
N 120 2670 120 2730 {}
N 180 2670 180 2730 {}
N 150 2670 150 2690 {}
N 150 2730 150 2710 {}
N 0 2700 120 2700 {}
N 280 2640 280 2760 {}
N 320 2670 320 2730 {}
N 320 2640 320 2590 {}
N 320 2760 320 2810 {}
N 180 2700 280 2700 {}
N 250 2590 360 2590 {}
N 250 2810 360 2810 {}
N 120 2970 120 3030 {}
N 180 2970 180 3030 {}
N 150 2970 150 2990 {}
N 150 3030 150 3010 {}
N 0 3000 120 3000 {}
N 280 2940 280 3060 {}
N 320 2970 320 3030 {}
N 320 2940 320 2890 {}
N 320 3060 320 3110 {}
N 180 3000 280 3000 {}
N 600 2900 600 2920 {}
N 600 2980 600 3020 {}
N 600 3080 600 3100 {}
N 600 2870 600 2820 {}
N 600 3130 600 3180 {}
N 600 2950 630 2950 {}
N 630 2950 630 2840 {}
N 630 2840 600 2840 {}
N 600 3050 630 3050 {}
N 630 3050 630 3160 {}
N 630 3160 600 3160 {}
N 440 2870 560 2870 {}
N 440 3130 560 3130 {}
N 440 2870 440 3130 {}
N 560 2950 530 2950 {}
N 560 3050 530 3050 {}
N 320 3000 440 3000 {}
N 720 2940 720 3060 {}
N 760 2970 760 3030 {}
N 760 2940 760 2890 {}
N 760 3060 760 3110 {}
N 600 3000 720 3000 {}
N 250 2890 360 2890 {}
N 250 3110 360 3110 {}
N 540 2820 640 2820 {}
N 540 3180 640 3180 {}
N 690 2890 800 2890 {}
N 690 3110 800 3110 {}
N 970 2670 970 2730 {}
N 1030 2670 1030 2730 {}
N 1000 2670 1000 2690 {}
N 1000 2730 1000 2710 {}
N 970 2970 970 3030 {}
N 1030 2970 1030 3030 {}
N 1000 2970 1000 2990 {}
N 1000 3030 1000 3010 {}
N 320 2700 970 2700 {}
N 760 3000 970 3000 {}
N 1000 2770 1000 2930 {}
N 1030 2730 1030 2970 {}
N 1320 2750 1320 2770 {}
N 1320 2830 1320 2870 {}
N 1320 2930 1320 2950 {}
N 1320 2720 1320 2670 {}
N 1320 2980 1320 3030 {}
N 1320 2800 1350 2800 {}
N 1350 2800 1350 2690 {}
N 1350 2690 1320 2690 {}
N 1320 2900 1350 2900 {}
N 1350 2900 1350 3010 {}
N 1350 3010 1320 3010 {}
N 1160 2720 1280 2720 {}
N 1160 2980 1280 2980 {}
N 1160 2720 1160 2980 {}
N 1280 2800 1250 2800 {}
N 1280 2900 1250 2900 {}
N 1030 2850 1160 2850 {}
N 1260 2670 1360 2670 {}
N 1260 3030 1360 3030 {}
N 1500 2790 1500 2910 {}
N 1540 2820 1540 2880 {}
N 1540 2790 1540 2740 {}
N 1540 2910 1540 2960 {}
N 1320 2850 1500 2850 {}
N 1470 2740 1580 2740 {}
N 1470 2960 1580 2960 {}
N 1620 3090 1620 3210 {}
N 1580 3120 1580 3180 {}
N 1580 3090 1580 3040 {}
N 1580 3210 1580 3260 {}
N 1580 3150 1420 3150 {}
N 1420 3150 1420 2850 {}
N 1620 3150 1660 3150 {}
N 1660 3150 1660 2850 {}
N 1540 3040 1620 3040 {}
N 1540 3260 1620 3260 {}
N 1780 2790 1780 2910 {}
N 1820 2820 1820 2880 {}
N 1820 2790 1820 2740 {}
N 1820 2910 1820 2960 {}
N 1540 2850 1780 2850 {}
N 1780 3240 1780 3360 {}
N 1820 3270 1820 3330 {}
N 1820 3240 1820 3190 {}
N 1820 3360 1820 3410 {}
N 1740 2850 1740 3300 {}
N 1740 3300 1780 3300 {}
N 1980 3240 1980 3360 {}
N 2020 3270 2020 3330 {}
N 2020 3240 2020 3190 {}
N 2020 3360 2020 3410 {}
N 1820 3300 1980 3300 {}
N 1820 2850 2160 2850 {}
N 2020 3300 2160 3300 {}
N 1750 2740 1860 2740 {}
N 1750 2960 1860 2960 {}
N 1750 3190 2060 3190 {}
N 1750 3410 2060 3410 {}
