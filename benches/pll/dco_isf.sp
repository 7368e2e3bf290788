DCO held at its N = 14 codes with charge kicks into its ring nodes, loaded by its buffer, the 10 fF output load and the divider
* The supplies ramp up and the run starts with uic, as in the stepped DCO runs. The
* unkicked run has the same kick sources at zero charge, so both runs take the
* same time steps up to the first kick.
vsupply vdd 0 pwl(0 0 50p {vdd})
venable enable 0 pwl(0 0 60p 0 80p {vdd})
.include divider_controls.sp
.include dco_codes.sp
.include @KICKS@

Xdco vdd 0 enable band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ring dco
Xbuffer vdd 0 ring clk_out prescaler_in dco_buffer
Cout clk_out 0 {10f*passive_scale}
Xprescaler vdd 0 prescaler_in mc prescaler_out prescaler45
Xcounters vdd 0 prescaler_out reset ratio_p ratio_s0 ratio_s1 mc div_clk counters

* div_clk's loads in the loop, as in the stepped DCO runs
Xline vdd 0 div_clk line0 tdc_stage
Cline line0 0 {0.3f*passive_scale}
Clogic div_clk 0 {0.5f*passive_scale}

.options @OPTIONS@ acct
.control
save v(clk_out) v(ring) v(xdco.a) v(xdco.b)
tran 1p @TSTOP@ 0 @MAXSTEP@ uic
rusage all
set wr_singlescale
set numdgt=12
wrdata dco_isf_wave.txt v(clk_out) v(ring) v(xdco.a) v(xdco.b)
.endc
.end
