clock_buffer: one 625 MHz phase into its full load

* supplies: the kit buffer stands for the PLL driver and sits on the bench supply
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* clock, as in the lane
vclock source 0 pulse(0 {vdd} 0.4n 60p 60p 0.74n 1.6n)
xdriver in source bench 0 sg13g2_buf_4
xdut in out vdd 0 clock_buffer
cload out 0 640f

.tran 1p 5.3n

.control
set num_threads=1
run

* third cycle, from 3.5 ns to 5.1 ns
let supply = v(vdd)[0]
let low = 0.2 * supply
let mid = 0.5 * supply
let high = 0.8 * supply
meas tran rise20 when v(out)=$&low rise=1 from=3.5n > /dev/null
meas tran rise80 when v(out)=$&high rise=1 from=3.5n > /dev/null
meas tran fall80 when v(out)=$&high fall=1 from=3.5n > /dev/null
meas tran fall20 when v(out)=$&low fall=1 from=3.5n > /dev/null
meas tran delay_up trig v(in) val=$&mid rise=1 td=3.5n targ v(out) val=$&mid rise=1 td=3.5n > /dev/null
meas tran delay_down trig v(in) val=$&mid fall=1 td=3.5n targ v(out) val=$&mid fall=1 td=3.5n > /dev/null
meas tran charge integ i(vdd) from=3.5n to=5.1n > /dev/null

let rise_ps = (rise80 - rise20) * 1e12
let fall_ps = (fall20 - fall80) * 1e12
let delay_ps = (delay_up + delay_down) * 0.5e12
let energy_pj = -charge * supply * 1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "energy_pj = $&energy_pj"
.endc

.end
