output stage DC levels, segment current and near-end swing

* IP supply
vsup supply 0 {vdd}

* driver bias; the gate buffers run from vdrv and stand in for the pulse generators' output devices
xbias vdrv supply 0 driver_bias
cw_vdrv vdrv 0 300f

* MUX current sense
vsense vss_dut 0 0

* phase-0 devices driven, the other 72 gates grounded
Xdut
+ 0 0 0 dn44 0 0 0 dn40 0 0 0 dn36 0 0 0 dn32 0 0 0 dn28 0 0 0 dn24
+ 0 0 0 dn20 0 0 0 dn16 0 0 0 dn12 0 0 0 dn8 0 0 0 dn4 0 0 0 dn0
+ 0 0 0 dp44 0 0 0 dp40 0 0 0 dp36 0 0 0 dp32 0 0 0 dp28 0 0 0 dp24
+ 0 0 0 dp20 0 0 0 dp16 0 0 0 dp12 0 0 0 dp8 0 0 0 dp4 0 0 0 dp0
+ pu_g4 pu_g3 pu_g2 pu_g1 pu_g0 out_p out_n supply vss_dut output_stage

* data high sends 1 on every segment
vdata data 0 {vdd}
vdata_b data_b 0 0
Xbn0 dn0 data vdrv 0 sg13g2_buf_4
Xbn4 dn4 data vdrv 0 sg13g2_buf_4
Xbn8 dn8 data vdrv 0 sg13g2_buf_4
Xbn12 dn12 data vdrv 0 sg13g2_buf_4
Xbn16 dn16 data vdrv 0 sg13g2_buf_4
Xbn20 dn20 data vdrv 0 sg13g2_buf_4
Xbn24 dn24 data vdrv 0 sg13g2_buf_4
Xbn28 dn28 data vdrv 0 sg13g2_buf_4
Xbn32 dn32 data vdrv 0 sg13g2_buf_4
Xbn36 dn36 data vdrv 0 sg13g2_buf_4
Xbn40 dn40 data vdrv 0 sg13g2_buf_4
Xbn44 dn44 data vdrv 0 sg13g2_buf_4
Xbp0 dp0 data_b vdrv 0 sg13g2_buf_4
Xbp4 dp4 data_b vdrv 0 sg13g2_buf_4
Xbp8 dp8 data_b vdrv 0 sg13g2_buf_4
Xbp12 dp12 data_b vdrv 0 sg13g2_buf_4
Xbp16 dp16 data_b vdrv 0 sg13g2_buf_4
Xbp20 dp20 data_b vdrv 0 sg13g2_buf_4
Xbp24 dp24 data_b vdrv 0 sg13g2_buf_4
Xbp28 dp28 data_b vdrv 0 sg13g2_buf_4
Xbp32 dp32 data_b vdrv 0 sg13g2_buf_4
Xbp36 dp36 data_b vdrv 0 sg13g2_buf_4
Xbp40 dp40 data_b vdrv 0 sg13g2_buf_4
Xbp44 dp44 data_b vdrv 0 sg13g2_buf_4

* pull-up code, fixed through 10 kohm
.param pu_code=0
vc4 c4 0 {vdd*(floor(pu_code/16)-2*floor(pu_code/32))}
vc3 c3 0 {vdd*(floor(pu_code/8)-2*floor(pu_code/16))}
vc2 c2 0 {vdd*(floor(pu_code/4)-2*floor(pu_code/8))}
vc1 c1 0 {vdd*(floor(pu_code/2)-2*floor(pu_code/4))}
vc0 c0 0 {vdd*(pu_code-2*floor(pu_code/2))}
rc4 c4 code4 10k
rc3 c3 code3 10k
rc2 c2 code2 10k
rc1 c1 code1 10k
rc0 c0 code0 10k
Xbias code4 code3 code2 code1 code0 pu_g4 pu_g3 pu_g2 pu_g1 pu_g0 supply 0 pullup_bias

* pads, receiver and small-signal probes for the node capacitance
cpad_p out_p 0 200f
cpad_n out_n 0 200f
rrx out_p out_n 100
iprobe_p 0 out_p dc 0 ac 0
iprobe_n 0 out_n dc 0 ac 0

.control
* results kept across analyses
let vdd_level = 0
let vdrv_level = 0
let one_p = 0
let one_n = 0
let mux = 0
let idd = 0
let c_low = 0
let c_high = 0

* all segments send 1
op
let const.vdd_level = v(supply)
let const.vdrv_level = v(vdrv)
let const.one_p = v(out_p)
let const.one_n = v(out_n)
let const.mux = i(vsense)
let const.idd = -i(vsup)

* cell capacitance at each level, pads and receiver taken out
alter iprobe_n acmag = 1
ac lin 1 1e9 1e9
let const.c_low = imag((1 - (v(out_n) - v(out_p)) / 100) / v(out_n)) / (2 * pi * 1e9) - 200e-15
alter iprobe_n acmag = 0
alter iprobe_p acmag = 1
ac lin 1 1e9 1e9
let const.c_high = imag((1 - (v(out_p) - v(out_n)) / 100) / v(out_p)) / (2 * pi * 1e9) - 200e-15
alter iprobe_p acmag = 0

* all segments send 0
alter vdata dc = 0
alter vdata_b dc = $&const.vdd_level
op

let i_seg = 1e3 * const.mux / 12
let swing = 1e3 * ((const.one_p - const.one_n) - (v(out_p) - v(out_n)))
let idd_ma = 1e3 * const.idd
let c_cell = 1e15 * (const.c_low + const.c_high + abs(const.c_low - const.c_high)) / 2
echo "i_seg_ma = $&i_seg"
echo "vdrv_v = $&const.vdrv_level"
echo "swing_mvppd = $&swing"
echo "v_low = $&const.one_n"
echo "v_high = $&const.one_p"
echo "idd_ma = $&idd_ma"
echo "c_out_ff = $&c_cell"
rusage time
.endc
.end
