dco bench: every band at fine 0 and 63, and every fine code in bands 0, 16 and 31

* The supplies ramp up in each transient, which then starts with uic and needs no operating
* point. The dc values serve the one operating point, taken with the ring stopped.
vsupply vdd 0 dc {vdd} pwl(0 0 50p {vdd})
vcore core 0 dc {vdd} pwl(0 0 50p {vdd}) $ the dco alone, for its power

* enable from a logic stand-in, low through the ramp and high from 130 ps
vstart start 0 dc {vdd} pwl(0 0 50p {vdd} 100p {vdd} 130p 0)
Nenp en start vdd vdd pmos_lvt l=20n nfin=2
Nenn en start 0 0 nmos_lvt l=20n nfin=2
cwen en 0 {0.15f*passive_scale*wire_scale}

* Codes step within a transient. Each bit is a pulse train whose low and high levels, delay,
* width and period the control block sets before each run, so that the code advances by one
* every hold from start.
.param edge=40p
.param b0lo=0 b0hi=0 b0td=1 b0pw=1 b0per=2
.param b1lo=0 b1hi=0 b1td=1 b1pw=1 b1per=2
.param b2lo=0 b2hi=0 b2td=1 b2pw=1 b2per=2
.param b3lo=0 b3hi=0 b3td=1 b3pw=1 b3per=2
.param b4lo=0 b4hi=0 b4td=1 b4pw=1 b4per=2
.param f0lo=0 f0hi=0 f0td=1 f0pw=1 f0per=2
.param f1lo=0 f1hi=0 f1td=1 f1pw=1 f1per=2
.param f2lo=0 f2hi=0 f2td=1 f2pw=1 f2per=2
.param f3lo=0 f3hi=0 f3td=1 f3pw=1 f3per=2
.param f4lo=0 f4hi=0 f4td=1 f4pw=1 f4per=2
.param f5lo=0 f5hi=0 f5td=1 f5pw=1 f5per=2
vband0 band0 0 dc 0 pulse({b0lo} {b0hi} {b0td} {edge} {edge} {b0pw} {b0per})
vband1 band1 0 dc 0 pulse({b1lo} {b1hi} {b1td} {edge} {edge} {b1pw} {b1per})
vband2 band2 0 dc 0 pulse({b2lo} {b2hi} {b2td} {edge} {edge} {b2pw} {b2per})
vband3 band3 0 dc 0 pulse({b3lo} {b3hi} {b3td} {edge} {edge} {b3pw} {b3per})
vband4 band4 0 dc 0 pulse({b4lo} {b4hi} {b4td} {edge} {edge} {b4pw} {b4per})
vfine0 fine0 0 dc 0 pulse({f0lo} {f0hi} {f0td} {edge} {edge} {f0pw} {f0per})
vfine1 fine1 0 dc 0 pulse({f1lo} {f1hi} {f1td} {edge} {edge} {f1pw} {f1per})
vfine2 fine2 0 dc 0 pulse({f2lo} {f2hi} {f2td} {edge} {edge} {f2pw} {f2per})
vfine3 fine3 0 dc 0 pulse({f3lo} {f3hi} {f3td} {edge} {edge} {f3pw} {f3per})
vfine4 fine4 0 dc 0 pulse({f4lo} {f4hi} {f4td} {edge} {edge} {f4pw} {f4per})
vfine5 fine5 0 dc 0 pulse({f5lo} {f5hi} {f5td} {edge} {edge} {f5pw} {f5per})

xdco core 0 en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ring dco
xbuffer vdd 0 ring clk div dco_buffer
cload clk 0 {10f*passive_scale} $ next stage
cdiv div 0 {0.6f*passive_scale} $ prescaler clock input, which isolated by the buffer barely moves the ring

* Gear, because trap at 30 to 50 points a cycle left about 0.05 % of numerical jitter on each
* period, a third of a fine step; gear holds it near 0.003 % at its own step. Steps over 14 ps
* stop the slowest band on a time step too small.
.options method=gear acct
.control
set num_threads=1
option numdgt=7

* stopped ring
op
let level = v(vdd)
set vlevel = "$&level"
let off_na = -i(vcore) * 1e9
echo "off_current_na = $&off_na"

save ring vcore#branch
echo "band fine freq_ghz" > dco_table.txt
set half = "$&level"
let half = $vlevel / 2
set half = "$&half"
set best_distance = 1e3
set best_power = 0
set best_freq = 0
set failed = 0

* A code is held for hold; its period is taken from the first crossing, rising or falling,
* a lead after the code changes, to the next crossing the same way, so hold covers the lead and
* one and a half periods, and half a period more after a band step.
set lead = 0.3
set margin = 1.04
set startup = 8

* slowest code first, which sets the hold of the first band group
tran 10p 7n uic
meas tran first when v(ring)=$half rise=5 > /dev/null
meas tran final when v(ring)=$half rise=6 > /dev/null
let measured = final - first
set slowest = "$&measured"
destroy

* band sweeps in groups of eight bands, at fine 0 and then at fine 63. A jump of the fine code
* from 0 to 63 within a run stopped it on a time step too small at the ring's first node.
set period = $slowest
foreach fine 0 63
  foreach group 0 1 2 3
    if $fine = 0
      set group_period = $period
      set period_$group = $period
    end
    if $fine = 63
      if $group = 0
        set group_period = $period_0
      end
      if $group = 1
        set group_period = $period_1
      end
      if $group = 2
        set group_period = $period_2
      end
      if $group = 3
        set group_period = $period_3
      end
    end
    let hold = ($lead + 1.5 + 0.5) * $group_period * $margin
    let start = $startup * $group_period
    let step = $group_period / 40
    if step gt 10e-12
      let step = 10e-12
    end
    let ahead = $lead * $group_period
    set hold = "$&hold"
    set start = "$&start"
    set step = "$&step"
    set ahead = "$&ahead"
    foreach k 0 1 2
      let td = $start + 2^$k * $hold
      let pw = 2^$k * $hold - 40e-12
      let per = 2^($k + 1) * $hold
      alterparam b{$k}lo = 0
      alterparam b{$k}hi = $vlevel
      alterparam b{$k}td = $&td
      alterparam b{$k}pw = $&pw
      alterparam b{$k}per = $&per
    end
    foreach k 3 4
      let bit = floor($group * 8 / 2^$k) - 2 * floor($group * 8 / 2^($k + 1))
      let volts = bit * $vlevel
      alterparam b{$k}lo = $&volts
      alterparam b{$k}hi = $&volts
    end
    let volts = $fine / 63 * $vlevel
    foreach k 0 1 2 3 4 5
      alterparam f{$k}lo = $&volts
      alterparam f{$k}hi = $&volts
    end
    reset
    let stop = $start + 8 * $hold + 2 * $group_period
    tran $step $&stop uic

    let n = 0
    while n < 8
      let band = $group * 8 + n
      let from = $start + n * $hold + $ahead
      let until = $start + (n + 1) * $hold
      meas tran rise1 when v(ring)=$half rise=1 td=$&from > /dev/null
      meas tran rise2 when v(ring)=$half rise=2 td=$&from > /dev/null
      meas tran fall1 when v(ring)=$half fall=1 td=$&from > /dev/null
      meas tran fall2 when v(ring)=$half fall=2 td=$&from > /dev/null
      let measured = rise2 - rise1
      let late = rise2
      if fall1 lt rise1
        let measured = fall2 - fall1
        let late = fall2
      end
      if late gt until
        set failed = 1
      end
      meas tran current avg vcore#branch from=$&from to=$&late > /dev/null
      let freq = 1e-9 / measured
      let keep = 1
      if band = 0
        let keep = 0
      end
      if band = 16
        let keep = 0
      end
      if band = 31
        let keep = 0
      end
      if keep = 1
        echo "$&band $fine $&freq" >> dco_table.txt
      end
      if $fine = 0
        set period = "$&measured"
        if band = 16
          set band16_period = "$&measured"
        end
        if band = 31
          set band31_period = "$&measured"
        end
      end
      let power = -current * $vlevel * 1e3
      let distance = abs(freq - 3.5)
      if distance lt $best_distance
        set best_distance = "$&distance"
        set best_power = "$&power"
        set best_freq = "$&freq"
      end
      let n = n + 1
    end
    destroy
  end
end

* fine sweeps, 0 to 63 with the band held
foreach band 0 16 31
  if $band = 0
    set period = $slowest
  end
  if $band = 16
    set period = $band16_period
  end
  if $band = 31
    set period = $band31_period
  end
  let hold = ($lead + 1.5) * $period * $margin
  let start = $startup * $period
  let step = $period / 45
  if step gt 10e-12
    let step = 10e-12
  end
  let ahead = $lead * $period
  set hold = "$&hold"
  set start = "$&start"
  set step = "$&step"
  set ahead = "$&ahead"
  foreach k 0 1 2 3 4
    let bit = floor($band / 2^$k) - 2 * floor($band / 2^($k + 1))
    let volts = bit * $vlevel
    alterparam b{$k}lo = $&volts
    alterparam b{$k}hi = $&volts
  end
  foreach k 0 1 2 3 4 5
    let td = $start + 2^$k * $hold
    let pw = 2^$k * $hold - 40e-12
    let per = 2^($k + 1) * $hold
    alterparam f{$k}lo = 0
    alterparam f{$k}hi = $vlevel
    alterparam f{$k}td = $&td
    alterparam f{$k}pw = $&pw
    alterparam f{$k}per = $&per
  end
  reset
  let stop = $start + 64 * $hold + 2 * $period
  tran $step $&stop uic

  let n = 0
  while n < 64
    let from = $start + n * $hold + $ahead
    let until = $start + (n + 1) * $hold
    meas tran rise1 when v(ring)=$half rise=1 td=$&from > /dev/null
    meas tran rise2 when v(ring)=$half rise=2 td=$&from > /dev/null
    meas tran fall1 when v(ring)=$half fall=1 td=$&from > /dev/null
    meas tran fall2 when v(ring)=$half fall=2 td=$&from > /dev/null
    let measured = rise2 - rise1
    let late = rise2
    if fall1 lt rise1
      let measured = fall2 - fall1
      let late = fall2
    end
    if late gt until
      set failed = 1
    end
    meas tran current avg vcore#branch from=$&from to=$&late > /dev/null
    let freq = 1e-9 / measured
    echo "$band $&n $&freq" >> dco_table.txt
    let power = -current * $vlevel * 1e3
    let distance = abs(freq - 3.5)
    if distance lt $best_distance
      set best_distance = "$&distance"
      set best_power = "$&power"
      set best_freq = "$&freq"
    end
    let n = n + 1
  end
  destroy
end

echo "power_mw = $best_power"
echo "power_freq_ghz = $best_freq"
echo "window_overruns = $failed"
rusage all
.endc
.end
