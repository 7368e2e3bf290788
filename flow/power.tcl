# power of the routed logic at tt, every pin's activity from the zero-delay
# replay of the loop model's locked run
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design goujon_logic
read_spef $::env(FLOW_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef

# clock activity comes from the SDC, whose div_clk is the fastest; locked at
# N = 14 the divider runs at the reference rate
create_clock -name div_clk -period 4000 [get_ports div_clk]
set_propagated_clock [get_clocks div_clk]

read_vcd -scope replay/dut $::env(FLOW_VCD)
report_activity_annotation
report_power -digits 4
