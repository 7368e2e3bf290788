# port budgets count from the built tree, so the SDC is read again before repair
set ::clock_tree_built 1
read_sdc $::env(GOUJON_SDC)
estimate_parasitics -placement

repair_timing_helper -setup -max_iterations 100
repair_timing_helper -hold
detailed_placement
check_placement -verbose
