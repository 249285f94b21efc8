pad_esd small-signal capacitance at the pad

* one pad at mid-supply and one at each rail
vdd vdd 0 {vdd}
vmid pad_mid 0 dc {vdd/2} ac 1
vlow pad_low 0 dc 0 ac 1
vhigh pad_high 0 dc {vdd} ac 1
xmid pad_mid vdd 0 pad_esd
xlow pad_low vdd 0 pad_esd
xhigh pad_high vdd 0 pad_esd

.ac lin 1 100meg 100meg

.control
set num_threads=1
run
let omega = 2 * pi * 100e6
let cap_ff = -imag(i(vmid)) / omega * 1e15
let cap_low_ff = -imag(i(vlow)) / omega * 1e15
let cap_high_ff = -imag(i(vhigh)) / omega * 1e15
print cap_ff
print cap_low_ff
print cap_high_ff
rusage time
.endc
.end
