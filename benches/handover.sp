two adjacent pulse_generators of one segment handing the MUX current over

* MUX device as drawn in the output stage, and the pulse-node wire of the lane
.param mux_w=7u mux_ng=4 mux_l=0.4u
.param pulse_wire=10f

* sheet resistance of rppd as a node voltage, printed so that a crossed case shows which one it ran
Vsheet sheet 0 {rsh_rppd}

* supplies: bench buffers, clock buffers, driver bias and the generators each on their own source
Vbench vdd_bench 0 {vdd}
Vclock vdd_clock 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vdut vdd_dut 0 {vdd}

* vdrv from the driver bias cell, with the lane's vdrv wire
Xbias vdrv vdd_bias 0 driver_bias
Cwire_drv vdrv 0 300f

* phases 0 to 2, UI 400 ps. Generator 0 (ph_a ph0, ph_b ph1) opens window m at 1.6 ns + m * 1.6 ns,
* and generator 1 (ph_a ph1, ph_b ph2) opens its window m one UI later, on the edge that closes
* window m of generator 0.
Vclock0 clock0 0 PULSE(0 {vdd} 1.6n 60p 60p 740p 1.6n)
Vclock1 clock1 0 PULSE(0 {vdd} 2.0n 60p 60p 740p 1.6n)
Vclock2 clock2 0 PULSE(0 {vdd} 2.4n 60p 60p 740p 1.6n)
Xsource0 buffered0 clock0 vdd_bench 0 sg13g2_buf_4
Xsource1 buffered1 clock1 vdd_bench 0 sg13g2_buf_4
Xsource2 buffered2 clock2 vdd_bench 0 sg13g2_buf_4
Xbuffer0 buffered0 ph0 vdd_clock 0 clock_buffer
Xbuffer1 buffered1 ph1 vdd_clock 0 clock_buffer
Xbuffer2 buffered2 ph2 vdd_clock 0 clock_buffer

* A lane phase net is 640 fF: ph_a of 12 generators (9.5 fF each at typical), ph_b of another 12
* (28.6 fF each), three retimers' clock pins and wire. The capacitor is what the generators
* here leave of it.
Cphase0 ph0 0 {640f - 9.5f}
Cphase1 ph1 0 {640f - 28.6f - 9.5f}
Cphase2 ph2 0 {640f - 28.6f}

* Bits of windows 0 to 4, each set 2 UI before its window: 1 1 1 0 0 on generator 0 and
* 1 1 0 0 1 on generator 1. The closing edge of window m then hands over p to p (m = 1),
* p to n (m = 2), n to n (m = 3) and n to p (m = 4).
Vdata0 data0 0 PWL(0 {vdd} 5.7n {vdd} 5.76n 0)
Vdata_b0 data_b0 0 PWL(0 0 5.7n 0 5.76n {vdd})
Vdata1 data1 0 PWL(0 {vdd} 4.5n {vdd} 4.56n 0 7.7n 0 7.76n {vdd})
Vdata_b1 data_b1 0 PWL(0 0 4.5n 0 4.56n {vdd} 7.7n {vdd} 7.76n 0)
Xdrive0 d0 data0 vdd_bench 0 sg13g2_buf_4
Xdrive_b0 d_b0 data_b0 vdd_bench 0 sg13g2_buf_4
Xdrive1 d1 data1 vdd_bench 0 sg13g2_buf_4
Xdrive_b1 d_b1 data_b1 vdd_bench 0 sg13g2_buf_4
Cwire_d0 d0 0 10f
Cwire_d_b0 d_b0 0 10f
Cwire_d1 d1 0 10f
Cwire_d_b1 d_b1 0 10f

Vsense_drv vdrv vdrv_pin 0
Xpulse0 d0 d_b0 ph0 ph1 p0 n0 vdrv_pin vdd_dut 0 pulse_generator
Xpulse1 d1 d_b1 ph1 ph2 p1 n1 vdrv_pin vdd_dut 0 pulse_generator

* loads: one MUX device and its wire on each output, drain at the nominal low output level
Cwire_p0 p0 0 {pulse_wire}
Cwire_n0 n0 0 {pulse_wire}
Cwire_p1 p1 0 {pulse_wire}
Cwire_n1 n1 0 {pulse_wire}
Vdrain_p0 drain_p0 0 {vdd-0.35}
Vdrain_n0 drain_n0 0 {vdd-0.35}
Vdrain_p1 drain_p1 0 {vdd-0.35}
Vdrain_n1 drain_n1 0 {vdd-0.35}
Xmux_p0 drain_p0 p0 0 0 sg13_lv_nmos w={mux_w} l={mux_l} ng={mux_ng} m=1
Xmux_n0 drain_n0 n0 0 0 sg13_lv_nmos w={mux_w} l={mux_l} ng={mux_ng} m=1
Xmux_p1 drain_p1 p1 0 0 sg13_lv_nmos w={mux_w} l={mux_l} ng={mux_ng} m=1
Xmux_n1 drain_n1 n1 0 0 sg13_lv_nmos w={mux_w} l={mux_l} ng={mux_ng} m=1

.tran 1p 9.2n

.control
set num_threads=1
run

* Each handover is judged from the middle of the outgoing pulse to the middle of the incoming one,
* taken as 200 ps (half a UI) after the pulse node crosses half of vdrv on its way up. The on
* current is the mean summed current over the middle 200 ps of both pulses, and the summed
* current is that of all four MUX devices.
let supply = v(vdd_dut)[0]
let half = supply/2
meas tran top avg v(vdrv_pin) from=3.2n to=8.8n > /dev/null
let half_top = top/2
let current_p0 = -i(Vdrain_p0)
let current_n0 = -i(Vdrain_n0)
let current_p1 = -i(Vdrain_p1)
let current_n1 = -i(Vdrain_n1)
let total = current_p0 + current_n0 + current_p1 + current_n1

* p0 to p1 on the closing edge of window 1
meas tran edge_a when v(ph1)=$&half rise=2 > /dev/null
let look_a = edge_a - 400p
meas tran up_out_a when v(p0)=$&half_top rise=1 td=$&look_a > /dev/null
meas tran up_in_a when v(p1)=$&half_top rise=1 td=$&edge_a > /dev/null
let from_a = up_out_a + 200p
let to_a = up_in_a + 200p
let on_out_from_a = up_out_a + 100p
let on_out_to_a = up_out_a + 300p
let on_in_from_a = up_in_a + 100p
let on_in_to_a = up_in_a + 300p
meas tran on_out_a avg total from=$&on_out_from_a to=$&on_out_to_a > /dev/null
meas tran on_in_a avg total from=$&on_in_from_a to=$&on_in_to_a > /dev/null
let on_a = (on_out_a + on_in_a)/2
let ratio_a = total/on_a
let under_a = ratio_a lt 0.9
let difference_a = current_p0 - current_p1
meas tran low_a min ratio_a from=$&from_a to=$&to_a > /dev/null
meas tran high_a max ratio_a from=$&from_a to=$&to_a > /dev/null
meas tran under_time_a integ under_a from=$&from_a to=$&to_a > /dev/null
meas tran cross_time_a when difference_a=0 fall=1 td=$&edge_a > /dev/null
meas tran cross_current_a find current_p0 at=$&cross_time_a > /dev/null

* p0 to n1 on the closing edge of window 2
meas tran edge_b when v(ph1)=$&half rise=3 > /dev/null
let look_b = edge_b - 400p
meas tran up_out_b when v(p0)=$&half_top rise=1 td=$&look_b > /dev/null
meas tran up_in_b when v(n1)=$&half_top rise=1 td=$&edge_b > /dev/null
let from_b = up_out_b + 200p
let to_b = up_in_b + 200p
let on_out_from_b = up_out_b + 100p
let on_out_to_b = up_out_b + 300p
let on_in_from_b = up_in_b + 100p
let on_in_to_b = up_in_b + 300p
meas tran on_out_b avg total from=$&on_out_from_b to=$&on_out_to_b > /dev/null
meas tran on_in_b avg total from=$&on_in_from_b to=$&on_in_to_b > /dev/null
let on_b = (on_out_b + on_in_b)/2
let ratio_b = total/on_b
let under_b = ratio_b lt 0.9
let difference_b = current_p0 - current_n1
meas tran low_b min ratio_b from=$&from_b to=$&to_b > /dev/null
meas tran high_b max ratio_b from=$&from_b to=$&to_b > /dev/null
meas tran under_time_b integ under_b from=$&from_b to=$&to_b > /dev/null
meas tran cross_time_b when difference_b=0 fall=1 td=$&edge_b > /dev/null
meas tran cross_current_b find current_p0 at=$&cross_time_b > /dev/null

* n0 to n1 on the closing edge of window 3
meas tran edge_c when v(ph1)=$&half rise=4 > /dev/null
let look_c = edge_c - 400p
meas tran up_out_c when v(n0)=$&half_top rise=1 td=$&look_c > /dev/null
meas tran up_in_c when v(n1)=$&half_top rise=1 td=$&edge_c > /dev/null
let from_c = up_out_c + 200p
let to_c = up_in_c + 200p
let on_out_from_c = up_out_c + 100p
let on_out_to_c = up_out_c + 300p
let on_in_from_c = up_in_c + 100p
let on_in_to_c = up_in_c + 300p
meas tran on_out_c avg total from=$&on_out_from_c to=$&on_out_to_c > /dev/null
meas tran on_in_c avg total from=$&on_in_from_c to=$&on_in_to_c > /dev/null
let on_c = (on_out_c + on_in_c)/2
let ratio_c = total/on_c
let under_c = ratio_c lt 0.9
let difference_c = current_n0 - current_n1
meas tran low_c min ratio_c from=$&from_c to=$&to_c > /dev/null
meas tran high_c max ratio_c from=$&from_c to=$&to_c > /dev/null
meas tran under_time_c integ under_c from=$&from_c to=$&to_c > /dev/null
meas tran cross_time_c when difference_c=0 fall=1 td=$&edge_c > /dev/null
meas tran cross_current_c find current_n0 at=$&cross_time_c > /dev/null

* n0 to p1 on the closing edge of window 4
meas tran edge_d when v(ph1)=$&half rise=5 > /dev/null
let look_d = edge_d - 400p
meas tran up_out_d when v(n0)=$&half_top rise=1 td=$&look_d > /dev/null
meas tran up_in_d when v(p1)=$&half_top rise=1 td=$&edge_d > /dev/null
let from_d = up_out_d + 200p
let to_d = up_in_d + 200p
let on_out_from_d = up_out_d + 100p
let on_out_to_d = up_out_d + 300p
let on_in_from_d = up_in_d + 100p
let on_in_to_d = up_in_d + 300p
meas tran on_out_d avg total from=$&on_out_from_d to=$&on_out_to_d > /dev/null
meas tran on_in_d avg total from=$&on_in_from_d to=$&on_in_to_d > /dev/null
let on_d = (on_out_d + on_in_d)/2
let ratio_d = total/on_d
let under_d = ratio_d lt 0.9
let difference_d = current_n0 - current_p1
meas tran low_d min ratio_d from=$&from_d to=$&to_d > /dev/null
meas tran high_d max ratio_d from=$&from_d to=$&to_d > /dev/null
meas tran under_time_d integ under_d from=$&from_d to=$&to_d > /dev/null
meas tran cross_time_d when difference_d=0 fall=1 td=$&edge_d > /dev/null
meas tran cross_current_d find current_n0 at=$&cross_time_d > /dev/null

* pulse nodes around the closing edge of window 1: the outgoing node's peak and the incoming
* node's level on the edge and its lowest point after it
let kick_to = edge_a + 150p
meas tran outgoing_level find v(p0) at=$&edge_a > /dev/null
meas tran outgoing_peak max v(p0) from=$&edge_a to=$&kick_to > /dev/null
meas tran incoming_level find v(p1) at=$&edge_a > /dev/null
meas tran incoming_dip min v(p1) from=$&edge_a to=$&kick_to > /dev/null

* worst of the four, from the vectors themselves so that a failed measure leaves no figure
let low_ab = low_a*(low_a le low_b) + low_b*(low_a gt low_b)
let low_cd = low_c*(low_c le low_d) + low_d*(low_c gt low_d)
let sum_min = low_ab*(low_ab le low_cd) + low_cd*(low_ab gt low_cd)
let high_ab = high_a*(high_a ge high_b) + high_b*(high_a lt high_b)
let high_cd = high_c*(high_c ge high_d) + high_d*(high_c lt high_d)
let sum_max = high_ab*(high_ab ge high_cd) + high_cd*(high_ab lt high_cd)
let on_ma = on_a*1e3
let p_to_p_cross = cross_current_a/on_a
let p_to_n_cross = cross_current_b/on_b
let n_to_n_cross = cross_current_c/on_c
let n_to_p_cross = cross_current_d/on_d
let p_to_p_under_ps = under_time_a*1e12
let p_to_n_under_ps = under_time_b*1e12
let n_to_n_under_ps = under_time_c*1e12
let n_to_p_under_ps = under_time_d*1e12
echo "vdrv_v = $&top"
echo "on_ma = $&on_ma"
echo "p_to_p_min = $&low_a"
echo "p_to_p_max = $&high_a"
echo "p_to_p_cross = $&p_to_p_cross"
echo "p_to_p_under_ps = $&p_to_p_under_ps"
echo "p_to_n_min = $&low_b"
echo "p_to_n_max = $&high_b"
echo "p_to_n_cross = $&p_to_n_cross"
echo "p_to_n_under_ps = $&p_to_n_under_ps"
echo "n_to_n_min = $&low_c"
echo "n_to_n_max = $&high_c"
echo "n_to_n_cross = $&n_to_n_cross"
echo "n_to_n_under_ps = $&n_to_n_under_ps"
echo "n_to_p_min = $&low_d"
echo "n_to_p_max = $&high_d"
echo "n_to_p_cross = $&n_to_p_cross"
echo "n_to_p_under_ps = $&n_to_p_under_ps"
echo "sum_min = $&sum_min"
echo "sum_max = $&sum_max"
echo "outgoing_level_v = $&outgoing_level"
echo "outgoing_peak_v = $&outgoing_peak"
echo "incoming_level_v = $&incoming_level"
echo "incoming_dip_v = $&incoming_dip"
let sheet_ohm = v(sheet)[0]
echo "rppd_sheet_ohm = $&sheet_ohm"

* ngspice -b would run the transient a second time after this script, so stop here
rusage time
quit
.endc

.end
