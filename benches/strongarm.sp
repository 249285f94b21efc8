strongarm comparator: decisions, delay, energy and offset

.param tclk = {1/19.5e6}
.param dsmall = 2m
.param dlarge = 0.3

* the first cycle, which the offset search alters
.param cm0 = 0.85
.param d0 = {-dlarge}

.csparam vddc = {vdd}
.csparam tclkc = {tclk}

* case k is set up at k*tclk + tclk/4 and decided at k*tclk + tclk/2
.param t1 = {1.25*tclk}
.param t2 = {2.25*tclk}
.param t3 = {3.25*tclk}
.param t4 = {4.25*tclk}
.param t5 = {5.25*tclk}
.param t6 = {6.25*tclk}
.param t7 = {7.25*tclk}
.param t8 = {8.25*tclk}
.param t9 = {9.25*tclk}
.param t10 = {10.25*tclk}
.param tr = 1n

* supplies
VDD vdd 0 {vdd}
VDDCLK vddclk 0 {vdd}

* clock through a kit buffer
VCLK clkin 0 PULSE(0 {vdd} {tclk/2} 60p 60p {tclk/2-60p} {tclk})
XCLK clk clkin vddclk 0 sg13g2_buf_4

* inputs: common mode plus half the difference on each side, 5 kohm source
VCM cm 0 PWL(0 {cm0} {t1} {cm0} {t1+tr} 0.65 {t3} 0.65 {t3+tr} 1.05 {t5} 1.05 {t5+tr} 0.6
+ {t7} 0.6 {t7+tr} 1.1 {t9} 1.1 {t9+tr} 0.85)
VDP inp_src cm PWL(0 {d0/2} {t1} {d0/2} {t1+tr} {dsmall/2} {t2} {dsmall/2} {t2+tr} {-dsmall/2}
+ {t3} {-dsmall/2} {t3+tr} {dsmall/2} {t4} {dsmall/2} {t4+tr} {-dsmall/2}
+ {t5} {-dsmall/2} {t5+tr} {dsmall/2} {t6} {dsmall/2} {t6+tr} {-dsmall/2}
+ {t7} {-dsmall/2} {t7+tr} {dsmall/2} {t8} {dsmall/2} {t8+tr} {-dsmall/2}
+ {t9} {-dsmall/2} {t9+tr} {dlarge/2} {t10} {dlarge/2} {t10+tr} {-dlarge/2})
VDN inn_src cm PWL(0 {-d0/2} {t1} {-d0/2} {t1+tr} {-dsmall/2} {t2} {-dsmall/2} {t2+tr} {dsmall/2}
+ {t3} {dsmall/2} {t3+tr} {-dsmall/2} {t4} {-dsmall/2} {t4+tr} {dsmall/2}
+ {t5} {dsmall/2} {t5+tr} {-dsmall/2} {t6} {-dsmall/2} {t6+tr} {dsmall/2}
+ {t7} {dsmall/2} {t7+tr} {-dsmall/2} {t8} {-dsmall/2} {t8+tr} {dsmall/2}
+ {t9} {dsmall/2} {t9+tr} {-dlarge/2} {t10} {-dlarge/2} {t10+tr} {dlarge/2})
RINP inp_src inp 5k
RINN inn_src inn 5k

XDUT inp inn clk q vdd 0 strongarm
CQ q 0 10f

.control
set num_threads=1
let half = vddc/2
let tclk = tclkc

* Every measure starts from -1 and is counted as missing if it stays there, because a failed
* meas leaves the value of the one before it.
let missing = 0

* the sequence of cases
let tend = 11.5*tclk
tran 20p $&tend

* The first cycle sets q to 0 and every later case toggles it. A case that
* fails to toggle shows in its q and is left out of the delay.
set cases = ( plus_065 minus_065 plus_105 minus_105 plus_060 minus_060 plus_110 minus_110 plus_large minus_large )
let worst = 0
let k = 1
foreach case $cases
  let tdecide = k*tclk + tclk/2
  let tsample = tdecide + tclk - 1n
  let tfrom = tdecide - 2n
  let vq = -1
  meas tran vq find v(q) at=$&tsample > /dev/null
  let missing = missing + (vq eq -1)
  let bit = vq gt half
  echo "q_$case = $&bit"
  let low = -1
  let high = -1
  meas tran low min v(q) from=$&tfrom to=$&tsample > /dev/null
  meas tran high max v(q) from=$&tfrom to=$&tsample > /dev/null
  let missing = missing + (low eq -1) + (high eq -1)
  if low lt half & high gt half
    let tcq = -1
    meas tran tcq trig v(clk) val=$&half rise=1 td=$&tfrom targ v(q) val=$&half cross=1 td=$&tfrom > /dev/null
    let missing = missing + (tcq eq -1)
    if tcq lt tclk/2 & tcq gt worst
      let worst = tcq
    end
  end
  let k = k + 1
end
let delay_ns = worst*1e9
echo "delay_ns = $&delay_ns"

* supply energy of the comparator, averaged over the ten decisions
let tstart = tclk
let tstop = 11*tclk
let charge = -1
meas tran charge integ i(VDD) from=$&tstart to=$&tstop > /dev/null
let missing = missing + (charge eq -1)
let energy_fj = -charge*vddc/10*1e15
echo "energy_fj = $&energy_fj"

* kickback at the input pins over both clock edges, at each level
let kick = abs(v(inp) - v(inp_src))
let kickback = 0
foreach first 1.5 3.5
  let tstart = $first*tclk - 1n
  let tstop = ($first + 0.75)*tclk
  let kickmax = -1
  meas tran kickmax max kick from=$&tstart to=$&tstop > /dev/null
  let missing = missing + (kickmax eq -1)
  let kickback = (kickmax gt kickback) * kickmax + (kickmax le kickback) * kickback
end
let kickback_mv = kickback*1e3
echo "kickback_mv = $&kickback_mv"

* offset: binary search on the first cycle's difference, at each level
* Control vectors do not survive a reset, so the search keeps its state, and its count of
* missing measures, in variables.
let x = tclk/2 + 15n
set tstop = "$&x"
let x = tclk/2 + 14n
set tsample = "$&x"
set halfway = "$&half"
set lost = "$&missing"
foreach level 065 105
  let x = $level/100
  alterparam cm0 = $&x
  set low = -20m
  set high = 20m
  repeat 14
    let x = ($low + $high)/2
    set middle = "$&x"
    alterparam d0 = $middle
    reset
    tran 20p $tstop
    let vq = -1
    meas tran vq find v(q) at=$tsample > /dev/null
    let x = $lost + (vq eq -1)
    set lost = "$&x"
    if vq gt $halfway
      set high = $middle
    else
      set low = $middle
    end
  end
  let offset_mv = 500*($low + $high)
  echo "offset_{$level}_mv = $&offset_mv"
end
if $lost > 0
  echo "Error: strongarm: $lost measures found nothing"
end
rusage time
.endc