clock_buffer: one 625 MHz phase into its full load

* supplies: the kit buffer stands for the PLL driver and sits on the bench supply
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* clock, as in the lane
vclock source 0 pulse(0 {vdd} 0.4n 60p 60p 0.74n 1.6n)
xdriver in source bench 0 sg13g2_buf_4
xdut in out vdd 0 clock_buffer
* the full phase net, as in the lane
cload out 0 640f

.tran 1p 5.3n

* third cycle, from 3.5 ns to 5.1 ns
.meas tran rise20 when v(out)={0.2*vdd} rise=1 from=3.5n
.meas tran rise80 when v(out)={0.8*vdd} rise=1 from=3.5n
.meas tran fall80 when v(out)={0.8*vdd} fall=1 from=3.5n
.meas tran fall20 when v(out)={0.2*vdd} fall=1 from=3.5n
.meas tran delay_up trig v(in) val={vdd/2} rise=1 td=3.5n targ v(out) val={vdd/2} rise=1 td=3.5n
.meas tran delay_down trig v(in) val={vdd/2} fall=1 td=3.5n targ v(out) val={vdd/2} fall=1 td=3.5n
.meas tran charge integ i(vdd) from=3.5n to=5.1n

.meas tran rise_ps param='(rise80 - rise20) * 1e12'
.meas tran fall_ps param='(fall20 - fall80) * 1e12'
.meas tran delay_ps param='(delay_up + delay_down) * 0.5e12'
.meas tran energy_pj param='-charge * vdd * 1e12'

* The measures run once, after the analysis. A run command here would simulate twice.
.control
set num_threads=1
rusage time
.endc
.end
