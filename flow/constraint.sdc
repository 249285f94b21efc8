# tamseg_ctrl constraints

# Tap word window at the retimers, in ns after the rising clk8 edge at this block's clk8 port
# latest: benches/retimer_window.sp at slow keeps every stream bit 1 UI clear of its window up to
# a launch of 0.70 ns and not at 0.75 ns, less 100 ps
set tap_latest_ns 0.60
# earliest: the same bench at slow loses the previous word at a launch of -1.40 ns (-1.30 ns at the
# retimer pins), plus 100 ps. The first latch closing on the previous word at the falling edge
# sets it, and it is checked as a hold at the launching edge with a negative bound.
set tap_earliest_ns -1.15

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
                                   report_post_sign report_pre_sign report_errors[*]}]
set other_outputs [get_ports {word_load seg_tap[*] seg_sign[*] pu_code[*] cal_select cal_clk
                              reg_read_data[*] cal_done cal_fail train_done train_fail}]

# tap words
# The latest arrival is checked against the falling edge, where the first latch closes, and the
# earliest as a hold at the launching edge with the negative bound above. Both count from clk8 at
# this block's port, so the logic's own clock tree adds to the arrival.
set_output_delay -clock clk8 -clock_fall -max [expr {$period_ns / 2 - $tap_latest_ns}] $tap_words
set_output_delay -clock clk8 -min [expr {-$tap_earliest_ns}] -add_delay $tap_words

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
