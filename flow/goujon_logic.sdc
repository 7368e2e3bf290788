# times in ps and loads in fF, the units of the ASAP7 Liberty
source /opt/signoff/sdc.tcl

set period 4000
set code_outputs [get_ports {band[*] fine[*] dco_en div_rst ratio_p ratio_s[*] locked}]
set bus_inputs [get_ports {bus_write bus_address[*] bus_data[*]}]

# clocks
create_clock -name ref_clk -period $period [get_ports ref_clk]

# the DCO's fastest, 9.224 GHz at ff, over the least ratio, 12 (dco bench, clean
# sign-off run of commit e1aee02); band search runs the DCO over its whole range
create_clock -name div_clk -period 1300 [get_ports div_clk]

# refbuf's edges are under 25 ps, and the counters' output is taken as no slower
set_input_transition 25 [get_ports {ref_clk div_clk}]

# a kit buffer stands in for the TDC's retiming flops, the register master and the
# reset synchroniser
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [get_ports {tdc_q[*] bus_write bus_address[*] bus_data[*] rst_n}]

# 2 fF of code input at the DCO and the counters, and 3 fF for about 20 um of wire
set_load 5 $code_outputs
set_load 5 [get_ports {read_data[*]}]

# 5 % on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tdc_q is launched on the falling edge of ref by the TDC's retiming flops, which
# take ref from refbuf ahead of this block's tree, so it counts from the clock port.
# Clock-to-q from the tdc bench, clean sign-off run of commit e1aee02: most 31.50 /
# 47.41 / 21.45 ps and least 17.85 / 27.22 / 12.11 ps at tt / ss / ff.
set_input_delay -clock ref_clk -clock_fall -max 47.41 [get_ports {tdc_q[*]}]
set_input_delay -clock ref_clk -clock_fall -min 12.11 [get_ports {tdc_q[*]}]

# port budgets from the mean arrival of ref_clk at the registers
set outside [at_mean_arrival ref_clk]

# the register master sits in the chip's ref_clk domain: 40 % of the period for its
# logic and wire each way, and no hold credit for its clock-to-q
set_input_delay {*}$outside -max [expr {0.4 * $period}] $bus_inputs
set_input_delay {*}$outside -min 0 $bus_inputs
set_output_delay {*}$outside -max [expr {0.4 * $period}] [get_ports {read_data[*]}]
set_output_delay {*}$outside -min 0 [get_ports {read_data[*]}]

# reset release comes from the chip's synchroniser flop on ref_clk: 20 % of the period
set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]

# a new code must settle within half a reference cycle, which costs the loop at
# most 4 degrees of phase at its 5.5 MHz bandwidth; nothing outside holds it
set_output_delay {*}$outside -max [expr {0.5 * $period}] $code_outputs
set_output_delay {*}$outside -min 0 $code_outputs

# The Gray register crosses into ref_clk through two-flop synchronisers, so its
# bits need a bound on skew, not a clock relation: one div_clk period from the
# register to either first stage, and no hold check. OpenSTA has no
# -datapath_only, and -ignore_clock_latency is its form of it.
set_max_delay -ignore_clock_latency 1300 -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# In reset the sequencer holds dco_en low and div_rst high, so div_clk is still
# when rst_n is released and the counter's release has no div_clk edge to race.
set_false_path -from [get_ports rst_n] -to [get_clocks div_clk]
