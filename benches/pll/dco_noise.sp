DCO ring nodes held at bias points of its cycle, for the device noise current into them
* Each ring node is held by a source, so every stage sees its input and output at
* the cycle's voltages and its noise flows into the holding sources. The
* weighted output sums those currents, each scaled by its node's impulse
* sensitivity at that phase.
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
.include dco_codes.sp

Xdco vdd 0 enable band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ring dco
Xbuffer vdd 0 ring clk_out prescaler_in dco_buffer
Cout clk_out 0 {10f*passive_scale}

vhold_a xdco.a 0 dc 0 ac 1
vhold_b xdco.b 0 dc 0 ac 1
vhold_out ring 0 dc 0 ac 1
hweight_a weight_a 0 vhold_a 0
hweight_b weight_b weight_a vhold_b 0
hweight_out weighted weight_b vhold_out 0

* KLU breaks .noise, so sparse. Each bias point takes a fresh operating point,
* which source stepping finds in about 70 iterations and gmin stepping in 900.
.options sparse rshunt=1e10 gminsteps=0 acct
.control
set wr_vecnames
set wr_singlescale
set numdgt=12
@ANALYSES@
rusage all
.endc
.end
