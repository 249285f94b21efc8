retimer: walking one and walking zero, each stream bit checked in its pulse window

* supplies: kit buffers stand for the PLL drivers and the logic, on the bench supply
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* clocks: UI 0 is the clk8 rising edge at 0.4 ns, one UI is 400 ps
vclk8 clk8_source 0 pulse(0 {vdd} 0.37n 60p 60p 1.54n 3.2n)
vph0 ph0_source 0 pulse(0 {vdd} 0.37n 60p 60p 0.74n 1.6n)
vph1 ph1_source 0 pulse(0 {vdd} 0.77n 60p 60p 0.74n 1.6n)
vph2 ph2_source 0 pulse(0 {vdd} 1.17n 60p 60p 0.74n 1.6n)
vph3 ph3_source 0 pulse(0 {vdd} 1.57n 60p 60p 0.74n 1.6n)
xdrive8 clk8_in clk8_source bench 0 sg13g2_buf_4
xdrive0 ph0_in ph0_source bench 0 sg13g2_buf_4
xdrive1 ph1_in ph1_source bench 0 sg13g2_buf_4
xdrive2 ph2_in ph2_source bench 0 sg13g2_buf_4
xdrive3 ph3_in ph3_source bench 0 sg13g2_buf_4
xclock8 clk8_in clk8 vdd 0 clock_buffer
xclock0 ph0_in ph0 vdd 0 clock_buffer
xclock1 ph1_in ph1 vdd 0 clock_buffer
xclock2 ph2_in ph2 vdd 0 clock_buffer
xclock3 ph3_in ph3 vdd 0 clock_buffer
* clock loads: each phase net carries 640 fF in all, as in the lane. This retimer's own
* clock pins are about 15 fF of it, and the capacitor stands for the other two retimers (30 fF),
* the clock pins of 24 pulse generators (12 on ph_a at 6.6 fF, 12 on ph_b at 30.6 fF) and
* 150 fF of wire. On clk8 it stands for the other two retimers (7 fF) and 50 fF of wire.
cclock8 clk8 0 57f
cclock0 ph0 0 625f
cclock1 ph1 0 625f
cclock2 ph2 0 625f
cclock3 ph3 0 625f

* words: the ramp of word w starts at launch from the clk8 source midpoint at 0.4 ns + w * 3.2 ns.
* benches/retimer.py sets launch to each bound of the corner's window.
* words 0, 1 and 18 are zero, 2 to 9 walk a one from bit 0 to bit 7, 10 to 17 walk a zero
.param launch=0
.func word_at(w) {0.4n + w * 3.2n + launch}
vword0 word0 0 pwl(0 0 {word_at(2)} 0 {word_at(2) + 60p} {vdd}
+ {word_at(3)} {vdd} {word_at(3) + 60p} 0 {word_at(11)} 0 {word_at(11) + 60p} {vdd}
+ {word_at(18)} {vdd} {word_at(18) + 60p} 0)
vword1 word1 0 pwl(0 0 {word_at(3)} 0 {word_at(3) + 60p} {vdd}
+ {word_at(4)} {vdd} {word_at(4) + 60p} 0 {word_at(10)} 0 {word_at(10) + 60p} {vdd}
+ {word_at(11)} {vdd} {word_at(11) + 60p} 0 {word_at(12)} 0 {word_at(12) + 60p} {vdd}
+ {word_at(18)} {vdd} {word_at(18) + 60p} 0)
vword2 word2 0 pwl(0 0 {word_at(4)} 0 {word_at(4) + 60p} {vdd}
+ {word_at(5)} {vdd} {word_at(5) + 60p} 0 {word_at(10)} 0 {word_at(10) + 60p} {vdd}
+ {word_at(12)} {vdd} {word_at(12) + 60p} 0 {word_at(13)} 0 {word_at(13) + 60p} {vdd}
+ {word_at(18)} {vdd} {word_at(18) + 60p} 0)
vword3 word3 0 pwl(0 0 {word_at(5)} 0 {word_at(5) + 60p} {vdd}
+ {word_at(6)} {vdd} {word_at(6) + 60p} 0 {word_at(10)} 0 {word_at(10) + 60p} {vdd}
+ {word_at(13)} {vdd} {word_at(13) + 60p} 0 {word_at(14)} 0 {word_at(14) + 60p} {vdd}
+ {word_at(18)} {vdd} {word_at(18) + 60p} 0)
vword4 word4 0 pwl(0 0 {word_at(6)} 0 {word_at(6) + 60p} {vdd}
+ {word_at(7)} {vdd} {word_at(7) + 60p} 0 {word_at(10)} 0 {word_at(10) + 60p} {vdd}
+ {word_at(14)} {vdd} {word_at(14) + 60p} 0 {word_at(15)} 0 {word_at(15) + 60p} {vdd}
+ {word_at(18)} {vdd} {word_at(18) + 60p} 0)
vword5 word5 0 pwl(0 0 {word_at(7)} 0 {word_at(7) + 60p} {vdd}
+ {word_at(8)} {vdd} {word_at(8) + 60p} 0 {word_at(10)} 0 {word_at(10) + 60p} {vdd}
+ {word_at(15)} {vdd} {word_at(15) + 60p} 0 {word_at(16)} 0 {word_at(16) + 60p} {vdd}
+ {word_at(18)} {vdd} {word_at(18) + 60p} 0)
vword6 word6 0 pwl(0 0 {word_at(8)} 0 {word_at(8) + 60p} {vdd}
+ {word_at(9)} {vdd} {word_at(9) + 60p} 0 {word_at(10)} 0 {word_at(10) + 60p} {vdd}
+ {word_at(16)} {vdd} {word_at(16) + 60p} 0 {word_at(17)} 0 {word_at(17) + 60p} {vdd}
+ {word_at(18)} {vdd} {word_at(18) + 60p} 0)
vword7 word7 0 pwl(0 0 {word_at(9)} 0 {word_at(9) + 60p} {vdd}
+ {word_at(17)} {vdd} {word_at(17) + 60p} 0)
xlogic0 d0 word0 bench 0 sg13g2_buf_2
xlogic1 d1 word1 bench 0 sg13g2_buf_2
xlogic2 d2 word2 bench 0 sg13g2_buf_2
xlogic3 d3 word3 bench 0 sg13g2_buf_2
xlogic4 d4 word4 bench 0 sg13g2_buf_2
xlogic5 d5 word5 bench 0 sg13g2_buf_2
xlogic6 d6 word6 bench 0 sg13g2_buf_2
xlogic7 d7 word7 bench 0 sg13g2_buf_2

xdut d7 d6 d5 d4 d3 d2 d1 d0 clk8 ph3 ph2 ph1 ph0 q3 q2 q1 q0 qb3 qb2 qb1 qb0 vdd 0 retimer

* loads: twelve tap_select inputs that all pick this tap (27.5 fF each, with the
* pulse-generator input and its wire behind the gate) and 100 fF of wire
ctaps0 q0 0 330f
ctaps1 q1 0 330f
ctaps2 q2 0 330f
ctaps3 q3 0 330f
ctapsb0 qb0 0 330f
ctapsb1 qb1 0 330f
ctapsb2 qb2 0 330f
ctapsb3 qb3 0 330f
cwire0 q0 0 100f
cwire1 q1 0 100f
cwire2 q2 0 100f
cwire3 q3 0 100f
cwireb0 qb0 0 100f
cwireb1 qb1 0 100f
cwireb2 qb2 0 100f
cwireb3 qb3 0 100f

.tran 2p 65n 0 10p

.control
set num_threads=1
* The storage nodes have no keeper, so with the clocks held the DC problem is singular in the cold.
option rshunt=1e12
run
let ui = 400p
let half = v(vdd)[0] / 2
let finish = time[length(time) - 1]

* Every measure starts from -1 and is counted as missing if it stays there, because a failed
* meas leaves the value of the one before it in the loop.
let missing = 0

* clock insertion delay, from the ph0 source midpoint at 3.6 ns to the buffered ph0
let edge = -1
meas tran edge when v(ph0)=$&half rise=1 from=3.5n to=4.2n > /dev/null
let missing = missing + (edge eq -1)
let delay = edge - 3.6n

* pulse windows: bit b of word w leaves from UI 8w + b + 4 to 8w + b + 5
* A margin runs from the last crossing before the window, or to the first after it, and reads
* 3 UI when the output holds still for longer.
let errors = 0
let windows = 0
let setup = 3
let hold = 3
foreach w 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  foreach k 0 1 2 3
    foreach h 0 1
      let word = $w
      let b = $k + 4 * $h
      let one = (word ge 2) * (word le 9) * (b eq (word - 2)) + (word ge 10) * (word le 17) * (b ne (word - 10))
      let start = 0.4n + delay + (8 * word + b + 4) * ui
      let centre = start + 0.5 * ui
      let early = centre - 3.5 * ui
      let late = centre + 3.5 * ui
      let wrong = 0
      foreach s q qb
        * q carries the bit and qb its complement
        let level = -1
        meas tran level find v($s$k) at=$&centre > /dev/null
        let missing = missing + (level eq -1)
        let wrong = wrong + ((level gt half) ne one)

        * setup side
        let low = -1
        let high = -1
        meas tran low min v($s$k) from=$&early to=$&centre > /dev/null
        meas tran high max v($s$k) from=$&early to=$&centre > /dev/null
        let missing = missing + (low eq -1) + (high eq -1)
        if low lt half & high gt half
          let change = -1
          meas tran change when v($s$k)=$&half cross=LAST from=$&early to=$&centre > /dev/null
          let missing = missing + (change eq -1)
          let margin = (start - change) / ui
          let setup = (margin lt setup) * margin + (margin ge setup) * setup
        end

        * hold side
        let low = -1
        let high = -1
        meas tran low min v($s$k) from=$&centre to=$&late > /dev/null
        meas tran high max v($s$k) from=$&centre to=$&late > /dev/null
        let missing = missing + (low eq -1) + (high eq -1)
        if low lt half & high gt half
          let change = -1
          meas tran change when v($s$k)=$&half cross=1 from=$&centre to=$&late > /dev/null
          let missing = missing + (change eq -1)
          let margin = (change - start - ui) / ui
          let hold = (margin lt hold) * margin + (margin ge hold) * hold
        end
        let one = 1 - one
      end
      let errors = errors + (wrong gt 0)
      let windows = windows + 1
    end
  end
end

* the last window must lie inside the run
let missing = missing + (late gt finish)
if missing eq 0
  echo "window_errors = $&errors"
  echo "windows = $&windows"
  echo "setup_margin_ui = $&setup"
  echo "hold_margin_ui = $&hold"
else
  echo "Error: retimer: $&missing measures found nothing"
end
rusage time
.endc
.end
