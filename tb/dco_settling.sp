DCO at band 19, fine 41 from a uic start, with the floating plates of its band bank
* The loads and solver settings are those of the loop bench's DCO runs at tt.
.include ../../analog/dco.sp
.include ../../analog/dco_buffer.sp
.include ../../analog/prescaler45.sp
.include ../../analog/counters.sp
.include ../../analog/tdc.sp

vsupply vdd 0 pwl(0 0 50p {vdd})
venable enable 0 pwl(0 0 60p 0 80p {vdd})

* band 19 and fine 41, the codes the loop bench finds for N = 14 at tt
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 {vdd}
vfine0 fine0 0 {vdd}
vfine1 fine1 0 0
vfine2 fine2 0 0
vfine3 fine3 0 {vdd}
vfine4 fine4 0 0
vfine5 fine5 0 {vdd}

vratio_p ratio_p 0 0
vratio_s0 ratio_s0 0 0
vratio_s1 ratio_s1 0 pwl(0 0 50p {vdd})
vreset reset 0 0

Xdco vdd 0 enable band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ring dco
Xbuffer vdd 0 ring clk_out prescaler_in dco_buffer
Cout clk_out 0 {10f*passive_scale}
Xprescaler vdd 0 prescaler_in mc prescaler_out prescaler45
Xcounters vdd 0 prescaler_out reset ratio_p ratio_s0 ratio_s1 mc div_clk counters
Xline vdd 0 div_clk line0 tdc_stage
Cline line0 0 {0.3f*passive_scale}
Clogic div_clk 0 {0.5f*passive_scale}

.options method=trap rshunt=1e10 chgtol=1e-13 acct
.control
save v(clk_out) v(xdco.plate0a) v(xdco.plate1a) v(xdco.plate4a)
tran 1p 80n 0 6p uic
rusage all
set wr_singlescale
wrdata settling.txt v(clk_out) v(xdco.plate0a) v(xdco.plate1a) v(xdco.plate4a)
.endc
.end
