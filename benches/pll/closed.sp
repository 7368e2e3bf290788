goujon closed loop, logic in d_cosim
* The supply ramps up and the run starts with uic, so no operating point is taken:
* at ff and -40 C the one with the logic's outputs unknown failed with NaN in the
* device models (design notes, DCO, "Operating point at -40 C"). The registers are
* written from 0.5 ns on.
vsupply vdd 0 pwl(0 0 50p {vdd})
vzero zero 0 0
.include stimulus.sp
Rsource ref_source ref_in {50*passive_scale}

.include @ANALOG@

* the logic's pins: clock tree on ref_clk, one flop input on each other net
Cclock ref_clk 0 {5f*passive_scale}
Cdivider div_clk 0 {0.5f*passive_scale}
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

Ain [ref_clk div_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ rst_n bus_write bus_address0 bus_address1 bus_address2
+ bus_data0 bus_data1 bus_data2 bus_data3 bus_data4 bus_data5 bus_data6 bus_data7]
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
.model goujon_logic d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=50p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p

.options @OPTIONS@ acct
.control
save v(vdd) v(ref_clk) v(div_clk) v(div_rst) v(dco_en) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) @SUPPLY_BRANCHES@ @SAVE@
@STOP@
tran 1p @TSTOP@ 0 @MAXSTEP@ uic
rusage all
let rail = v(vdd)[length(v(vdd)) - 1]
let half = rail / 2
set wr_singlescale
wrdata wave.txt v(ref_clk) v(div_clk)
wrdata codes.txt v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(dco_en)
@WRITE@
let power_mw = 0
echo "# supply power_mw" > power.txt
foreach supply @SUPPLIES@
  meas tran supply_current avg i(v$supply) from=@POWER_FROM@ to=@POWER_TO@
  let supply_mw = -supply_current * rail * 1000
  let power_mw = power_mw + supply_mw
  echo "$supply $&supply_mw" >> power.txt
end
echo "analog_power_mw $&power_mw" >> power.txt
meas tran release_s when v(div_rst)=$&half fall=1
echo "release_s $&release_s" > release.txt
.endc
.end
