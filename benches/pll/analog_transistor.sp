* every block on transistors, each from its own supply source at {vdd}
vsupply_refbuf vdd_refbuf 0 pwl(0 0 50p {vdd})
vsupply_tdc vdd_tdc 0 pwl(0 0 50p {vdd})
vsupply_dco vdd_dco 0 pwl(0 0 50p {vdd})
vsupply_dco_buffer vdd_dco_buffer 0 pwl(0 0 50p {vdd})
vsupply_prescaler45 vdd_prescaler45 0 pwl(0 0 50p {vdd})
vsupply_counters vdd_counters 0 pwl(0 0 50p {vdd})
Xanalog vdd_refbuf vdd_tdc vdd_dco vdd_dco_buffer vdd_prescaler45 vdd_counters 0
+ ref_in dco_en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5
+ div_rst ratio_p ratio_s0 ratio_s1 ref_clk div_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ clk_out goujon_analog
Cout clk_out 0 {10f*passive_scale}
