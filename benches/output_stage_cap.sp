output stage: capacitance of out_p at 1.25 GHz with the out_p MUX devices on

* A node named vdd on an instance line turned into a node "{vdd}" in the run deck, which left
* the loads and pull-ups floating, so the supply node is named supply.

* gate level of an open pulse window (vdrv at its typical running point)
Vsupply supply 0 {vdd}
Vgate_on gate_on 0 0.85
Vgate_off gate_off 0 0

* out_p at the nominal low output level, out_n held at the high level
Vprobe out_p 0 DC {vdd-0.35} AC 1
Vhigh out_n 0 {vdd-0.05}

* pu_code 0, the code the calibration finds at every corner, leaves the pull-ups off
Vpull pull 0 {vdd}

* down_n[47:0] off, down_p[47:0] on
Xstage gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off
+ gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off
+ gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off
+ gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off
+ gate_off gate_off gate_off gate_off gate_off gate_on gate_on gate_on gate_on gate_on gate_on
+ gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on
+ gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on
+ gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on
+ gate_on gate_on gate_on gate_on gate_on gate_on pull pull pull pull pull out_p out_n supply 0
+ output_stage

.control
ac lin 1 1.25e9 1.25e9
let out_cap = -imag(i(vprobe)) / (2 * pi * 1.25e9) * 1e15
echo "out_cap_ff = $&out_cap"
.endc
.end
