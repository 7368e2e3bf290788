* refbuf, tdc, dco and dco_buffer on transistors; the divider behavioural
Xrefbuf vdd 0 ref_in ref_clk refbuf
Xtdc vdd 0 ref_clk div_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc
Xdco vdd 0 dco_en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ring dco
Xbuffer vdd 0 ring clk_out prescaler_in dco_buffer
Cout clk_out 0 {10f*passive_scale}

* the prescaler stays as the buffer's load, its output unused
Xprescaler vdd 0 prescaler_in 0 prescaler_out prescaler45

Asense [prescaler_in] [d_dco] dco_sense
Adivider d_dco d_divided divider_fit
Adrive [d_divided] [div_clk] divider_drive
.model dco_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.include fit.sp
