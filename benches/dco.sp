dco bench: every band at fine 0 and 63, every fine code at band 16

* The supplies ramp up in each transient, which then starts with uic and needs no operating
* point. The dc values serve the one operating point, taken with the ring stopped.
vsupply vdd 0 dc {vdd} pwl(0 0 50p {vdd})
vcore core 0 dc {vdd} pwl(0 0 50p {vdd}) $ the dco alone, for its power

* enable from a logic stand-in, low through the ramp and high from 130 ps
vstart start 0 dc {vdd} pwl(0 0 50p {vdd} 100p {vdd} 130p 0)
Nenp en start vdd vdd pmos_lvt l=20n nfin=2
Nenn en start 0 0 nmos_lvt l=20n nfin=2
cwen en 0 {0.15f*passive_scale*wire_scale}

* codes
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0
vfine0 fine0 0 0
vfine1 fine1 0 0
vfine2 fine2 0 0
vfine3 fine3 0 0
vfine4 fine4 0 0
vfine5 fine5 0 0

xdco core 0 en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ring dco
xbuffer vdd 0 ring clk div dco_buffer
cload clk 0 {10f*passive_scale} $ next stage
xprescaler vdd 0 div 0 prescaled prescaler45
cprescaled prescaled 0 {1f*passive_scale} $ counters' clock input

.options method=trap acct
.control
set num_threads=1
option numdgt=7

* stopped ring
op
let level = v(vdd)
set vlevel = "$&level"
let off_na = -i(vcore) * 1e9
echo "off_current_na = $&off_na"

save clk div vcore#branch
echo "band fine freq_ghz" > dco_table.txt
set started = 130e-12
set skip = 3
set cycles = 2
set ratio = 40
set longest_step = 3e-12
set period = 8e-10
set best_distance = 1e3
set best_power = 0
set best_freq = 0
set reruns = 0

* bands up at fine 0, fine codes up at band 16, bands down at fine 63
foreach sweep 1 2 3
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    set active = 1
    if $sweep = 1
      if $n > 31
        break
      end
      set band = $n
      set fine = 0
    end
    if $sweep = 2
      if $n = 63
        break
      end
      if $n = 0
        set period = $band16_period
        set active = 0
      end
      set band = 16
      set fine = $n
    end
    if $sweep = 3
      if $n > 31
        break
      end
      if $n = 0
        set period = $band31_period
      end
      let code = 31 - $n
      set band = "$&code"
      set fine = 63
    end

    if $active = 1
      foreach k 0 1 2 3 4
        let bit = floor($band / 2^$k) - 2 * floor($band / 2^($k + 1))
        let volts = bit * $vlevel
        alter vband$k dc = $&volts
      end
      foreach k 0 1 2 3 4 5
        let bit = floor($fine / 2^$k) - 2 * floor($fine / 2^($k + 1))
        let volts = bit * $vlevel
        alter vfine$k dc = $&volts
      end

      * The step follows the last period, and never exceeds a hundredth of the slowest one, which
      * the first run measures at a 3 ps step: BSIM-CMG through OSDI gives ngspice no truncation
      * error, so only this limit keeps the prescaler's fast nodes converging. A run that ends
      * short is lengthened.
      let guess = $period * 1.03
      if $sweep = 3
        let guess = $period * 1.1
      end
      set guess = "$&guess"
      repeat 4
        let step = $period / $ratio
        if step gt $longest_step
          let step = $longest_step
        end
        let stop = $started + $guess * ($skip + $cycles + 0.2)
        tran $&step $&stop uic
        let half = $vlevel / 2
        let late = time gt $started
        let above = (v(clk) gt half) * late
        let points = length(above)
        let after = late[0, points - 2]
        let rises = ((above[1, points - 1] - above[0, points - 2]) gt 0.5) * after
        let count = mean(rises) * length(rises)
        if count ge $skip + $cycles
          break
        end
        let guess = $guess * 2
        set guess = "$&guess"
        let more = $reruns + 1
        set reruns = "$&more"
        destroy
      end

      let last = $skip + $cycles
      meas tran first when v(clk)=$&half rise=$skip td=$started > /dev/null
      meas tran final when v(clk)=$&half rise=$&last td=$started > /dev/null
      meas tran current avg vcore#branch from=$&first to=$&final > /dev/null
      let measured = (final - first) / $cycles
      set period = "$&measured"
      if $sweep = 1
        if $n = 0
          let longest = measured / 100
          set longest_step = "$&longest"
        end
        if $n = 16
          set band16_period = "$&measured"
          let low = $vlevel * 0.2
          let high = $vlevel * 0.8
          meas tran rise_from when v(clk)=$&low rise=$skip td=$started > /dev/null
          meas tran rise_to when v(clk)=$&high rise=$skip td=$started > /dev/null
          meas tran fall_from when v(clk)=$&high fall=$skip td=$started > /dev/null
          meas tran fall_to when v(clk)=$&low fall=$skip td=$started > /dev/null
          let edge = (rise_to - rise_from) * 1e12
          set out_rise = "$&edge"
          let edge = (fall_to - fall_from) * 1e12
          set out_fall = "$&edge"
          meas tran rise_from when v(div)=$&low rise=$skip td=$started > /dev/null
          meas tran rise_to when v(div)=$&high rise=$skip td=$started > /dev/null
          meas tran fall_from when v(div)=$&high fall=$skip td=$started > /dev/null
          meas tran fall_to when v(div)=$&low fall=$skip td=$started > /dev/null
          let edge = (rise_to - rise_from) * 1e12
          set div_rise = "$&edge"
          let edge = (fall_to - fall_from) * 1e12
          set div_fall = "$&edge"
        end
        if $n = 31
          set band31_period = "$&measured"
        end
      end
      let freq = 1e-9 / measured
      echo "$band $fine $&freq" >> dco_table.txt

      let power = -current * $vlevel * 1e3
      let distance = abs(freq - 3.5)
      if distance lt $best_distance
        set best_distance = "$&distance"
        set best_power = "$&power"
        set best_freq = "$&freq"
      end
      destroy
    end
  end
end

echo "power_mw = $best_power"
echo "power_freq_ghz = $best_freq"
echo "reruns = $reruns"
echo "out_rise_ps = $out_rise"
echo "out_fall_ps = $out_fall"
echo "div_rise_ps = $div_rise"
echo "div_fall_ps = $div_fall"
rusage all
.endc
.end
