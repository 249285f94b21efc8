four pulse_generators as in one segment, driving eight MUX devices into the driver loads

* MUX device as drawn in the output stage, and the pulse-node wire of the lane
.param mux_w=7u mux_ng=4 mux_l=0.4u
.param pulse_wire=10f

* supplies: bench buffers, clock buffers, driver bias and the generators each on their own source
Vbench vdd_bench 0 {vdd}
Vclock vdd_clock 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vdut vdd_dut 0 {vdd}

* vdrv from the driver bias cell, with the lane's vdrv wire
Xbias vdrv vdd_bias 0 driver_bias
Cwire_drv vdrv 0 300f

* four phases, UI 400 ps, phase k rises at 1.6 ns + k UI
Vclock0 clock0 0 PULSE(0 {vdd} 1.6n 60p 60p 740p 1.6n)
Vclock1 clock1 0 PULSE(0 {vdd} 2.0n 60p 60p 740p 1.6n)
Vclock2 clock2 0 PULSE(0 {vdd} 2.4n 60p 60p 740p 1.6n)
Vclock3 clock3 0 PULSE(0 {vdd} 2.8n 60p 60p 740p 1.6n)
Xsource0 buffered0 clock0 vdd_bench 0 sg13g2_buf_4
Xsource1 buffered1 clock1 vdd_bench 0 sg13g2_buf_4
Xsource2 buffered2 clock2 vdd_bench 0 sg13g2_buf_4
Xsource3 buffered3 clock3 vdd_bench 0 sg13g2_buf_4
Xbuffer0 buffered0 ph0 vdd_clock 0 clock_buffer
Xbuffer1 buffered1 ph1 vdd_clock 0 clock_buffer
Xbuffer2 buffered2 ph2 vdd_clock 0 clock_buffer
Xbuffer3 buffered3 ph3 vdd_clock 0 clock_buffer

* A lane phase net is 640 fF, what the clock buffer was sized for: ph k is ph_a of 12
* generators (9.5 fF each at typical) and ph_b of another 12 (28.6 fF each), plus the clock
* pins of three retimers (44 fF) and 150 fF of wire. Those add up to 651 fF.
* Here each phase is ph_a of one generator and ph_b of another, and the capacitor is the rest.
Cphase0 ph0 0 {640f - 9.5f - 28.6f}
Cphase1 ph1 0 {640f - 9.5f - 28.6f}
Cphase2 ph2 0 {640f - 9.5f - 28.6f}
Cphase3 ph3 0 {640f - 9.5f - 28.6f}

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

Vsense_drv vdrv vdrv_pin 0
Xpulse0 d0 d_b0 ph0 ph1 down_n0 down_p0 vdrv_pin vdd_dut 0 pulse_generator
Xpulse1 d1 d_b1 ph1 ph2 down_n1 down_p1 vdrv_pin vdd_dut 0 pulse_generator
Xpulse2 d2 d_b2 ph2 ph3 down_n2 down_p2 vdrv_pin vdd_dut 0 pulse_generator
Xpulse3 d3 d_b3 ph3 ph0 down_n3 down_p3 vdrv_pin vdd_dut 0 pulse_generator

* each pulse node drives one MUX gate through its wire
Cwire_n0 down_n0 0 {pulse_wire}
Cwire_p0 down_p0 0 {pulse_wire}
Cwire_n1 down_n1 0 {pulse_wire}
Cwire_p1 down_p1 0 {pulse_wire}
Cwire_n2 down_n2 0 {pulse_wire}
Cwire_p2 down_p2 0 {pulse_wire}
Cwire_n3 down_n3 0 {pulse_wire}
Cwire_p3 down_p3 0 {pulse_wire}
Xmux_n0 sense_n down_n0 0 0 sg13_lv_nmos w={mux_w} l={mux_l} ng={mux_ng} m=1
Xmux_p0 sense_p down_p0 0 0 sg13_lv_nmos w={mux_w} l={mux_l} ng={mux_ng} m=1
Xmux_n1 sense_n down_n1 0 0 sg13_lv_nmos w={mux_w} l={mux_l} ng={mux_ng} m=1
Xmux_p1 sense_p down_p1 0 0 sg13_lv_nmos w={mux_w} l={mux_l} ng={mux_ng} m=1
Xmux_n2 sense_n down_n2 0 0 sg13_lv_nmos w={mux_w} l={mux_l} ng={mux_ng} m=1
Xmux_p2 sense_p down_p2 0 0 sg13_lv_nmos w={mux_w} l={mux_l} ng={mux_ng} m=1
Xmux_n3 sense_n down_n3 0 0 sg13_lv_nmos w={mux_w} l={mux_l} ng={mux_ng} m=1
Xmux_p3 sense_p down_p3 0 0 sg13_lv_nmos w={mux_w} l={mux_l} ng={mux_ng} m=1

* One segment's share of the driver loads: 12 x 51 ohm per side and 12 x 100 ohm across,
* so that the drains sit at the lane's levels with every segment on the same data.
Vsense_n out_n sense_n 0
Vsense_p out_p sense_p 0
Rload_n vdd_bench out_n 612
Rload_p vdd_bench out_p 612
Racross out_p out_n 1200

.tran 1p 15.2n

.control
set num_threads=1
run

* steady part, 26 UI from 4.0 ns
let supply = v(vdd_dut)[0]
let total = i(Vsense_n) + i(Vsense_p)
meas tran peak max total from=4.0n to=14.4n > /dev/null
meas tran trough min total from=4.0n to=14.4n > /dev/null
meas tran mean avg total from=4.0n to=14.4n > /dev/null
meas tran charge_vdd integ i(Vdut) from=4.0n to=14.4n > /dev/null
meas tran charge_drv integ i(Vsense_drv) from=4.0n to=14.4n > /dev/null
meas tran vdrv_mean avg v(vdrv_pin) from=4.0n to=14.4n > /dev/null

* gate voltage where one pulse hands over to the next, as the lowest point of the higher of
* the two gates after the clock edge: 1 to 1 on down_n (UI 14 to 15, ph3), 0 to 0 on down_p
* (UI 24 to 25, ph1)
let half = supply/2
meas tran edge_n when v(ph3)=$&half rise=4 > /dev/null
meas tran edge_p when v(ph1)=$&half rise=7 > /dev/null
let end_n = edge_n + 350p
let end_p = edge_p + 350p
let upper_n = v(down_n2)*(v(down_n2) ge v(down_n3)) + v(down_n3)*(v(down_n2) lt v(down_n3))
let upper_p = v(down_p0)*(v(down_p0) ge v(down_p1)) + v(down_p1)*(v(down_p0) lt v(down_p1))
meas tran cross_n min upper_n from=$&edge_n to=$&end_n > /dev/null
meas tran cross_p min upper_p from=$&edge_p to=$&end_p > /dev/null

let i_seg_ma = mean*1e3
let ripple_fraction = (peak - trough)/mean
let handover_v = cross_n*(cross_n le cross_p) + cross_p*(cross_n gt cross_p)
let vdd_fc_per_ui = -charge_vdd/26*1e15
let vdrv_fc_per_ui = charge_drv/26*1e15
let lane_pj_per_bit = 12*(vdd_fc_per_ui + vdrv_fc_per_ui)*1e-3*supply
echo "vdrv_v = $&vdrv_mean"
echo "i_seg_ma = $&i_seg_ma"
echo "ripple_fraction = $&ripple_fraction"
echo "handover_v = $&handover_v"
echo "vdd_fc_per_ui = $&vdd_fc_per_ui"
echo "vdrv_fc_per_ui = $&vdrv_fc_per_ui"
echo "lane_pj_per_bit = $&lane_pj_per_bit"

* ngspice -b would run the transient a second time after this script, so stop here
rusage time
quit
.endc

.end
