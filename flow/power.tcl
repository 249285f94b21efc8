# Power of the routed block at one corner while the lane sends data
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_DATABASE)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# activity
# clk8 runs at the SDC's 3.2 ns. During data the logic sends its own PRBS7, and the register
# port, the far end's reports and cal_result hold, so every input is static, and the reset is
# released. The data path's registers get their transitions per clk8 cycle below: a bit of
# random data changes with probability 1/2 at each new value, the serialiser's bytes and the tap
# words take a new value every cycle, and the PRBS state and the serialiser's high byte every
# second cycle. Every other register keeps its value, which OpenSTA finds by propagating the
# static inputs through it.
set_power_activity -input -activity 0 -duty 0.5
set_power_activity -input_ports rst_n -activity 0 -duty 1
set data_path {
    reset_sync.*           0    1
    prbs.state*            0.25 0.5
    serialiser.high_phase* 1.0  0.5
    serialiser.high_byte*  0.25 0.5
    serialiser.byte_out*   0.5  0.5
    taps.*                 0.5  0.5
}
set registers [all_registers -cells]
foreach {pattern activity duty} $data_path {
    set count 0
    foreach register $registers {
        if {[string match $pattern [get_full_name $register]]} {
            set_power_activity -pins [get_pins -of_objects $register -filter "direction==output"] \
                -activity $activity -duty $duty
            incr count
        }
    }
    puts "data_registers $pattern = $count"
}

report_power -digits 4 > $::env(FLOW_POWER_REPORT)
