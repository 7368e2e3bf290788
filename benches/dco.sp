dco bench: every band at fine 0 and 63, and every fine code in bands 0 and 31

* The supplies ramp up in each transient, which then starts with uic. The dc values serve the
* one operating point, taken with the ring stopped.
vsupply vdd 0 dc {vdd} pwl(0 0 50p {vdd})
vcore core 0 dc {vdd} pwl(0 0 50p {vdd}) $ the dco alone, for its power

* enable from a logic stand-in, low through the ramp and high from 130 ps
vstart start 0 dc {vdd} pwl(0 0 50p {vdd} 100p {vdd} 130p 0)
Nenp en start vdd vdd pmos_lvt l=20n nfin=2
Nenn en start 0 0 nmos_lvt l=20n nfin=2
cwen en 0 {0.15f*passive_scale*wire_scale}

* Codes step within a transient, from sources standing in for the logic. Each bit is a pulse
* train whose levels, delay, width and period the control block sets before each run, so that
* the code advances every hold from start.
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
vband0 lband0 0 dc 0 pulse({b0lo} {b0hi} {b0td} {edge} {edge} {b0pw} {b0per})
vband1 lband1 0 dc 0 pulse({b1lo} {b1hi} {b1td} {edge} {edge} {b1pw} {b1per})
vband2 lband2 0 dc 0 pulse({b2lo} {b2hi} {b2td} {edge} {edge} {b2pw} {b2per})
vband3 lband3 0 dc 0 pulse({b3lo} {b3hi} {b3td} {edge} {edge} {b3pw} {b3per})
vband4 lband4 0 dc 0 pulse({b4lo} {b4hi} {b4td} {edge} {edge} {b4pw} {b4per})
vfine0 lfine0 0 dc 0 pulse({f0lo} {f0hi} {f0td} {edge} {edge} {f0pw} {f0per})
vfine1 lfine1 0 dc 0 pulse({f1lo} {f1hi} {f1td} {edge} {edge} {f1pw} {f1per})
vfine2 lfine2 0 dc 0 pulse({f2lo} {f2hi} {f2td} {edge} {edge} {f2pw} {f2per})
vfine3 lfine3 0 dc 0 pulse({f3lo} {f3hi} {f3td} {edge} {edge} {f3pw} {f3per})
vfine4 lfine4 0 dc 0 pulse({f4lo} {f4hi} {f4td} {edge} {edge} {f4pw} {f4per})
vfine5 lfine5 0 dc 0 pulse({f5lo} {f5hi} {f5td} {edge} {edge} {f5pw} {f5per})

* the logic's output resistance on each code line
Rband0 lband0 band0 {2k*passive_scale}
Rband1 lband1 band1 {2k*passive_scale}
Rband2 lband2 band2 {2k*passive_scale}
Rband3 lband3 band3 {2k*passive_scale}
Rband4 lband4 band4 {2k*passive_scale}
Rfine0 lfine0 fine0 {2k*passive_scale}
Rfine1 lfine1 fine1 {2k*passive_scale}
Rfine2 lfine2 fine2 {2k*passive_scale}
Rfine3 lfine3 fine3 {2k*passive_scale}
Rfine4 lfine4 fine4 {2k*passive_scale}
Rfine5 lfine5 fine5 {2k*passive_scale}

xdco core 0 en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ring dco
xbuffer vdd 0 ring clk div dco_buffer
cload clk 0 {10f*passive_scale} $ next stage
cdiv div 0 {0.6f*passive_scale} $ prescaler clock input, which isolated by the buffer barely moves the ring

* Trap with a step of at most a 48th of a run's fastest period: then the steps of adjacent codes
* agree with a 2 ps reference within a few per cent of a step (development runs). No run steps wider
* than an 80th of band 0's period, the band 0 sweep's own step, because a 64th of it stopped that
* sweep once at ff on a time step too small. Periods are taken at the ring's own nodes, whose slow
* edges interpolate well; the buffer's sharp edge at 8 ps a point scattered them by 0.1 %. rshunt
* gives the rail nodes of the off fine weights a dc path: without it the operating point failed at
* ff, and the runs after it then ignored their code sources. It adds about 20 nA to the stopped
* current.
.options method=trap rshunt=1e10 acct
.control
option numdgt=7
set startup = 2

* the code sources' edge, as .param edge
let ramp = 40e-12

* stopped ring
op
let level = v(vdd)
let half = level / 2
set level = "$&level"
set half = "$&half"
let off_na = -i(vcore) * 1e9
echo "off_current_na = $&off_na"
destroy all

echo "band fine freq_ghz" > dco_table.txt
set best_distance = 1e3
set best_power = 0
set best_freq = 0
set failures = 0

* Runs: 0 a start-up at band 0 fine 0; 1 to 4 the ends of bands 1 to 30 in groups of eight bands
* (seven in runs 1 and 4), fine 0 and 63 in turn; 5 and 6 every fine code in bands 0 and 31, which
* also give those bands' ends. A code is measured once it has settled, twice its edge and a share of
* the run's slowest period after its change. Periods settle within 150 ps at tt (0.3 of a period in
* band 0, 0.85 in band 31) and 140 ps in band 0 at ss, so the share is a fifth in band 0, a quarter
* in runs 1 to 3 and half in run 4 and band 31, at least 150 ps at tt. Runs 0 to 5 then take one
* period between rising mid-rail crossings of the first ring node to rise (out, a or b, a third of a
* period apart): falling crossings scatter band 0's periods by 2 to 4 % of a fine step rms, rising
* ones by 0.1 to 0.5 %. In band 31 a rising period scatters by 1.5 %, so run 6 takes the mean of one
* period at each rising and falling crossing that comes within half a period after the settling
* (three or four of them, 0.7 %). A code is held for twice its edge and span times the run's slowest
* period: the settling, the wait for the first or last crossing, the period and a tenth to spare.
foreach run 0 1 2 3 4 5 6
  set count = 64
  set offset = 0
  if $run lt 5
    set count = 16
  end
  if $run eq 1
    set count = 14
    set offset = 1
  end
  if $run eq 4
    set count = 14
  end
  if $run eq 0
    set count = 1
  end

  * step, hold and start from the periods measured so far; a group of band ends is predicted
  * from the trend of the group before it, the first from the start-up period. Band 31 comes from
  * the trend of bands 24 to 30, which puts its period about 1 % long, so its step keeps 3 % in
  * hand.
  if $run eq 0
    let step = 4e-12
    let hold = 1.5e-9
    let start = 1e-9
    let slowest = 0
  end
  if $run eq 1
    let first = $period_00
    let step = first / 80
  end
  if $run gt 1
    if $run lt 5
      let ratio = ($group_last / $group_first)^(1 / 7)
      let first = $group_last * ratio
      let last = $group_last * ratio^($count / 2)
      let step = 0.9 * last * $group_last63 / $group_last / 48
      if step gt $period_00 / 80
        let step = $period_00 / 80
      end
    end
  end
  if $run gt 0
    if $run lt 5
      let slowest = first
    end
  end
  if $run eq 5
    let slowest = $period_00
    let step = slowest / 80
  end
  if $run eq 6
    let ratio = ($group_last / $group_first)^(1 / 6)
    let slowest = $group_last * ratio
    let step = 0.97 * slowest * $group_last63 / $group_last / 48
    if step gt $period_00 / 80
      let step = $period_00 / 80
    end
  end
  set directions = ( rise )
  set averaged = 0
  set settling = 0.25
  set span = 1.75
  if $run eq 4
    set settling = 0.5
    set span = 2
  end
  if $run eq 5
    set settling = 0.2
    set span = 1.7
  end
  if $run eq 6
    set directions = ( rise fall )
    set averaged = 1
    set span = 2.1
  end
  if $run gt 0
    let hold = 2 * ramp + $span * slowest
    let start = $startup * slowest
  end

  * pulse trains: code i holds from start + i hold
  foreach k 0 1 2 3 4 5
    alterparam f{$k}lo = 0
    alterparam f{$k}hi = 0
  end
  foreach k 0 1 2 3 4
    alterparam b{$k}lo = 0
    alterparam b{$k}hi = 0
  end
  if $run gt 0
    if $run lt 5
      foreach k 0 1 2 3 4 5
        let td = start + hold
        let pw = hold - 40e-12
        let per = 2 * hold
        alterparam f{$k}hi = $level
        alterparam f{$k}td = $&td
        alterparam f{$k}pw = $&pw
        alterparam f{$k}per = $&per
      end
      foreach k 0 1 2
        let td = start + (2^($k + 1) - 2 * $offset) * hold
        let pw = 2^($k + 1) * hold - 40e-12
        let per = 2^($k + 2) * hold
        alterparam b{$k}hi = $level
        alterparam b{$k}td = $&td
        alterparam b{$k}pw = $&pw
        alterparam b{$k}per = $&per
      end
      foreach k 3 4
        let bit = floor(($run - 1) * 8 / 2^$k) - 2 * floor(($run - 1) * 8 / 2^($k + 1))
        let volts = bit * $level
        alterparam b{$k}lo = $&volts
        alterparam b{$k}hi = $&volts
      end
    end
  end
  if $run gt 4
    foreach k 0 1 2 3 4 5
      let td = start + 2^$k * hold
      let pw = 2^$k * hold - 40e-12
      let per = 2^($k + 1) * hold
      alterparam f{$k}hi = $level
      alterparam f{$k}td = $&td
      alterparam f{$k}pw = $&pw
      alterparam f{$k}per = $&per
    end
    if $run eq 6
      foreach k 0 1 2 3 4
        alterparam b{$k}lo = $level
        alterparam b{$k}hi = $level
      end
    end
  end
  reset
  save ring xdco.a xdco.b vcore#branch
  let stop = start + $count * hold
  echo "run $run: step $&step hold $&hold stop $&stop"
  tran 1p $&stop 0 $&step uic

  * each code from the first crossings after it has settled. A crossing within a step or two of a
  * measurement's td is interpolated wrongly, so the search starts three steps early and skips a
  * crossing found before the settling ends.
  let i = 0
  while i lt $count
    let from = start + i * hold
    let until = from + hold
    let settled = from + 2 * ramp + $settling * slowest
    let search = settled - 3 * step
    let opening = until
    let closing = until
    set node = ring
    set sense = rise
    set order = 1
    let latest = -1
    let sum = 0
    let found = 0
    foreach probe ring xdco.a xdco.b
      foreach direction $directions
        set nth = 1
        let crossing = -1
        meas tran crossing when v($probe)=$half $direction=1 td=$&search > /dev/null
        if crossing lt settled
          set nth = 2
          let crossing = -1
          meas tran crossing when v($probe)=$half $direction=2 td=$&search > /dev/null
        end
        if crossing gt settled
          if crossing lt opening
            let opening = crossing
            set node = $probe
            set sense = $direction
            set order = $nth
          end
          if $averaged eq 1
            if crossing lt settled + slowest / 2
              let next = $nth + 1
              let later = -1
              meas tran later when v($probe)=$half $direction=$&next td=$&search > /dev/null
              if later gt crossing
                let sum = sum + later - crossing
                let found = found + 1
                if later gt latest
                  let latest = later
                end
              end
            end
          end
        end
      end
    end
    if opening lt until
      let next = $order + 1
      meas tran closing when v($node)=$half $sense=$&next td=$&search > /dev/null
    end
    let band = 0
    let fine = i
    if $run lt 5
      let band = ($run - 1) * 8 + $offset + floor(i / 2)
      let fine = 63 * (i - 2 * floor(i / 2))
    end
    if $run eq 0
      let band = 0
      let fine = 0
    end
    if $run eq 6
      let band = 31
    end
    let good = 0
    if $averaged eq 0
      if closing lt until
        let good = 1
      end
    end
    if $averaged eq 1
      if found gt 1
        if latest lt until
          let good = 1
        end
      end
    end
    if good eq 0
      let failed = $failures + 1
      set failures = "$&failed"
      echo "no period for band $&band fine $&fine in run $run"
    end
    if good eq 1
      let period = closing - opening
      if $averaged eq 1
        let period = sum / found
      end
      let freq = 1e-9 / period
      if $run gt 0
        echo "$&band $&fine $&freq" >> dco_table.txt
      end
      if $run eq 0
        set period_00 = "$&period"
      end
      if $run lt 5
        if fine eq 0
          if band - 8 * floor(band / 8) eq 0
            set group_first = "$&period"
          end
          set group_last = "$&period"
        end
        if fine eq 63
          set group_last63 = "$&period"
        end
      end
      meas tran current avg vcore#branch from=$&opening to=$&closing > /dev/null
      let power = -current * $level * 1e3
      let distance = abs(freq - 3.5)
      if distance lt $best_distance
        set best_distance = "$&distance"
        set best_power = "$&power"
        set best_freq = "$&freq"
      end
    end
    let i = i + 1
  end
  rusage trantime traniter tranpoints
  destroy all
end

echo "power_mw = $best_power"
echo "power_freq_ghz = $best_freq"
echo "unmeasured_codes = $failures"
rusage all
.endc
.end
