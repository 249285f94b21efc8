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
linearize v(in) v(out) v(vdd) i(vdd)
let step = time[1] - time[0]
let supply = v(vdd)[0]

* third cycle, from 3.5 ns to 5.1 ns
let first = floor((3.5n - time[0]) / step + 0.5)
let last = floor((5.1n - time[0]) / step + 0.5)
let size = last - first + 1
let t = time[first, last]
let later = t[1, size - 1]
let out = v(out)[first, last]
let in = v(in)[first, last]
let hits = 0

* crossing times, interpolated between samples
let level = 0.2 * supply
let up = (out[1, size - 1] gt level) * (out[0, size - 2] le level)
let down = (out[1, size - 1] lt level) * (out[0, size - 2] ge level)
let j = floor((vecmin(up * later + (1 - up)) - t[0]) / step + 0.5)
let rise20 = t[j] - step * (out[j] - level) / (out[j] - out[j - 1])
let j = floor((vecmin(down * later + (1 - down)) - t[0]) / step + 0.5)
let fall20 = t[j] - step * (out[j] - level) / (out[j] - out[j - 1])
let hits = hits + mean(up) * (size - 1) + mean(down) * (size - 1)

let level = 0.8 * supply
let up = (out[1, size - 1] gt level) * (out[0, size - 2] le level)
let down = (out[1, size - 1] lt level) * (out[0, size - 2] ge level)
let j = floor((vecmin(up * later + (1 - up)) - t[0]) / step + 0.5)
let rise80 = t[j] - step * (out[j] - level) / (out[j] - out[j - 1])
let j = floor((vecmin(down * later + (1 - down)) - t[0]) / step + 0.5)
let fall80 = t[j] - step * (out[j] - level) / (out[j] - out[j - 1])
let hits = hits + mean(up) * (size - 1) + mean(down) * (size - 1)

let level = 0.5 * supply
let up = (out[1, size - 1] gt level) * (out[0, size - 2] le level)
let down = (out[1, size - 1] lt level) * (out[0, size - 2] ge level)
let j = floor((vecmin(up * later + (1 - up)) - t[0]) / step + 0.5)
let out_rise = t[j] - step * (out[j] - level) / (out[j] - out[j - 1])
let j = floor((vecmin(down * later + (1 - down)) - t[0]) / step + 0.5)
let out_fall = t[j] - step * (out[j] - level) / (out[j] - out[j - 1])
let hits = hits + mean(up) * (size - 1) + mean(down) * (size - 1)
let up = (in[1, size - 1] gt level) * (in[0, size - 2] le level)
let down = (in[1, size - 1] lt level) * (in[0, size - 2] ge level)
let j = floor((vecmin(up * later + (1 - up)) - t[0]) / step + 0.5)
let in_rise = t[j] - step * (in[j] - level) / (in[j] - in[j - 1])
let j = floor((vecmin(down * later + (1 - down)) - t[0]) / step + 0.5)
let in_fall = t[j] - step * (in[j] - level) / (in[j] - in[j - 1])
let hits = hits + mean(up) * (size - 1) + mean(down) * (size - 1)

* exactly one clean edge of each kind at each level, or no figures
if abs(hits - 8) < 0.01
  let rise_ps = (rise80 - rise20) * 1e12
  let fall_ps = (fall20 - fall80) * 1e12
  let delay_ps = (out_rise - in_rise + out_fall - in_fall) * 0.5e12
  let energy_pj = -mean(i(vdd)[first + 1, last]) * 1.6n * supply * 1e12
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "delay_ps = $&delay_ps"
  echo "energy_pj = $&energy_pj"
else
  echo "clock_buffer: output edges not found in the measured cycle"
end
.endc

.end
