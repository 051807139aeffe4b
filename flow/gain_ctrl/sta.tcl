# one corner of the routed block, 5% derate both ways
foreach liberty $::env(STA_LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(STA_NETLIST)
link_design gain_ctrl
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_clock_skew

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "period_ns = [format %.4f [get_property [get_clocks clk] period]]"
