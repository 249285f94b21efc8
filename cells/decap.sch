v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {on-die decoupling of the IP's vdd, behind two bond wires a rail (1.5 nH and 75 mohm of loop)} -300 -220 0 0 0.3 0.3 {}
T {CF: 27 x 70 x 70 um, 199 pF typ, 0.32 ohm at 2.5 GHz, so the 2.5 GHz line} -120 -150 0 0 0.25 0.25 {}
T {(7 to 18 mApp) of the 16 to 34 mApp UI-rate current moves vdd - vss by 6 mVpp at most} -120 -130 0 0 0.25 0.25 {}
T {CD and RD: 54 x 70 x 70 um with 146 ohm each, 398 pF through 2.70 ohm typ,} 180 -150 0 0 0.25 0.25 {}
T {about sqrt(1.5 nH / 199 pF): the bond wires' resonance with CF (290 MHz, 96 ohm)} 180 -130 0 0 0.25 0.25 {}
T {is damped to a 3.6 ohm peak near 220 MHz} 180 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF model=cap_cmim w=70e-6 l=70e-6 m=27 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CD model=cap_cmim w=70e-6 l=70e-6 m=54 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RD w=4e-6 l=1.98e-6 model=rppd body=vss spiceprefix=X b=0 m=54}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=damp}
C {devices/lab_pin.sym} 300 70 0 0 {name=l5 lab=damp}
C {devices/lab_pin.sym} 300 130 0 0 {name=l6 lab=vss}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
