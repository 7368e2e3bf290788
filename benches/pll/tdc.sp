TDC transfer: the divider's pulse against the reference from a 50 ohm source through refbuf
vsupply vdd 0 {vdd}
.include tdc_stimulus.sp
Rsource ref_source ref_in {50*passive_scale}

Xrefbuf vdd 0 ref_in ref_clk refbuf
Xtdc vdd 0 ref_clk div_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc

* the logic's pins, as in the closed loop
Cclock ref_clk 0 {5f*passive_scale}
Cq0 q0 0 {0.5f*passive_scale}
Cq1 q1 0 {0.5f*passive_scale}
Cq2 q2 0 {0.5f*passive_scale}
Cq3 q3 0 {0.5f*passive_scale}
Cq4 q4 0 {0.5f*passive_scale}
Cq5 q5 0 {0.5f*passive_scale}
Cq6 q6 0 {0.5f*passive_scale}
Cq7 q7 0 {0.5f*passive_scale}
Cq8 q8 0 {0.5f*passive_scale}
Cq9 q9 0 {0.5f*passive_scale}
Cq10 q10 0 {0.5f*passive_scale}
Cq11 q11 0 {0.5f*passive_scale}
Cq12 q12 0 {0.5f*passive_scale}
Cq13 q13 0 {0.5f*passive_scale}
Cq14 q14 0 {0.5f*passive_scale}
Cq15 q15 0 {0.5f*passive_scale}

* The tdc bench's settings: chgtol and trtol bring the step control down to the
* femtofarad nodes of the line and the samplers, so no edge is stepped over.
.options method=trap chgtol=1e-17 trtol=3 rshunt=1e10 acct
.control
tran 1p @TSTOP@ 0 50p
rusage all
set wr_singlescale
wrdata tdc_wave.txt v(ref_source) v(ref_clk) v(div_clk) v(xtdc.clk) v(xtdc.t0) v(xtdc.t1) v(xtdc.t2) v(xtdc.t3) v(xtdc.t4) v(xtdc.t5) v(xtdc.t6) v(xtdc.t7) v(xtdc.t8) v(xtdc.t9) v(xtdc.t10) v(xtdc.t11) v(xtdc.t12) v(xtdc.t13) v(xtdc.t14) v(xtdc.t15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
