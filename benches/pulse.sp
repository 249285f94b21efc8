pulse_generator into one MUX gate with lane clocks and a stepping data stream

* supplies, generator on its own source so that its charge can be read
Vbench vdd_bench 0 {vdd}
Vdut vdd_dut 0 {vdd}

* stand-in for clock_buffer, 20 to 80 % edges of about 40 ps into 300 fF at typical
.subckt clock_stand_in in out vdd vss
XP1 mid in vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
XN1 mid in vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XP2 out mid vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8
XN2 out mid vss vss sg13_lv_nmos w=24u l=0.13u ng=4
.ends

* phases 0 and 1, UI 400 ps, window m of the generator opens at 1.6 ns + m * 1.6 ns
Vclock0 clock0 0 PULSE(0 {vdd} 1.6n 60p 60p 740p 1.6n)
Vclock1 clock1 0 PULSE(0 {vdd} 2.0n 60p 60p 740p 1.6n)
Xsource0 buffered0 clock0 vdd_bench 0 sg13g2_buf_4
Xsource1 buffered1 clock1 vdd_bench 0 sg13g2_buf_4
Xtree0 buffered0 ph0 vdd_bench 0 clock_stand_in
Xtree1 buffered1 ph1 vdd_bench 0 clock_stand_in
Cphase0 ph0 0 300f
Cphase1 ph1 0 300f

* data for windows 0 to 7: 1 0 1 1 0 0 1 0, each bit set 2 UI before its window
Vdata data 0 PWL(0 {vdd} 2.5n {vdd} 2.56n 0 4.1n 0 4.16n {vdd} 7.3n {vdd} 7.36n 0 10.5n 0 10.56n {vdd} 12.1n {vdd} 12.16n 0)
Vdata_b data_b 0 PWL(0 0 2.5n 0 2.56n {vdd} 4.1n {vdd} 4.16n 0 7.3n 0 7.36n {vdd} 10.5n {vdd} 10.56n 0 12.1n 0 12.16n {vdd})
Xdrive d data vdd_bench 0 sg13g2_buf_4
Xdrive_b d_b data_b vdd_bench 0 sg13g2_buf_4
Cwire_d d 0 10f
Cwire_d_b d_b 0 10f

* phase current sensed at the generator pins for its clock load
Vsense_a ph0 ph_a_pin 0
Vsense_b ph1 ph_b_pin 0
Xdut d d_b ph_a_pin ph_b_pin p n vdd_dut 0 pulse_generator

* loads, one MUX gate and its wire on each output
Cwire_p p 0 10f
Cwire_n n 0 10f
Vdrain drain 0 0.85
Xmux_p drain p 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1
Xmux_n drain n 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1

* replica of the MUX device, biased after the transient for the off-state fraction
Vreplica_gate replica_gate 0 0
Vreplica_drain replica_drain 0 0.85
Xreplica replica_drain replica_gate 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1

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

* rise is taken from the precharge level, fall over the full swing
let rise_low = level + 0.2*(supply - level)
let rise_high = level + 0.8*(supply - level)
let fall_high = 0.8*supply
let fall_low = 0.2*supply
meas tran rise_start when v(p)=$&rise_low rise=1 from=$&open_time > /dev/null
meas tran rise_end when v(p)=$&rise_high rise=1 from=$&open_time > /dev/null
meas tran fall_start when v(p)=$&fall_high fall=1 from=$&rise_end > /dev/null
meas tran fall_end when v(p)=$&fall_low fall=1 from=$&fall_start > /dev/null
meas tran half_up when v(p)=$&half rise=1 from=$&open_time > /dev/null
meas tran half_down when v(p)=$&half fall=1 from=$&half_up > /dev/null

* n must stay low through the 4 UI around window 2
let idle_from = open_time - 800p
let idle_to = open_time + 800p
meas tran idle_peak max v(n) from=$&idle_from to=$&idle_to > /dev/null

* clock load as charge taken on one rising edge of each phase
let edge_a_from = open_time - 150p
let edge_a_to = open_time + 250p
let edge_b_from = close_time - 150p
let edge_b_to = close_time + 250p
meas tran charge_a integ i(Vsense_a) from=$&edge_a_from to=$&edge_a_to > /dev/null
meas tran charge_b integ i(Vsense_b) from=$&edge_b_from to=$&edge_b_to > /dev/null

* generator charge over windows 2 to 7, 24 bits
meas tran charge integ i(Vdut) from=4.0n to=13.6n > /dev/null

let rise_ps = (rise_end - rise_start)*1e12
let fall_ps = (fall_end - fall_start)*1e12
let width_ui = (half_down - half_up)/400p
let charge_fc = -charge/24*1e15
let energy_fj = charge_fc*supply
let ph_a_load = charge_a/supply*1e15
let ph_b_load = charge_b/supply*1e15
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "width_ui = $&width_ui"
echo "precharge_v = $&level"
echo "idle_peak_v = $&idle_peak"
echo "charge_fc_per_bit = $&charge_fc"
echo "energy_fj_per_bit = $&energy_fj"
echo "ph_a_load_ff = $&ph_a_load"
echo "ph_b_load_ff = $&ph_b_load"

* replica at the precharge level and at the top of the pulse
set precharge_value = "$&level"
set supply_value = "$&supply"
alter Vreplica_gate dc = $precharge_value
op
let off_current = -i(Vreplica_drain)
set off_value = "$&off_current"
alter Vreplica_gate dc = $supply_value
op
let on_current = -i(Vreplica_drain)
let off_fraction = $off_value/on_current
echo "off_fraction = $&off_fraction"
.endc

.end
