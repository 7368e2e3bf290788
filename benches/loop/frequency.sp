frequency of the DCO at one code, loaded by its buffer, the 10 fF output load and the divider at N = 14
vsupply vdd 0 {vdd}
ven en 0 pwl(0 0 20p 0 40p {vdd})
vzero zero 0 0
vhigh high 0 {vdd}
.include codes.sp

Xdco vdd 0 en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ring dco
Xbuffer vdd 0 ring clk_out prescaler_in dco_buffer
Xprescaler vdd 0 prescaler_in mc prescaler_out prescaler45
Xcounters vdd 0 prescaler_out zero zero zero high mc div_clk counters
Cout clk_out 0 {10f*passive_scale}

* TDC line input and the logic's divider counter on div_clk
Cdiv div_clk 0 {1f*passive_scale}

.options method=trap chgtol=1e-17 rshunt=1e10
.control
tran 1p 5n 0 2p
rusage all
let half = v(vdd)[0] / 2
meas tran first when v(clk_out)=$&half rise=3
meas tran last when v(clk_out)=$&half rise=7
let frequency_hz = 4 / (last - first)
echo "frequency_hz $&frequency_hz" > frequency.txt
.endc
.end
