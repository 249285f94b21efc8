# Worst setup and hold slack of the routed block at one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_DATABASE)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# reports
set reports $::env(FLOW_REPORTS)
report_parasitic_annotation > $reports
check_setup -verbose >> $reports
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} >> $reports
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} >> $reports

# tap words alone, with enough digits for the flow script's bound test
report_checks -to [get_ports {pre_word[*] main_word[*] post_word[*]}] -path_delay min_max \
    -format full_clock_expanded -digits 5 > $::env(FLOW_TAP_REPORT)

# figures
foreach {name side} {setup max hold min} {
  puts [format "%s_slack = %.4f" $name [worst_slack -$side]]
}
