goujon logic in d_cosim: register writes and warm start from digital sources

.param vdd=0.7

* levels and clock
Vone one 0 {vdd}
Vzero zero 0 0
Vref ref_clk 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
Vrst rst_n 0 PWL(0 0 3n 0 3.05n {vdd})

* TDC at code 8, then code 10 from 40 ns
Vcode qhigh 0 PWL(0 0 40n 0 40.05n {vdd})

* writes on the edges at 9, 13, 17 and 21 ns: BAND 20, FINE 40, GAIN 32, CTRL 9
Vwrite bus_write 0 PWL(0 0 7n 0 7.05n {vdd} 23n {vdd} 23.05n 0)
Vaddress0 bus_address0 0 PWL(0 0 11n 0 11.05n {vdd} 15n {vdd} 15.05n 0)
Vaddress1 bus_address1 0 PWL(0 0 7n 0 7.05n {vdd} 15n {vdd} 15.05n 0)
Vaddress2 bus_address2 0 PWL(0 0 15n 0 15.05n {vdd} 19n {vdd} 19.05n 0)
Vdata0 bus_data0 0 PWL(0 0 19n 0 19.05n {vdd} 23n {vdd} 23.05n 0)
Vdata2 bus_data2 0 PWL(0 0 7n 0 7.05n {vdd} 11n {vdd} 11.05n 0)
Vdata3 bus_data3 0 PWL(0 0 11n 0 11.05n {vdd} 15n {vdd} 15.05n 0 19n 0 19.05n {vdd} 23n {vdd} 23.05n 0)
Vdata4 bus_data4 0 PWL(0 0 7n 0 7.05n {vdd} 11n {vdd} 11.05n 0)
Vdata5 bus_data5 0 PWL(0 0 11n 0 11.05n {vdd} 19n {vdd} 19.05n 0)

* bridges and logic
Ain [ref_clk zero one one one one one one one one qhigh qhigh zero zero zero zero zero zero
+ rst_n bus_write bus_address0 bus_address1 bus_address2
+ bus_data0 zero bus_data2 bus_data3 bus_data4 bus_data5 zero zero]
+ [d_ref d_div d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ d_rst_n d_write d_address0 d_address1 d_address2
+ d_data0 d_data1 d_data2 d_data3 d_data4 d_data5 d_data6 d_data7] to_logic
Alogic [d_ref d_div d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ d_rst_n d_write d_address0 d_address1 d_address2
+ d_data0 d_data1 d_data2 d_data3 d_data4 d_data5 d_data6 d_data7]
+ [d_band0 d_band1 d_band2 d_band3 d_band4 d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5
+ d_dco_en d_div_rst d_ratio_p d_ratio_s0 d_ratio_s1 d_locked] goujon_logic
Aout [d_band0 d_band1 d_band2 d_band3 d_band4 d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5
+ d_dco_en d_div_rst d_ratio_p d_ratio_s0 d_ratio_s1 d_locked]
+ [band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5
+ dco_en div_rst ratio_p ratio_s0 ratio_s1 locked] from_logic

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model goujon_logic d_cosim simulation="ivlng" sim_args=["build/rtl/goujon_cosim.vvp"] delay=50p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p

.options method=trap acct
.control
set num_threads=1
tran 1p 60n 0 2p
rusage all

* codes from the bridged outputs
let band = (v(band0) gt 0.35) + 2*(v(band1) gt 0.35) + 4*(v(band2) gt 0.35) + 8*(v(band3) gt 0.35) + 16*(v(band4) gt 0.35)
let fine = (v(fine0) gt 0.35) + 2*(v(fine1) gt 0.35) + 4*(v(fine2) gt 0.35) + 8*(v(fine3) gt 0.35) + 16*(v(fine4) gt 0.35) + 32*(v(fine5) gt 0.35)
let ratio = (v(ratio_s0) gt 0.35) + 2*(v(ratio_s1) gt 0.35) + 4*(v(ratio_p) gt 0.35)

meas tran band_before find band at=24n
meas tran band_loaded find band at=28n
meas tran fine_before find fine at=24n
meas tran fine_loaded find fine at=28n
meas tran dco_en_idle find v(dco_en) at=24n
meas tran div_rst_idle find v(div_rst) at=24n
meas tran dco_en_track find v(dco_en) at=28n
meas tran div_rst_track find v(div_rst) at=32n
meas tran fine_tracking find fine at=40n
meas tran fine_after_step find fine at=43n
meas tran ratio_code find ratio at=50n
meas tran locked_level find v(locked) at=50n
meas tran release_time when v(dco_en)=0.35 rise=1
meas tran div_release_time when v(div_rst)=0.35 fall=1
meas tran release_delay trig v(ref_clk) val=0.35 rise=7 targ v(dco_en) val=0.35 rise=1
meas tran div_rst_delay trig v(ref_clk) val=0.35 rise=7 targ v(div_rst) val=0.35 fall=1
meas tran fine_delay trig v(ref_clk) val=0.35 rise=11 targ v(fine0) val=0.35 rise=1
meas tran band_delay trig v(ref_clk) val=0.35 rise=7 targ v(band2) val=0.35 rise=1
meas tran fine_mean avg fine from=41.025n to=57.025n
meas tran div_rst_at_reset when v(div_rst)=0.35 rise=1

* expected levels; a wrong one ends the run with status 1
let wrong = (band_before ne 16) + (band_loaded ne 20) + (fine_before ne 32) + (fine_loaded ne 40)
let wrong = wrong + (dco_en_idle gt 0.35) + (div_rst_idle lt 0.35) + (dco_en_track lt 0.35) + (div_rst_track gt 0.35)
let wrong = wrong + (fine_tracking ne 40) + (fine_after_step ne 39) + (ratio_code ne 2) + (locked_level gt 0.35)
let wrong = wrong + (abs(div_release_time - release_time - 4n) gt 1p)
echo cosim_failures = $&wrong
if wrong > 0
  quit 1
end
quit 0
.endc
.end
