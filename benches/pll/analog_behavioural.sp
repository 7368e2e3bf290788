* refbuf and tdc on transistors; the oscillator and the divider behavioural,
* fitted to the DCO and divider at this corner by the bench's own runs
Xrefbuf vdd 0 ref_in ref_clk refbuf
Xtdc vdd 0 ref_clk div_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc

Bcode code 0 v = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5)) / v(vdd)
Aoscillator code d_dco dco_fit
Adivider d_dco d_divided divider_fit
Adrive [d_divided] [div_clk] divider_drive
.include fit.sp
