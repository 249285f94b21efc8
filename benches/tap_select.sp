tap_select: every tap code and both signs, each stream checked

* supplies: kit buffers stand for the retimer outputs and the logic, on the bench supply
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* streams: slot j lasts 1 ns from 10 ns + j ns, and stream k carries the count c = j + k,
* pre bit 0, main bit 1 and post bit 2, so the three taps and the four streams all differ
* (the sources start 8 ns early, a whole number of their periods, to be running by then)
vpre0 pre0_source 0 pulse(0 {vdd} 2.97n 60p 60p 0.94n 2n)
vpre1 pre1_source 0 pulse(0 {vdd} 1.97n 60p 60p 0.94n 2n)
vpre2 pre2_source 0 pulse(0 {vdd} 2.97n 60p 60p 0.94n 2n)
vpre3 pre3_source 0 pulse(0 {vdd} 1.97n 60p 60p 0.94n 2n)
vpreb0 preb0_source 0 pulse({vdd} 0 2.97n 60p 60p 0.94n 2n)
vpreb1 preb1_source 0 pulse({vdd} 0 1.97n 60p 60p 0.94n 2n)
vpreb2 preb2_source 0 pulse({vdd} 0 2.97n 60p 60p 0.94n 2n)
vpreb3 preb3_source 0 pulse({vdd} 0 1.97n 60p 60p 0.94n 2n)
vmain0 main0_source 0 pulse(0 {vdd} 3.97n 60p 60p 1.94n 4n)
vmain1 main1_source 0 pulse(0 {vdd} 2.97n 60p 60p 1.94n 4n)
vmain2 main2_source 0 pulse(0 {vdd} 1.97n 60p 60p 1.94n 4n)
vmain3 main3_source 0 pulse(0 {vdd} 4.97n 60p 60p 1.94n 4n)
vmainb0 mainb0_source 0 pulse({vdd} 0 3.97n 60p 60p 1.94n 4n)
vmainb1 mainb1_source 0 pulse({vdd} 0 2.97n 60p 60p 1.94n 4n)
vmainb2 mainb2_source 0 pulse({vdd} 0 1.97n 60p 60p 1.94n 4n)
vmainb3 mainb3_source 0 pulse({vdd} 0 4.97n 60p 60p 1.94n 4n)
vpost0 post0_source 0 pulse(0 {vdd} 5.97n 60p 60p 3.94n 8n)
vpost1 post1_source 0 pulse(0 {vdd} 4.97n 60p 60p 3.94n 8n)
vpost2 post2_source 0 pulse(0 {vdd} 3.97n 60p 60p 3.94n 8n)
vpost3 post3_source 0 pulse(0 {vdd} 2.97n 60p 60p 3.94n 8n)
vpostb0 postb0_source 0 pulse({vdd} 0 5.97n 60p 60p 3.94n 8n)
vpostb1 postb1_source 0 pulse({vdd} 0 4.97n 60p 60p 3.94n 8n)
vpostb2 postb2_source 0 pulse({vdd} 0 3.97n 60p 60p 3.94n 8n)
vpostb3 postb3_source 0 pulse({vdd} 0 2.97n 60p 60p 3.94n 8n)
xdrive_pre0 pre0 pre0_source bench 0 sg13g2_buf_2
xdrive_pre1 pre1 pre1_source bench 0 sg13g2_buf_2
xdrive_pre2 pre2 pre2_source bench 0 sg13g2_buf_2
xdrive_pre3 pre3 pre3_source bench 0 sg13g2_buf_2
xdrive_preb0 preb0 preb0_source bench 0 sg13g2_buf_2
xdrive_preb1 preb1 preb1_source bench 0 sg13g2_buf_2
xdrive_preb2 preb2 preb2_source bench 0 sg13g2_buf_2
xdrive_preb3 preb3 preb3_source bench 0 sg13g2_buf_2
xdrive_main0 main0 main0_source bench 0 sg13g2_buf_2
xdrive_main1 main1 main1_source bench 0 sg13g2_buf_2
xdrive_main2 main2 main2_source bench 0 sg13g2_buf_2
xdrive_main3 main3 main3_source bench 0 sg13g2_buf_2
xdrive_mainb0 mainb0 mainb0_source bench 0 sg13g2_buf_2
xdrive_mainb1 mainb1 mainb1_source bench 0 sg13g2_buf_2
xdrive_mainb2 mainb2 mainb2_source bench 0 sg13g2_buf_2
xdrive_mainb3 mainb3 mainb3_source bench 0 sg13g2_buf_2
xdrive_post0 post0 post0_source bench 0 sg13g2_buf_2
xdrive_post1 post1 post1_source bench 0 sg13g2_buf_2
xdrive_post2 post2 post2_source bench 0 sg13g2_buf_2
xdrive_post3 post3 post3_source bench 0 sg13g2_buf_2
xdrive_postb0 postb0 postb0_source bench 0 sg13g2_buf_2
xdrive_postb1 postb1 postb1_source bench 0 sg13g2_buf_2
xdrive_postb2 postb2 postb2_source bench 0 sg13g2_buf_2
xdrive_postb3 postb3 postb3_source bench 0 sg13g2_buf_2

* settings: sign is bit 0 of the setting j / 8, tap[0] bit 1 and tap[1] bit 2
vsign sign_source 0 pulse(0 {vdd} 17.97n 60p 60p 7.94n 16n)
vtap0 tap0_source 0 pulse(0 {vdd} 25.97n 60p 60p 15.94n 32n)
vtap1 tap1_source 0 pulse(0 {vdd} 41.97n 60p 60p 31.94n 64n)
xdrive_sign sign sign_source bench 0 sg13g2_buf_2
xdrive_tap0 tap0 tap0_source bench 0 sg13g2_buf_2
xdrive_tap1 tap1 tap1_source bench 0 sg13g2_buf_2

xdut pre3 pre2 pre1 pre0 preb3 preb2 preb1 preb0 main3 main2 main1 main0 mainb3 mainb2 mainb1 mainb0
+ post3 post2 post1 post0 postb3 postb2 postb1 postb0 tap1 tap0 sign d3 d2 d1 d0 db3 db2 db1 db0 vdd 0 tap_select

* loads: one pulse-generator data input (5 fF) and 10 fF of wire
cload0 d0 0 15f
cload1 d1 0 15f
cload2 d2 0 15f
cload3 d3 0 15f
cloadb0 db0 0 15f
cloadb1 db1 0 15f
cloadb2 db2 0 15f
cloadb3 db3 0 15f

.tran 2p 74.2n 0 10p

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let low_mark = 0.2 * v(vdd)[0]
let high_mark = 0.8 * v(vdd)[0]

* Every measure starts from -1 and is counted as missing if it stays there, because a failed
* meas leaves the value of the one before it in the loop.
let missing = 0

* each slot is checked 0.8 ns in; a delay is taken from the pre0 edge that opens the slot,
* except in the first slot of a setting, where tap and sign move as well
let errors = 0
let checks = 0
let delay = 0
let slowest = 0
let edges = 0
let slot = 0
while slot lt 64
  let setting = floor(slot / 8)
  let sign = setting - 2 * floor(setting / 2)
  let tap = floor(setting / 2)
  let start = 10n + slot * 1n
  let probe = start + 0.8n
  let timed = (slot - 8 * setting) gt 0
  let opened = -1
  meas tran opened when v(pre0)=$&half cross=1 from=$&start to=$&probe > /dev/null
  let missing = missing + (opened eq -1)
  foreach k 0 1 2 3
    let count_k = slot + $k
    let pre = floor(count_k) - 2 * floor(count_k / 2)
    let main = floor(count_k / 2) - 2 * floor(count_k / 4)
    let post = floor(count_k / 4) - 2 * floor(count_k / 8)
    let picked = (tap eq 1) * pre + (tap eq 2) * post + ((tap eq 0) + (tap eq 3)) * main
    let one = picked + sign - 2 * picked * sign
    foreach s d db
      * d carries the picked stream and db its complement
      let level = -1
      meas tran level find v($s$k) at=$&probe > /dev/null
      let missing = missing + (level eq -1)
      let errors = errors + ((level gt half) ne one)
      let checks = checks + 1

      * last crossing in the slot, if the output moved
      let low = -1
      let high = -1
      meas tran low min v($s$k) from=$&start to=$&probe > /dev/null
      meas tran high max v($s$k) from=$&start to=$&probe > /dev/null
      let missing = missing + (low eq -1) + (high eq -1)
      if timed & low lt half & high gt half
        let change = -1
        meas tran change when v($s$k)=$&half cross=LAST from=$&start to=$&probe > /dev/null
        let missing = missing + (change eq -1)
        let late = change - opened
        let delay = (late gt delay) * late + (late le delay) * delay
        let edges = edges + 1

        * 20 to 80 % edge into the generator; a swing that does not finish counts as the
        * whole slot, so that a weak output still prints a figure
        let leaves = -1
        let arrives = -1
        meas tran leaves when v($s$k)=$&low_mark cross=LAST from=$&start to=$&probe > /dev/null
        meas tran arrives when v($s$k)=$&high_mark cross=LAST from=$&start to=$&probe > /dev/null
        let edge = abs(arrives - leaves)
        if leaves eq -1 | arrives eq -1
          let edge = probe - start
        end
        let slowest = (edge gt slowest) * edge + (edge le slowest) * slowest
      end
      let one = 1 - one
    end
  end
  let slot = slot + 1
end

* outputs must have moved
if missing eq 0 & edges gt 100
  echo "select_errors = $&errors"
  echo "select_checks = $&checks"
  let delay_ps = delay * 1e12
  echo "select_delay_ps = $&delay_ps"
  let edge_ps = slowest * 1e12
  echo "select_edge_ps = $&edge_ps"
else
  echo "Error: tap_select: $&missing measures found nothing, $&edges output edges timed"
end
rusage time
.endc
.end
