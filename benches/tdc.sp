tdc bench: divider offset swept across the line, then 1 ns early and 1 ns late

* the sweep values are set from the control block
.param period=4n
.param ref_delay=1.5n
.param sweep_start=-60p
.param sweep_step=5p
.param sweep_cycles=21
.param div_edge=30p

vsupply vdd 0 {vdd}

* reference from a 50 ohm source through refbuf
vref refsrc 0 pulse(0 {vdd} {ref_delay} 50p 50p {period/2-50p} {period})
rref refsrc refin {50*passive_scale}
cwrefin refin 0 {0.15f*passive_scale*wire_scale}
xrefbuf vdd 0 refin ref refbuf
cclock ref 0 {5f*passive_scale} $ logic clock tree

* divider waveform, inverted, high for 2 ns of each cycle
* the sweep runs a slightly long period, so the divider edge slips by sweep_step a cycle;
* two more pulses 6 ns apart then land 1 ns before and 1 ns after the next two reference edges
vsweep divmid 0 pulse({vdd} 0 {ref_delay+sweep_start} {div_edge} {div_edge} {period/2-div_edge} {period+sweep_step} {sweep_cycles})
vsaturate divsrc divmid pulse(0 {-vdd} {ref_delay+sweep_cycles*period-1n} {div_edge} {div_edge} {period/2-div_edge} 6n 2)

* counters' output stage stand-in
Ndivp div divsrc vdd vdd pmos_lvt l=20n nfin=4
Ndivn div divsrc 0 0 nmos_lvt l=20n nfin=4
cwdiv div 0 {0.15f*passive_scale*wire_scale}
ccount div 0 {1f*passive_scale} $ logic's divider-cycle counter

xtdc vdd 0 ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc

* logic flop inputs
cq0 q0 0 {0.59f*passive_scale}
cq1 q1 0 {0.59f*passive_scale}
cq2 q2 0 {0.59f*passive_scale}
cq3 q3 0 {0.59f*passive_scale}
cq4 q4 0 {0.59f*passive_scale}
cq5 q5 0 {0.59f*passive_scale}
cq6 q6 0 {0.59f*passive_scale}
cq7 q7 0 {0.59f*passive_scale}
cq8 q8 0 {0.59f*passive_scale}
cq9 q9 0 {0.59f*passive_scale}
cq10 q10 0 {0.59f*passive_scale}
cq11 q11 0 {0.59f*passive_scale}
cq12 q12 0 {0.59f*passive_scale}
cq13 q13 0 {0.59f*passive_scale}
cq14 q14 0 {0.59f*passive_scale}
cq15 q15 0 {0.59f*passive_scale}

* chgtol and trtol bring the step control down to femtofarad charges, so no fast edge is stepped
* over. A Newton step that fails leaves a wild iterate that the models do not recover from.
* rshunt (100 pS to ground) keeps nodes that float at -40 C from making the matrix singular.
.options method=trap chgtol=1e-17 trtol=3 rshunt=1e10 acct

.control
set num_threads=1
option numdgt=7

* A short first run reads the code and the line's stage delay with the divider edge near
* coincidence. The sweep then runs from a stage before code 16 to a stage past code 0 in 21 points
* 0.9 of a stage apart, wherever the samplers' setup puts the codes at a corner or wire load.
let first_start = 20p
alterparam sweep_start = $&first_start
reset
save vdd ref div xtdc.t0 xtdc.t15 xtdc.clk xtdc.s0 xtdc.s1 xtdc.s2 xtdc.s3 xtdc.s4 xtdc.s5 xtdc.s6 xtdc.s7 xtdc.s8 xtdc.s9 xtdc.s10 xtdc.s11 xtdc.s12 xtdc.s13 xtdc.s14 xtdc.s15
tran 1p 2.2n 0 20p
let half = v(vdd)[0] / 2
meas tran tref when v(ref)=$&half rise=1 > /dev/null
meas tran tdiv when v(div)=$&half rise=1 > /dev/null
meas tran tfirst when v(xtdc.t0)=$&half fall=1 > /dev/null
meas tran tlast when v(xtdc.t15)=$&half rise=1 > /dev/null
meas tran tclk when v(xtdc.clk)=$&half rise=1 > /dev/null
rusage trantime tranpoints traniter
let stage = (tlast - tfirst) / 15

* samplers' code 200 ps after their clock, odd samplers inverted as the latches take them
let at = tclk + 200p
let first_code = 0
let even = 1
foreach name xtdc.s0 xtdc.s1 xtdc.s2 xtdc.s3 xtdc.s4 xtdc.s5 xtdc.s6 xtdc.s7 xtdc.s8 xtdc.s9 xtdc.s10 xtdc.s11 xtdc.s12 xtdc.s13 xtdc.s14 xtdc.s15
  meas tran level find v($name) at=$&at > /dev/null
  let first_code = first_code + even * (level gt half) + (1 - even) * (level lt half)
  let even = 1 - even
end

let sweep_start = first_start - (17 - first_code) * stage
let sweep_step = 0.9 * stage
let offset_ps = (tdiv - tref) * 1e12
let stage_ps = stage * 1e12
let clk_ps = (tclk - tref) * 1e12
echo "first run: code $&first_code at $&offset_ps ps, line stage $&stage_ps ps, clk $&clk_ps ps after ref"
alterparam sweep_start = $&sweep_start
alterparam sweep_step = $&sweep_step
reset

* the sweep, then the two saturated cycles, to 300 ps past the last edge read
save vdd ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
let cycles = 21
let stop = 1.5n + (cycles + 2) * 4n + 0.3n
set sweep_stop = $&stop
tran 1p $sweep_stop 0 50p

let cycles = 21
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
let ones = (v(q0) gt half) + (v(q1) gt half) + (v(q2) gt half) + (v(q3) gt half) + (v(q4) gt half) + (v(q5) gt half) + (v(q6) gt half) + (v(q7) gt half) + (v(q8) gt half) + (v(q9) gt half) + (v(q10) gt half) + (v(q11) gt half) + (v(q12) gt half) + (v(q13) gt half) + (v(q14) gt half) + (v(q15) gt half)
let word = (v(q0) gt half) + 2*(v(q1) gt half) + 4*(v(q2) gt half) + 8*(v(q3) gt half) + 16*(v(q4) gt half) + 32*(v(q5) gt half) + 64*(v(q6) gt half) + 128*(v(q7) gt half) + 256*(v(q8) gt half) + 512*(v(q9) gt half) + 1024*(v(q10) gt half) + 2048*(v(q11) gt half) + 4096*(v(q12) gt half) + 8192*(v(q13) gt half) + 16384*(v(q14) gt half) + 32768*(v(q15) gt half)

* one row a reference cycle, the code read at the next rising edge as the logic takes it
echo "offset_ps code word" > tdc_table.txt
let n = 1
while n <= cycles + 2
  let next = n + 1
  meas tran tref when v(ref)=$&half rise=$&n > /dev/null
  meas tran tnext when v(ref)=$&half rise=$&next > /dev/null
  let from = tref - 1.5n
  meas tran tdiv when v(div)=$&half rise=1 td=$&from > /dev/null
  let at = tnext + 50p
  meas tran code find ones at=$&at > /dev/null
  meas tran bits find word at=$&at > /dev/null
  let offset = (tdiv - tref) * 1e12
  echo "$&offset $&code $&bits" >> tdc_table.txt
  let n = n + 1
end

* refbuf edges
meas tran rise_start when v(ref)=$&low rise=2 > /dev/null
meas tran rise_end when v(ref)=$&high rise=2 > /dev/null
meas tran fall_start when v(ref)=$&high fall=2 > /dev/null
meas tran fall_end when v(ref)=$&low fall=2 > /dev/null
let ref_rise_ps = (rise_end - rise_start) * 1e12
let ref_fall_ps = (fall_end - fall_start) * 1e12
echo "ref_rise_ps = $&ref_rise_ps"
echo "ref_fall_ps = $&ref_fall_ps"

* clock to q over the saturated pair, where every bit rises and then falls
echo "edge bit delay_ps" > tdc_clkq.txt
let edge = 1
while edge <= 2
  let fall = cycles + edge
  meas tran tfall when v(ref)=$&half fall=$&fall > /dev/null
  let before = tfall - 10p
  let after = tfall + 1n
  let bit = 0
  foreach name q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
    meas tran vbefore find v($name) at=$&before > /dev/null
    meas tran vafter find v($name) at=$&after > /dev/null
    if (vbefore lt half) and (vafter gt half)
      meas tran tq when v($name)=$&half rise=1 td=$&tfall > /dev/null
      let delay = (tq - tfall) * 1e12
      echo "$&edge $&bit $&delay" >> tdc_clkq.txt
    end
    if (vbefore gt half) and (vafter lt half)
      meas tran tq when v($name)=$&half fall=1 td=$&tfall > /dev/null
      let delay = (tq - tfall) * 1e12
      echo "$&edge $&bit $&delay" >> tdc_clkq.txt
    end
    let bit = bit + 1
  end
  let edge = edge + 1
end
rusage trantime tranpoints traniter
.endc
.end
