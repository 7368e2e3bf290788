DCO codes stepped at the ring's rising edges, loaded by its buffer, the 10 fF output load and the divider
* The supplies ramp up and the run starts with uic, so no operating point is taken.
vsupply vdd 0 pwl(0 0 50p {vdd})
venable enable 0 pwl(0 0 60p 0 80p {vdd})
vlow low 0 0
.include divider_controls.sp

Xdco vdd 0 enable band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ring dco
Xbuffer vdd 0 ring clk_out prescaler_in dco_buffer
Cout clk_out 0 {10f*passive_scale}
Xprescaler vdd 0 prescaler_in mc prescaler_out prescaler45
Xcounters vdd 0 prescaler_out reset ratio_p ratio_s0 ratio_s1 mc div_clk counters

* div_clk's loads in the loop: the TDC line's first stage, with its sampler and the next
* stage on its output, and the logic's cycle counter
Xline vdd 0 div_clk line0 tdc_stage
Cline line0 0 {0.3f*passive_scale}
Clogic div_clk 0 {0.5f*passive_scale}

* the code list, one state per rising edge of the ring, from a state machine
Asense [ring] [d_ring] sense
Aone d_one one
Azero d_zero zero
Acodes [d_one] d_ring d_zero [d_band0 d_band1 d_band2 d_band3 d_band4
+ d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_done] codes
Aband [d_band0 d_band1 d_band2 d_band3 d_band4] [band0 band1 band2 band3 band4] band_drive
Adrive [d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_done] [fine0 fine1 fine2 fine3 fine4 fine5 done] drive
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model one d_pullup load=1f
.model zero d_pulldown load=1f
.model codes d_state clk_delay=1p reset_delay=1p state_file="codes.in" reset_state=0
+ input_load=1f clk_load=1f reset_load=1f
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p
* Band lines switch the bank's gates, 2.2 pF at the top bit. A 20 ps edge kicks a ring node
* back through its threshold, so they ramp over 60 ps.
.model band_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=60p t_fall=60p

.options @OPTIONS@ acct
.control
save v(clk_out) v(ring) v(div_clk) v(prescaler_out) v(done) v(band0) v(band1) v(band2) v(band3) v(band4) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5)
stop when v(done) > 0.3
tran 1p @TSTOP@ 0 @MAXSTEP@ uic
rusage all
set wr_singlescale
wrdata dco_wave.txt v(clk_out) v(band0) v(band1) v(band2) v(band3) v(band4) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(div_clk) v(prescaler_out) v(ring)
.endc
.end
