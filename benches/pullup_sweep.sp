pull-up code sweep of the output stage and its replica

* IP supply
vsup supply 0 {vdd}

* driver bias; the gate buffers run from vdrv and stand in for the pulse generators' output devices
xbias vdrv supply 0 driver_bias
cw_vdrv vdrv 0 300f

* lowest state, every segment sending 1
Xdut
+ 0 0 0 dn44 0 0 0 dn40 0 0 0 dn36 0 0 0 dn32 0 0 0 dn28 0 0 0 dn24
+ 0 0 0 dn20 0 0 0 dn16 0 0 0 dn12 0 0 0 dn8 0 0 0 dn4 0 0 0 dn0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pu_g4 pu_g3 pu_g2 pu_g1 pu_g0 out_p out_n supply 0 output_stage
Xbn0 dn0 supply vdrv 0 sg13g2_buf_4
Xbn4 dn4 supply vdrv 0 sg13g2_buf_4
Xbn8 dn8 supply vdrv 0 sg13g2_buf_4
Xbn12 dn12 supply vdrv 0 sg13g2_buf_4
Xbn16 dn16 supply vdrv 0 sg13g2_buf_4
Xbn20 dn20 supply vdrv 0 sg13g2_buf_4
Xbn24 dn24 supply vdrv 0 sg13g2_buf_4
Xbn28 dn28 supply vdrv 0 sg13g2_buf_4
Xbn32 dn32 supply vdrv 0 sg13g2_buf_4
Xbn36 dn36 supply vdrv 0 sg13g2_buf_4
Xbn40 dn40 supply vdrv 0 sg13g2_buf_4
Xbn44 dn44 supply vdrv 0 sg13g2_buf_4

* pads, receiver and the small-signal probes
cpad_p out_p 0 200f
cpad_n out_n 0 200f
rrx out_p out_n 100
iprobe_p 0 out_p dc 0 ac 0
iprobe_n 0 out_n dc 0 ac 0

* code and select, each through 10 kohm
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
rc4 c4 code4 10k
rc3 c3 code3 10k
rc2 c2 code2 10k
rc1 c1 code1 10k
rc0 c0 code0 10k
vsel sel_source 0 0
rsel sel_source select 10k
vsense_bias supply supply_bias 0
vsense_replica supply supply_replica 0
Xbias code4 code3 code2 code1 code0 pu_g4 pu_g3 pu_g2 pu_g1 pu_g0 supply_bias 0 pullup_bias
Xreplica pu_g4 pu_g3 pu_g2 pu_g1 pu_g0 select vdrv inp inn supply_replica 0 replica
cinp inp 0 20f
cinn inn 0 20f

.control
* vectors that outlive each analysis live in the const plot
let code = 0
let vdd_level = 0
let lsb = 0
let bias_current = 0
let replica_current = 0
let level = 0
let low = 0
let high = 0
let margin = 0
let vsd = 0
let replica_low = 0
let ref_low = 0
let ref_high = 0
let replica_high = 0
let z_low = 0
let z_high = 0
let vdrv_level = 0
let cal_code = -1
let low_pass_code = -1
let high_fail_code = -1
let z40_code = -1
let low_first = 0
let low_last = 0
let cal_z_low = 0
let cal_z_high = 0
let cal_margin = 0
let cal_vsd = 0

op
let const.vdd_level = v(supply)
let const.vdrv_level = v(vdrv)
let const.lsb = 1e6 * @n.xbias.xmpd.nsg13_lv_pmos[ids] / 2
let const.bias_current = 1e6 * i(vsense_bias)
let const.replica_current = 1e6 * i(vsense_replica)
echo "code z_low z_high v_low v_high margin v_sd | replica_low ref_low | ref_high replica_high"
while const.code < 32
  let const.level = floor(const.code / 16) * const.vdd_level
  alter vc4 dc = $&const.level
  let const.level = (floor(const.code / 8) - 2 * floor(const.code / 16)) * const.vdd_level
  alter vc3 dc = $&const.level
  let const.level = (floor(const.code / 4) - 2 * floor(const.code / 8)) * const.vdd_level
  alter vc2 dc = $&const.level
  let const.level = (floor(const.code / 2) - 2 * floor(const.code / 4)) * const.vdd_level
  alter vc1 dc = $&const.level
  let const.level = (const.code - 2 * floor(const.code / 2)) * const.vdd_level
  alter vc0 dc = $&const.level

  * levels and the low check; V_DSAT comes from the replica MUX device, at the same gate level and current density
  alter vsel dc = 0
  op
  let const.low = v(out_n)
  let const.high = v(out_p)
  let const.margin = v(out_n) - @n.xreplica.xmmr.nsg13_lv_nmos[vdss]
  let const.vsd = v(supply) - v(out_p)
  let const.replica_low = v(inp)
  let const.ref_low = v(inn)

  * high check
  alter vsel dc = $&const.vdd_level
  op
  let const.ref_high = v(inp)
  let const.replica_high = v(inn)
  alter vsel dc = 0

  * each side alone: the receiver's share of the probe current is taken out
  alter iprobe_n acmag = 1
  ac lin 1 1e6 1e6
  let const.z_low = real(v(out_n) / (1 - (v(out_n) - v(out_p)) / 100))
  alter iprobe_n acmag = 0
  alter iprobe_p acmag = 1
  ac lin 1 1e6 1e6
  let const.z_high = real(v(out_p) / (1 - (v(out_p) - v(out_n)) / 100))
  alter iprobe_p acmag = 0

  echo "$&const.code $&const.z_low $&const.z_high $&const.low $&const.high $&const.margin $&const.vsd | $&const.replica_low $&const.ref_low | $&const.ref_high $&const.replica_high"

  * the calibration stops at the first code that passes both checks
  if const.cal_code < 0
    if const.replica_low > const.ref_low
      if const.replica_high < const.ref_high
        let const.cal_code = const.code
        let const.cal_z_low = const.z_low
        let const.cal_z_high = const.z_high
        let const.cal_margin = const.margin
        let const.cal_vsd = const.vsd
      end
    end
  end
  if const.low_pass_code < 0
    if const.replica_low > const.ref_low
      let const.low_pass_code = const.code
    end
  end
  if const.high_fail_code < 0
    if const.replica_high > const.ref_high
      let const.high_fail_code = const.code
    end
  end
  if const.z40_code < 0
    if const.z_high < 40
      let const.z40_code = const.code
    end
  end
  if const.code = 0
    let const.low_first = const.low
  end
  let const.low_last = const.low
  let const.code = const.code + 1
end

* -1 is printed for a check that never flips over the 32 codes
let step = 1e3 * (low_last - low_first) / 31
echo "vdrv_v = $&vdrv_level"
echo "cal_code = $&cal_code"
echo "z_low_ohm = $&cal_z_low"
echo "z_high_ohm = $&cal_z_high"
echo "margin_v = $&cal_margin"
echo "vsd_v = $&cal_vsd"
echo "low_pass_code = $&low_pass_code"
echo "high_fail_code = $&high_fail_code"
echo "z40_code = $&z40_code"
echo "lsb_ua = $&lsb"
echo "step_mv = $&step"
echo "bias_ua = $&bias_current"
echo "replica_ua = $&replica_current"
rusage time
.endc
.end
