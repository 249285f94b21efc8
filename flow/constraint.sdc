# tamseg_ctrl constraints

# Tap word window at the retimers, in ns after the rising clk8 edge at this block's clk8 port
# (estimates until the retimer's window is measured)
# first latch closes at the falling edge (1.6 ns) plus the retimer's clock buffer, less its setup
set tap_latest_ns 1.3
# second latch (bits 4 to 7) closes at the rising edge plus the retimer's clock buffer, plus its hold
set tap_earliest_ns 0.1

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
# earliest against the rising edge of the launch, where the second latch closes. Both count from
# clk8 at this block's port, so the logic's own clock tree adds to the arrival.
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
