read_db $::env(SEQ_ODB)
foreach liberty $::env(SEQ_LIBERTY) {
    read_liberty $liberty
}

# one corner a session, so clock latencies never mix corners
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX_RULES)
write_spef $::env(SEQ_SPEF)
read_spef $::env(SEQ_SPEF)

set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
set_propagated_clock [all_clocks]

puts "corner $::env(SEQ_CORNER)"
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
check_antennas
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
