# Corner report on the routed sequencer

# Load one corner
read_liberty $::env(REPORT_LIBERTY)
read_db $::env(REPORT_ODB)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(REPORT_RCX_RULES)

# Report slack and routing
puts "corner $::env(REPORT_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_antennas
puts "routed [design_is_routed -verbose]"
