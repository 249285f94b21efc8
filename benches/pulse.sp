pulse_generator into one MUX gate with lane clocks and a stepping data stream

* MUX device as drawn in the output stage, and the pulse-node wire of the lane
.param mux_w=7u mux_ng=4 mux_l=0.4u
.param pulse_wire=10f

* sheet resistance of rppd as a node voltage, printed so that a crossed case shows which one it ran
Vsheet sheet 0 {rsh_rppd}

* supplies: bench buffers, clock buffers, driver bias and the generator each on their own source
Vbench vdd_bench 0 {vdd}
Vclock vdd_clock 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vdut vdd_dut 0 {vdd}

* vdrv from the driver bias cell, with the lane's vdrv wire
Xbias vdrv vdd_bias 0 driver_bias
Cwire_drv vdrv 0 300f

* phases 0 and 1, UI 400 ps, window m of the generator opens at 1.6 ns + m * 1.6 ns
Vclock0 clock0 0 PULSE(0 {vdd} 1.6n 60p 60p 740p 1.6n)
Vclock1 clock1 0 PULSE(0 {vdd} 2.0n 60p 60p 740p 1.6n)
Xsource0 buffered0 clock0 vdd_bench 0 sg13g2_buf_4
Xsource1 buffered1 clock1 vdd_bench 0 sg13g2_buf_4
Xbuffer0 buffered0 ph0 vdd_clock 0 clock_buffer
Xbuffer1 buffered1 ph1 vdd_clock 0 clock_buffer

* A lane phase net is 640 fF, what the clock buffer was sized for: ph k is ph_a of 12
* generators (9.5 fF each at typical) and ph_b of another 12 (28.6 fF each), plus the clock
* pins of three retimers (44 fF) and 150 fF of wire. Those add up to 651 fF.
* The generator here is one of those pins, and the capacitor is the rest.
Cphase0 ph0 0 {640f - 9.5f}
Cphase1 ph1 0 {640f - 28.6f}

* data for windows 0 to 7: 1 0 1 1 0 0 1 0, each bit set 2 UI before its window
Vdata data 0 PWL(0 {vdd} 2.5n {vdd} 2.56n 0 4.1n 0 4.16n {vdd} 7.3n {vdd} 7.36n 0 10.5n 0 10.56n {vdd} 12.1n {vdd} 12.16n 0)
Vdata_b data_b 0 PWL(0 0 2.5n 0 2.56n {vdd} 4.1n {vdd} 4.16n 0 7.3n 0 7.36n {vdd} 10.5n {vdd} 10.56n 0 12.1n 0 12.16n {vdd})
Xdrive d data vdd_bench 0 sg13g2_buf_4
Xdrive_b d_b data_b vdd_bench 0 sg13g2_buf_4
Cwire_d d 0 10f
Cwire_d_b d_b 0 10f

* clock pin and vdrv currents sensed at the generator
Vsense_a ph0 ph_a_pin 0
Vsense_b ph1 ph_b_pin 0
Vsense_drv vdrv vdrv_pin 0
Xdut d d_b ph_a_pin ph_b_pin p n vdrv_pin vdd_dut 0 pulse_generator

* loads: one MUX device and its wire on each output, drain at the nominal low output level
Cwire_p p 0 {pulse_wire}
Cwire_n n 0 {pulse_wire}
Vdrain_p drain_p 0 {vdd-0.35}
Vdrain_n drain_n 0 {vdd-0.35}
Xmux_p drain_p p 0 0 sg13_lv_nmos w={mux_w} l={mux_l} ng={mux_ng} m=1
Xmux_n drain_n n 0 0 sg13_lv_nmos w={mux_w} l={mux_l} ng={mux_ng} m=1
Vreplica_gate replica_gate 0 0
Vreplica_drain replica_drain 0 {vdd-0.35}
Xreplica replica_drain replica_gate 0 0 sg13_lv_nmos w={mux_w} l={mux_l} ng={mux_ng} m=1

.tran 1p 14.4n

.control
set num_threads=1
run

* window 2 holds a 1 after a 0
let supply = v(vdd_dut)[0]
let half = supply/2
meas tran open_time when v(ph0)=$&half rise=3 > /dev/null
meas tran close_time when v(ph1)=$&half rise=3 > /dev/null
meas tran level find v(p) at=$&open_time > /dev/null
meas tran top avg v(vdrv_pin) from=$&open_time to=$&close_time > /dev/null

* rise is taken from the precharge level, fall over the full swing, both against vdrv
let rise_low = level + 0.2*(top - level)
let rise_high = level + 0.8*(top - level)
let fall_high = 0.8*top
let fall_low = 0.2*top
let half_top = top/2
meas tran half_up when v(p)=$&half_top rise=1 from=$&open_time > /dev/null
meas tran rise_time trig v(p) val=$&rise_low rise=1 td=$&open_time targ v(p) val=$&rise_high rise=1 td=$&open_time > /dev/null
meas tran fall_time trig v(p) val=$&fall_high fall=1 td=$&half_up targ v(p) val=$&fall_low fall=1 td=$&half_up > /dev/null
meas tran width trig v(p) val=$&half_top rise=1 td=$&open_time targ v(p) val=$&half_top fall=1 td=$&half_up > /dev/null
meas tran rise_delay trig v(ph0) val=$&half rise=3 targ v(p) val=$&half_top rise=1 td=$&open_time > /dev/null
meas tran fall_delay trig v(ph1) val=$&half rise=3 targ v(p) val=$&half_top fall=1 td=$&half_up > /dev/null

* n must stay low through the 4 UI around window 2
let idle_from = open_time - 800p
let idle_to = open_time + 800p
meas tran idle_peak max v(n) from=$&idle_from to=$&idle_to > /dev/null

* on current across the middle of the window
let on_from = half_up + 100p
let on_to = half_up + width - 100p
meas tran on_current avg i(Vdrain_p) from=$&on_from to=$&on_to > /dev/null

* pre-cursor: MUX charge in the UI before the window against the charge in the pulse
let pre_from = open_time - 400p
meas tran pre_charge integ i(Vdrain_p) from=$&pre_from to=$&open_time > /dev/null
let main_to = half_up + width
meas tran main_charge integ i(Vdrain_p) from=$&half_up to=$&main_to > /dev/null

* clock load as charge taken on one rising edge of each phase
let edge_a_from = open_time - 150p
let edge_a_to = open_time + 250p
let edge_b_from = close_time - 150p
let edge_b_to = close_time + 250p
meas tran charge_a integ i(Vsense_a) from=$&edge_a_from to=$&edge_a_to > /dev/null
meas tran charge_b integ i(Vsense_b) from=$&edge_b_from to=$&edge_b_to > /dev/null

* generator charge over windows 2 to 7, 24 UI, from vdd and from vdrv
meas tran charge_vdd integ i(Vdut) from=4.0n to=13.6n > /dev/null
meas tran charge_drv integ i(Vsense_drv) from=4.0n to=13.6n > /dev/null

let rise_ps = rise_time*1e12
let fall_ps = fall_time*1e12
let rise_delay_ps = rise_delay*1e12
let fall_delay_ps = fall_delay*1e12
let lead_ps = fall_delay_ps - rise_delay_ps
let width_ui = width/400p
let on_current_ma = -on_current*1e3
let precursor_fraction = pre_charge/main_charge
let vdd_fc_per_ui = -charge_vdd/24*1e15
let vdrv_fc_per_ui = charge_drv/24*1e15
let lane_pj_per_bit = 48*(vdd_fc_per_ui + vdrv_fc_per_ui)*1e-3*supply
let ph_a_load_ff = charge_a/supply*1e15
let ph_b_load_ff = charge_b/supply*1e15
echo "vdrv_v = $&top"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "rise_delay_ps = $&rise_delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
echo "lead_ps = $&lead_ps"
echo "width_ui = $&width_ui"
echo "precharge_v = $&level"
echo "idle_peak_v = $&idle_peak"
echo "on_current_ma = $&on_current_ma"
echo "precursor_fraction = $&precursor_fraction"
echo "vdd_fc_per_ui = $&vdd_fc_per_ui"
echo "vdrv_fc_per_ui = $&vdrv_fc_per_ui"
echo "lane_pj_per_bit = $&lane_pj_per_bit"
echo "ph_a_load_ff = $&ph_a_load_ff"
echo "ph_b_load_ff = $&ph_b_load_ff"
let sheet_ohm = v(sheet)[0]
echo "rppd_sheet_ohm = $&sheet_ohm"

* off-state current: a copy of the MUX device held at the precharge level, against the
* same copy at the top of the pulse, so that the ramp's feedthrough is left out
set level_value = "$&level"
set top_value = "$&top"
alter Vreplica_gate dc = $level_value
op
let off_current = -i(Vreplica_drain)
set off_value = "$&off_current"
alter Vreplica_gate dc = $top_value
op
let off_fraction = $off_value/(-i(Vreplica_drain))
echo "off_fraction = $&off_fraction"

* ngspice -b would run the transient a second time after this script, so stop here
rusage time
quit
.endc

.end
