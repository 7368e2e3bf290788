# one corner of the routed logic in its own session: the libraries in
# FLOW_LIBERTY, the netlist and parasitics in FLOW_RESULTS
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design goujon_logic
read_spef $::env(FLOW_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# loads set by the SDC are timed only after the parasitics are read again
read_spef $::env(FLOW_RESULTS)/6_final.spef

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 1
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 1
report_check_types -violators -digits 1

report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
