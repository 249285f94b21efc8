four pulse_generators as in one segment, driving eight MUX devices into the driver loads

* supplies, generators on their own source
Vbench vdd_bench 0 {vdd}
Vdut vdd_dut 0 {vdd}

* stand-in for clock_buffer, 20 to 80 % edges of about 40 ps into 300 fF at typical
.subckt clock_stand_in in out vdd vss
XP1 mid in vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
XN1 mid in vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XP2 out mid vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8
XN2 out mid vss vss sg13_lv_nmos w=24u l=0.13u ng=4
.ends

* four phases, UI 400 ps, phase k rises at 1.6 ns + k UI
Vclock0 clock0 0 PULSE(0 {vdd} 1.6n 60p 60p 740p 1.6n)
Vclock1 clock1 0 PULSE(0 {vdd} 2.0n 60p 60p 740p 1.6n)
Vclock2 clock2 0 PULSE(0 {vdd} 2.4n 60p 60p 740p 1.6n)
Vclock3 clock3 0 PULSE(0 {vdd} 2.8n 60p 60p 740p 1.6n)
Xsource0 buffered0 clock0 vdd_bench 0 sg13g2_buf_4
Xsource1 buffered1 clock1 vdd_bench 0 sg13g2_buf_4
Xsource2 buffered2 clock2 vdd_bench 0 sg13g2_buf_4
Xsource3 buffered3 clock3 vdd_bench 0 sg13g2_buf_4
Xtree0 buffered0 ph0 vdd_bench 0 clock_stand_in
Xtree1 buffered1 ph1 vdd_bench 0 clock_stand_in
Xtree2 buffered2 ph2 vdd_bench 0 clock_stand_in
Xtree3 buffered3 ph3 vdd_bench 0 clock_stand_in
Cphase0 ph0 0 300f
Cphase1 ph1 0 300f
Cphase2 ph2 0 300f
Cphase3 ph3 0 300f

* bits 1101000110010111101001100011110100, bit j in UI j, stream j mod 4, set 2 UI before its window
Vdata0 data0 0 PWL(0 {vdd} 2.45n {vdd} 2.51n 0 4.05n 0 4.11n {vdd} 5.65n {vdd} 5.71n 0 7.25n 0 7.31n {vdd} 8.85n {vdd} 8.91n 0 12.05n 0 12.11n {vdd} 13.65n {vdd} 13.71n 0)
Vdata_b0 data_b0 0 PWL(0 0 2.45n 0 2.51n {vdd} 4.05n {vdd} 4.11n 0 5.65n 0 5.71n {vdd} 7.25n {vdd} 7.31n 0 8.85n 0 8.91n {vdd} 12.05n {vdd} 12.11n 0 13.65n 0 13.71n {vdd})
Vdata1 data1 0 PWL(0 {vdd} 2.85n {vdd} 2.91n 0 6.05n 0 6.11n {vdd} 7.65n {vdd} 7.71n 0 9.25n 0 9.31n {vdd} 10.85n {vdd} 10.91n 0 12.45n 0 12.51n {vdd} 14.05n {vdd} 14.11n 0)
Vdata_b1 data_b1 0 PWL(0 0 2.85n 0 2.91n {vdd} 6.05n {vdd} 6.11n 0 7.65n 0 7.71n {vdd} 9.25n {vdd} 9.31n 0 10.85n 0 10.91n {vdd} 12.45n {vdd} 12.51n 0 14.05n 0 14.11n {vdd})
Vdata2 data2 0 PWL(0 0 6.45n 0 6.51n {vdd} 12.85n {vdd} 12.91n 0)
Vdata_b2 data_b2 0 PWL(0 {vdd} 6.45n {vdd} 6.51n 0 12.85n 0 12.91n {vdd})
Vdata3 data3 0 PWL(0 {vdd} 8.45n {vdd} 8.51n 0 11.65n 0 11.71n {vdd})
Vdata_b3 data_b3 0 PWL(0 0 8.45n 0 8.51n {vdd} 11.65n {vdd} 11.71n 0)
Xdrive0 d0 data0 vdd_bench 0 sg13g2_buf_4
Xdrive_b0 d_b0 data_b0 vdd_bench 0 sg13g2_buf_4
Xdrive1 d1 data1 vdd_bench 0 sg13g2_buf_4
Xdrive_b1 d_b1 data_b1 vdd_bench 0 sg13g2_buf_4
Xdrive2 d2 data2 vdd_bench 0 sg13g2_buf_4
Xdrive_b2 d_b2 data_b2 vdd_bench 0 sg13g2_buf_4
Xdrive3 d3 data3 vdd_bench 0 sg13g2_buf_4
Xdrive_b3 d_b3 data_b3 vdd_bench 0 sg13g2_buf_4
Cwire_d0 d0 0 10f
Cwire_d_b0 d_b0 0 10f
Cwire_d1 d1 0 10f
Cwire_d_b1 d_b1 0 10f
Cwire_d2 d2 0 10f
Cwire_d_b2 d_b2 0 10f
Cwire_d3 d3 0 10f
Cwire_d_b3 d_b3 0 10f

Xpulse0 d0 d_b0 ph0 ph1 down_n0 down_p0 vdd_dut 0 pulse_generator
Xpulse1 d1 d_b1 ph1 ph2 down_n1 down_p1 vdd_dut 0 pulse_generator
Xpulse2 d2 d_b2 ph2 ph3 down_n2 down_p2 vdd_dut 0 pulse_generator
Xpulse3 d3 d_b3 ph3 ph0 down_n3 down_p3 vdd_dut 0 pulse_generator

* each pulse node drives one MUX gate through 10 fF of wire
Cwire_n0 down_n0 0 10f
Cwire_p0 down_p0 0 10f
Cwire_n1 down_n1 0 10f
Cwire_p1 down_p1 0 10f
Cwire_n2 down_n2 0 10f
Cwire_p2 down_p2 0 10f
Cwire_n3 down_n3 0 10f
Cwire_p3 down_p3 0 10f
Xmux_n0 sense_n down_n0 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1
Xmux_p0 sense_p down_p0 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1
Xmux_n1 sense_n down_n1 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1
Xmux_p1 sense_p down_p1 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1
Xmux_n2 sense_n down_n2 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1
Xmux_p2 sense_p down_p2 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1
Xmux_n3 sense_n down_n3 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1
Xmux_p3 sense_p down_p3 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1

* drain current sensed on each side, then 51 ohm loads and 100 ohm across
Vsense_n out_n sense_n 0
Vsense_p out_p sense_p 0
Rload_n vdd_bench out_n 51
Rload_p vdd_bench out_p 51
Racross out_p out_n 100

.tran 1p 15.2n

.control
set num_threads=1
run

* steady part, 26 UI from 4.0 ns
let total = i(Vsense_n) + i(Vsense_p)
meas tran peak max total from=4.0n to=14.4n > /dev/null
meas tran trough min total from=4.0n to=14.4n > /dev/null
meas tran mean avg total from=4.0n to=14.4n > /dev/null
meas tran charge integ i(Vdut) from=4.0n to=14.4n > /dev/null
let i_seg_ma = mean*1e3
let ripple_fraction = (peak - trough)/mean
let charge_fc = -charge/(4*26)*1e15
echo "i_seg_ma = $&i_seg_ma"
echo "ripple_fraction = $&ripple_fraction"
echo "charge_fc_per_bit = $&charge_fc"
.endc

.end
