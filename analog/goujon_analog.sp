* goujon analog top: the leaf blocks wired as in the block diagram
* every block has its own supply pin, so that its power can be read alone

.subckt goujon_analog vdd_refbuf vdd_tdc vdd_dco vdd_dco_buffer vdd_prescaler45 vdd_counters
+ vss ref_in dco_en band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 div_rst ratio_p ratio_s0 ratio_s1
+ ref_clk div_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk_out
Xrefbuf vdd_refbuf vss ref_in ref_clk refbuf
Xtdc vdd_tdc vss ref_clk div_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc
Xdco vdd_dco vss dco_en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ring dco
Xbuffer vdd_dco_buffer vss ring clk_out prescaler_in dco_buffer
Xprescaler vdd_prescaler45 vss prescaler_in mc prescaler_out prescaler45
Xcounters vdd_counters vss prescaler_out div_rst ratio_p ratio_s0 ratio_s1 mc div_clk counters
.ends goujon_analog
