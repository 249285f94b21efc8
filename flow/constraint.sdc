# tamseg_ctrl constraints

# Tap word bounds in ns from the rising clk8 edge at this block's clk8 port, by corner
# The words are launched on the falling edge. These are the bounds the transmitter benches launch
# at (word_window in model/ngspice.py): the retimer's window from make retimer-window, the latest
# at the word sources and the earliest at the retimer's pins, narrowed at slow by the lane's
# far-end eye and at fast by ff transistors at 1.14 V and 105 C.
#   corner   latest  earliest
set tap_bounds {
    typical  0.89    -1.389
    slow     0.60    -1.311
    fast     0.92    -1.406
}

# The flow script names the corner when it times one Liberty. The stock flow repairs slow and
# fast from this one file, so it gets the tighter bound of the three on either side.
set tap_latest_ns {}
set tap_earliest_ns {}
foreach {corner latest earliest} $tap_bounds {
    if {[info exists ::env(TAMSEG_TIMING_CORNER)]} {
        if {$corner eq $::env(TAMSEG_TIMING_CORNER)} {
            set tap_latest_ns $latest
            set tap_earliest_ns $earliest
        }
    } else {
        if {$tap_latest_ns eq {} || $latest < $tap_latest_ns} {
            set tap_latest_ns $latest
        }
        if {$tap_earliest_ns eq {} || $earliest > $tap_earliest_ns} {
            set tap_earliest_ns $earliest
        }
    }
}
if {$tap_latest_ns eq {}} {
    error "no tap word bounds for corner $::env(TAMSEG_TIMING_CORNER)"
}

# other ports, as fractions of the clock period
set input_max_fraction 0.4
set input_min_fraction 0.1
set output_max_fraction 0.4
set output_min_fraction 0.0

set port_load_pf 0.010

# clock
# The flow reads the period for synthesis from this line, so it stays a number here.
create_clock -name clk8 -period 3.2 [get_ports clk8]
set period_ns [get_property [get_clocks clk8] period]

# margins
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load $port_load_pf [all_outputs]

# port groups
set tap_words [get_ports {pre_word[*] main_word[*] post_word[*]}]
set asynchronous_inputs [get_ports {rst_n cal_result report_strobe}]
set synchronous_inputs [get_ports {user_word[*] user_select reg_write reg_address[*] reg_write_data[*]
                                   report_post_sign report_pre_sign report_errors[*] report_monitor[*]}]
set other_outputs [get_ports {word_load seg_tap[*] seg_sign[*] pu_code[*] cal_select cal_clk
                              reg_read_data[*] cal_done cal_fail train_done train_fail}]

# tap words
# A word leaves on the falling edge and must stand by the next rising edge plus the latest bound,
# so that every stream bit is 1 UI clear of its window. The earliest bound is a hold against the
# falling edge, where the retimer's first latch closes on the previous word. We need the word to
# arrive half a period plus the earliest bound after that edge, so one that arrives at the edge
# itself fails. Both count from clk8 at this block's port, so the logic's own clock tree adds to
# the arrival.
set_output_delay -clock clk8 -max [expr {-$tap_latest_ns}] $tap_words
set_output_delay -clock clk8 -clock_fall -min [expr {-($period_ns / 2 + $tap_earliest_ns)}] -add_delay $tap_words

# other outputs
set_output_delay -clock clk8 -max [expr {$output_max_fraction * $period_ns}] $other_outputs
set_output_delay -clock clk8 -min [expr {$output_min_fraction * $period_ns}] $other_outputs

# synchronous inputs
# The report payload is held by the far end while its strobe is high, and timing it as a
# single-cycle path only adds margin.
set_input_delay -clock clk8 -max [expr {$input_max_fraction * $period_ns}] $synchronous_inputs
set_input_delay -clock clk8 -min [expr {$input_min_fraction * $period_ns}] $synchronous_inputs

# asynchronous inputs
# rst_n releases and cal_result and report_strobe change at any time. Each enters a two-register
# synchroniser, so the wire to its first stage is only bounded to one period, and has no hold check.
# The input delay only gives them a clock, which leaves no endpoint unconstrained.
set_input_delay -clock clk8 0 $asynchronous_inputs
set_max_delay -ignore_clock_latency -from $asynchronous_inputs $period_ns
set_false_path -hold -from $asynchronous_inputs
