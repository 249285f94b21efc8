driver_bias with the 48 pulse generators of the lane as its load, clocks held and then started

.include ../netlist/segment.spice

* sheet resistance of rppd as a node voltage, printed so that a crossed case shows which one it ran
vsheet sheet 0 {rsh_rppd}

* IP supply and bench supply
vsupply vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* driver bias and the vdrv wire along the twelve segments
xbias vdrv vdd_ip 0 driver_bias
cw_vdrv vdrv 0 300f

* Phases held mid UI 0 (ph0 and ph3 high), so generator 0 of every segment has its window
* open, then started with its first edge at 1n. UI k starts at 0.6n + k UI.
vph0 ph_src0 0 pulse({vdd} 0 1.37n 60p 60p 0.74n 1.6n)
xsrc_ph0 ph_in0 ph_src0 vdd_bench 0 sg13g2_buf_4
xclk0 ph_in0 ph0 vdd_ip 0 clock_buffer
vph1 ph_src1 0 pulse(0 {vdd} 0.97n 60p 60p 0.74n 1.6n)
xsrc_ph1 ph_in1 ph_src1 vdd_bench 0 sg13g2_buf_4
xclk1 ph_in1 ph1 vdd_ip 0 clock_buffer
vph2 ph_src2 0 pulse(0 {vdd} 1.37n 60p 60p 0.74n 1.6n)
xsrc_ph2 ph_in2 ph_src2 vdd_bench 0 sg13g2_buf_4
xclk2 ph_in2 ph2 vdd_ip 0 clock_buffer
vph3 ph_src3 0 pulse({vdd} 0 0.97n 60p 60p 0.74n 1.6n)
xsrc_ph3 ph_in3 ph_src3 vdd_bench 0 sg13g2_buf_4
xclk3 ph_in3 ph3 vdd_ip 0 clock_buffer

* phase net wire and the three retimers' clock pins, which with the generators make about 640 fF
cw_ph0 ph0 0 150f
cret_ph0 ph0 0 44f
cw_ph1 ph1 0 150f
cret_ph1 ph1 0 44f
cw_ph2 ph2 0 150f
cret_ph2 ph2 0 44f
cw_ph3 ph3 0 150f
cret_ph3 ph3 0 44f

* main streams, held at 0 while the clocks are held; stream k takes a new bit 2 UI before each
* of its windows, with a different period on each stream
* Each stream feeds twelve tap_select pass gates, so it comes from a buf_16, close to the
* retimer's 24 um / 12 um output inverter. A buf_2 took about 1 ns to move it at the slow corner,
* and changed bits reached their generators after the window had opened.
vmain0 main_src0 0 pulse(0 {vdd} 1.37n 60p 60p 1.54n 3.2n)
vmain_b0 main_b_src0 0 pulse({vdd} 0 1.37n 60p 60p 1.54n 3.2n)
xsrc_main0 main0 main_src0 vdd_bench 0 sg13g2_buf_16
xsrc_main_b0 main_b0 main_b_src0 vdd_bench 0 sg13g2_buf_16
cw_main0 main0 0 100f
cw_main_b0 main_b0 0 100f
vmain1 main_src1 0 pulse(0 {vdd} 1.77n 60p 60p 3.14n 4.8n)
vmain_b1 main_b_src1 0 pulse({vdd} 0 1.77n 60p 60p 3.14n 4.8n)
xsrc_main1 main1 main_src1 vdd_bench 0 sg13g2_buf_16
xsrc_main_b1 main_b1 main_b_src1 vdd_bench 0 sg13g2_buf_16
cw_main1 main1 0 100f
cw_main_b1 main_b1 0 100f
vmain2 main_src2 0 pulse(0 {vdd} 2.17n 60p 60p 3.14n 6.4n)
vmain_b2 main_b_src2 0 pulse({vdd} 0 2.17n 60p 60p 3.14n 6.4n)
xsrc_main2 main2 main_src2 vdd_bench 0 sg13g2_buf_16
xsrc_main_b2 main_b2 main_b_src2 vdd_bench 0 sg13g2_buf_16
cw_main2 main2 0 100f
cw_main_b2 main_b2 0 100f
vmain3 main_src3 0 pulse(0 {vdd} 2.57n 60p 60p 4.74n 8n)
vmain_b3 main_b_src3 0 pulse({vdd} 0 2.57n 60p 60p 4.74n 8n)
xsrc_main3 main3 main_src3 vdd_bench 0 sg13g2_buf_16
xsrc_main_b3 main_b3 main_b_src3 vdd_bench 0 sg13g2_buf_16
cw_main3 main3 0 100f
cw_main_b3 main_b3 0 100f

* unused pre and post streams and the static tap and sign bits, every segment on main
ridle idle 0 1k
rregister register 0 1k

* twelve segments
xseg0 idle idle idle idle idle idle idle idle main3 main2 main1 main0 main_b3 main_b2 main_b1 main_b0 idle idle idle idle idle idle idle idle register register register ph3 ph2 ph1 ph0 dn3 dn2 dn1 dn0 dp3 dp2 dp1 dp0 vdrv vdd_ip 0 segment
xseg1 idle idle idle idle idle idle idle idle main3 main2 main1 main0 main_b3 main_b2 main_b1 main_b0 idle idle idle idle idle idle idle idle register register register ph3 ph2 ph1 ph0 dn7 dn6 dn5 dn4 dp7 dp6 dp5 dp4 vdrv vdd_ip 0 segment
xseg2 idle idle idle idle idle idle idle idle main3 main2 main1 main0 main_b3 main_b2 main_b1 main_b0 idle idle idle idle idle idle idle idle register register register ph3 ph2 ph1 ph0 dn11 dn10 dn9 dn8 dp11 dp10 dp9 dp8 vdrv vdd_ip 0 segment
xseg3 idle idle idle idle idle idle idle idle main3 main2 main1 main0 main_b3 main_b2 main_b1 main_b0 idle idle idle idle idle idle idle idle register register register ph3 ph2 ph1 ph0 dn15 dn14 dn13 dn12 dp15 dp14 dp13 dp12 vdrv vdd_ip 0 segment
xseg4 idle idle idle idle idle idle idle idle main3 main2 main1 main0 main_b3 main_b2 main_b1 main_b0 idle idle idle idle idle idle idle idle register register register ph3 ph2 ph1 ph0 dn19 dn18 dn17 dn16 dp19 dp18 dp17 dp16 vdrv vdd_ip 0 segment
xseg5 idle idle idle idle idle idle idle idle main3 main2 main1 main0 main_b3 main_b2 main_b1 main_b0 idle idle idle idle idle idle idle idle register register register ph3 ph2 ph1 ph0 dn23 dn22 dn21 dn20 dp23 dp22 dp21 dp20 vdrv vdd_ip 0 segment
xseg6 idle idle idle idle idle idle idle idle main3 main2 main1 main0 main_b3 main_b2 main_b1 main_b0 idle idle idle idle idle idle idle idle register register register ph3 ph2 ph1 ph0 dn27 dn26 dn25 dn24 dp27 dp26 dp25 dp24 vdrv vdd_ip 0 segment
xseg7 idle idle idle idle idle idle idle idle main3 main2 main1 main0 main_b3 main_b2 main_b1 main_b0 idle idle idle idle idle idle idle idle register register register ph3 ph2 ph1 ph0 dn31 dn30 dn29 dn28 dp31 dp30 dp29 dp28 vdrv vdd_ip 0 segment
xseg8 idle idle idle idle idle idle idle idle main3 main2 main1 main0 main_b3 main_b2 main_b1 main_b0 idle idle idle idle idle idle idle idle register register register ph3 ph2 ph1 ph0 dn35 dn34 dn33 dn32 dp35 dp34 dp33 dp32 vdrv vdd_ip 0 segment
xseg9 idle idle idle idle idle idle idle idle main3 main2 main1 main0 main_b3 main_b2 main_b1 main_b0 idle idle idle idle idle idle idle idle register register register ph3 ph2 ph1 ph0 dn39 dn38 dn37 dn36 dp39 dp38 dp37 dp36 vdrv vdd_ip 0 segment
xseg10 idle idle idle idle idle idle idle idle main3 main2 main1 main0 main_b3 main_b2 main_b1 main_b0 idle idle idle idle idle idle idle idle register register register ph3 ph2 ph1 ph0 dn43 dn42 dn41 dn40 dp43 dp42 dp41 dp40 vdrv vdd_ip 0 segment
xseg11 idle idle idle idle idle idle idle idle main3 main2 main1 main0 main_b3 main_b2 main_b1 main_b0 idle idle idle idle idle idle idle idle register register register ph3 ph2 ph1 ph0 dn47 dn46 dn45 dn44 dp47 dp46 dp45 dp44 vdrv vdd_ip 0 segment

* pulse node wiring to the MUX gates
cw_dn0 dn0 0 10f
cw_dp0 dp0 0 10f
cw_dn1 dn1 0 10f
cw_dp1 dp1 0 10f
cw_dn2 dn2 0 10f
cw_dp2 dp2 0 10f
cw_dn3 dn3 0 10f
cw_dp3 dp3 0 10f
cw_dn4 dn4 0 10f
cw_dp4 dp4 0 10f
cw_dn5 dn5 0 10f
cw_dp5 dp5 0 10f
cw_dn6 dn6 0 10f
cw_dp6 dp6 0 10f
cw_dn7 dn7 0 10f
cw_dp7 dp7 0 10f
cw_dn8 dn8 0 10f
cw_dp8 dp8 0 10f
cw_dn9 dn9 0 10f
cw_dp9 dp9 0 10f
cw_dn10 dn10 0 10f
cw_dp10 dp10 0 10f
cw_dn11 dn11 0 10f
cw_dp11 dp11 0 10f
cw_dn12 dn12 0 10f
cw_dp12 dp12 0 10f
cw_dn13 dn13 0 10f
cw_dp13 dp13 0 10f
cw_dn14 dn14 0 10f
cw_dp14 dp14 0 10f
cw_dn15 dn15 0 10f
cw_dp15 dp15 0 10f
cw_dn16 dn16 0 10f
cw_dp16 dp16 0 10f
cw_dn17 dn17 0 10f
cw_dp17 dp17 0 10f
cw_dn18 dn18 0 10f
cw_dp18 dp18 0 10f
cw_dn19 dn19 0 10f
cw_dp19 dp19 0 10f
cw_dn20 dn20 0 10f
cw_dp20 dp20 0 10f
cw_dn21 dn21 0 10f
cw_dp21 dp21 0 10f
cw_dn22 dn22 0 10f
cw_dp22 dp22 0 10f
cw_dn23 dn23 0 10f
cw_dp23 dp23 0 10f
cw_dn24 dn24 0 10f
cw_dp24 dp24 0 10f
cw_dn25 dn25 0 10f
cw_dp25 dp25 0 10f
cw_dn26 dn26 0 10f
cw_dp26 dp26 0 10f
cw_dn27 dn27 0 10f
cw_dp27 dp27 0 10f
cw_dn28 dn28 0 10f
cw_dp28 dp28 0 10f
cw_dn29 dn29 0 10f
cw_dp29 dp29 0 10f
cw_dn30 dn30 0 10f
cw_dp30 dp30 0 10f
cw_dn31 dn31 0 10f
cw_dp31 dp31 0 10f
cw_dn32 dn32 0 10f
cw_dp32 dp32 0 10f
cw_dn33 dn33 0 10f
cw_dp33 dp33 0 10f
cw_dn34 dn34 0 10f
cw_dp34 dp34 0 10f
cw_dn35 dn35 0 10f
cw_dp35 dp35 0 10f
cw_dn36 dn36 0 10f
cw_dp36 dp36 0 10f
cw_dn37 dn37 0 10f
cw_dp37 dp37 0 10f
cw_dn38 dn38 0 10f
cw_dp38 dp38 0 10f
cw_dn39 dn39 0 10f
cw_dp39 dp39 0 10f
cw_dn40 dn40 0 10f
cw_dp40 dp40 0 10f
cw_dn41 dn41 0 10f
cw_dp41 dp41 0 10f
cw_dn42 dn42 0 10f
cw_dp42 dp42 0 10f
cw_dn43 dn43 0 10f
cw_dp43 dp43 0 10f
cw_dn44 dn44 0 10f
cw_dp44 dp44 0 10f
cw_dn45 dn45 0 10f
cw_dp45 dp45 0 10f
cw_dn46 dn46 0 10f
cw_dp46 dp46 0 10f
cw_dn47 dn47 0 10f
cw_dp47 dp47 0 10f

* output stage with pull-up code 0, pads and a 100 ohm receiver; vss current sensed
xstage dn47 dn46 dn45 dn44 dn43 dn42 dn41 dn40 dn39 dn38 dn37 dn36 dn35 dn34 dn33 dn32 dn31 dn30 dn29 dn28 dn27 dn26 dn25 dn24 dn23 dn22 dn21 dn20 dn19 dn18 dn17 dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dp47 dp46 dp45 dp44 dp43 dp42 dp41 dp40 dp39 dp38 dp37 dp36 dp35 dp34 dp33 dp32 dp31 dp30 dp29 dp28 dp27 dp26 dp25 dp24 dp23 dp22 dp21 dp20 dp19 dp18 dp17 dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ pu_g4 pu_g3 pu_g2 pu_g1 pu_g0 out_p out_n vdd_ip stage_vss output_stage
vstage stage_vss 0 0
xpub code code code code code pu_g4 pu_g3 pu_g2 pu_g1 pu_g0 vdd_ip 0 pullup_bias
rcode code 0 1k
xpad_p out_p vdd_ip 0 pad_esd
xpad_n out_n vdd_ip 0 pad_esd
rrx out_p out_n 100

* Static copy of the output stage with its twelve phase-0 down_n gates on vdrv: the current
* of one on MUX device at the running point. Its gates add about 0.25 pF to vdrv.
xcopy 0 0 0 vdrv 0 0 0 vdrv 0 0 0 vdrv 0 0 0 vdrv 0 0 0 vdrv 0 0 0 vdrv 0 0 0 vdrv 0 0 0 vdrv 0 0 0 vdrv 0 0 0 vdrv 0 0 0 vdrv 0 0 0 vdrv
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd_ip vdd_ip vdd_ip vdd_ip vdd_ip copy_p copy_n vdd_ip copy_vss output_stage
vcopy copy_vss 0 0
rcopy copy_p copy_n 100

.tran 1p 33.0n 0 20p

.control
set num_threads=1
option klu
option reltol=3e-3
* the dynamic nodes leak little at -40 C; 1e12 ohm keeps KLU's operating point defined
option rshunt=1e12
run

* running point: UI 64 to 80 after the clocks start, because the lane sends data only after
* its 64 UI of start-up
meas tran stopped find v(vdrv) at=0.9n > /dev/null
meas tran running avg v(vdrv) from=26.6n to=33.0n > /dev/null
meas tran top max v(vdrv) from=26.6n to=33.0n > /dev/null
meas tran bottom min v(vdrv) from=26.6n to=33.0n > /dev/null
let supply = v(vdd_ip)[0]
let headroom = (supply - running) * 1e3
let ripple = (top - bottom) * 1e3
let stopped_headroom = (supply - stopped) * 1e3

* segment current: one on device of the static copy, and the switching stage's mean with
* its handovers
meas tran copy_mean avg i(vcopy) from=26.6n to=33.0n > /dev/null
meas tran stage_mean avg i(vstage) from=26.6n to=33.0n > /dev/null
let i_seg = copy_mean / 12 * 1e3
let i_seg_mean = stage_mean / 12 * 1e3

* settling: the last UI whose mean vdrv is more than 1 % from the running value
let settle = 0
let missing = 0
let k = 0
while k < 80
  let from = 1.000000e-09 + k * 4.000e-10
  let to = from + 4.000e-10
  let mean = -1
  meas tran mean avg v(vdrv) from=$&from to=$&to > /dev/null
  if mean < 0
    let missing = missing + 1
  end
  if abs(mean - running) > 0.01 * running
    let settle = k + 1
  end
  let k = k + 1
end
* a run that ends outside the band has not settled within it
if settle = 80
  let settle = 81
end

echo "vdrv_stopped_v = $&stopped"
echo "stopped_headroom_mv = $&stopped_headroom"
echo "vdrv_v = $&running"
echo "headroom_mv = $&headroom"
echo "ripple_mv = $&ripple"
let sheet_ohm = v(sheet)[0]
echo "rppd_sheet_ohm = $&sheet_ohm"
echo "i_seg_ma = $&i_seg"
echo "i_seg_mean_ma = $&i_seg_mean"
if missing = 0
  echo "settle_ui = $&settle"
else
  echo "settling not measured: $&missing UI means failed"
end
rusage time
.endc
.end
