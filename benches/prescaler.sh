#!/usr/bin/env bash
# Prescaler and counters bench. The DCO range is measured first, at this corner
# and temperature, because every stimulus below is set from it.
set -euo pipefail

dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
cells=${SIGNOFF_NETLIST:?}
root=$(pwd)
measure=$root/build/bin/measure-prescaler
[ -x "$measure" ] || { echo "prescaler.sh: $measure is missing, run make measures" >&2; exit 1; }
cd "$dir"
rm -f counts.txt range.txt figures.txt

# With a larger step or the default reltol the BSIM-CMG transients here stop on
# "timestep too small". The 100 pS shunt on every node gives floating stack nodes
# a path at -40 C, where the operating point is singular without it.
options="method=trap reltol=1e-4 rshunt=1e10"
step=3p

simulate() {
    if ! ngspice -b "$1.sp" > "$1.log" 2>&1; then
        echo "prescaler.sh: ngspice failed on $1, see $dir/$1.log" >&2
        exit 1
    fi
    # an aborted transient can still exit 0
    if grep -q -E 'Timestep too small|aborted|Error|ERROR' "$1.log"; then
        echo "prescaler.sh: $1 did not finish, see $dir/$1.log" >&2
        exit 1
    fi
}

# The stimulus has edges of about 15 % of its period, like a ring node. It rises
# through mid-rail a quarter cycle after each whole phase and starts low, so that
# the operating point sees a quiet clock.
common() {
    cat <<EOF
.include $header
.include $cells
vsupply vdd 0 {vdd}
bsource source 0 v = {vdd/2}*(1+tanh(1.5*sin(6.283185307*(v(phase)-0.25))))
EOF
}

# phase in cycles of a stimulus made of constant-frequency segments, read as
# "frequency_ghz cycles" lines. The expression is printed, and the start time,
# phase and frequency of each segment are left in segments.txt.
phase_expression() {
    awk '
    BEGIN { n = 0 }
    { f[n] = $1; c[n] = $2; n++ }
    END {
        t = 0; p = 0
        for (i = 0; i < n; i++) {
            start[i] = t; phase[i] = p
            printf "%.9e %d %.6f\n", t, p, f[i] > "segments.txt"
            t += c[i] / (f[i] * 1e9); p += c[i]
        }
        expression = sprintf("%d+%.9e*(time-%.9e)", phase[n-1], f[n-1] * 1e9, start[n-1])
        for (i = n - 2; i >= 0; i--)
            expression = sprintf("(time<%.9e)?(%d+%.9e*(time-%.9e)):(%s)", start[i+1], phase[i],
                                 f[i] * 1e9, start[i], expression)
        print expression
        printf "%.9e\n", t > "stop.txt"
    }'
}

# DCO range: band 0 at fine 0 and band 31 at fine 63, loaded by dco_buffer and the prescaler
cat > range.sp <<EOF
prescaler bench, dco range
.include $header
.include $cells
vsupply vdd 0 {vdd}
vcode code 0 0
vstart start 0 pwl(0 {vdd} 20p {vdd} 70p 0)
Nenp en start vdd vdd pmos_lvt l=20n nfin=2
Nenn en start 0 0 nmos_lvt l=20n nfin=2
cwen en 0 {0.15f*passive_scale*wire_scale}
xdco vdd 0 en code code code code code code code code code code code ring dco
xbuffer vdd 0 ring clk div dco_buffer
cload clk 0 {10f*passive_scale}
xprescaler vdd 0 div 0 prescaled prescaler45
cprescaled prescaled 0 {1.2f*passive_scale}
.options $options
.control
foreach code 0 1
  let volts = \$code * @vsupply[dc]
  alter vcode dc = \$&volts
  if \$code = 0
    tran 2p 8n 0 $step
  else
    tran 2p 3n 0 $step
  end
  let half = v(vdd)[0] / 2
  let up = v(clk) gt half
  let points = length(up)
  let rise = up[1,points-1] * (1 - up[0,points-2])
  let edges = floor(mean(rise) * length(rise) + 0.5)
  let frequency = 0
  if edges > 4
    meas tran first when v(clk)=\$&half rise=3
    meas tran final when v(clk)=\$&half rise=\$&edges
    let frequency = (edges - 3) / (final - first) / 1e9
  end
  if \$code = 0
    set slowest = "\$&frequency"
  end
  rusage totiter traniter tranpoints trantime
  if \$code = 0
    destroy
  end
end
echo "f_low_ghz f_high_ghz" > range.txt
echo "\$slowest \$&frequency" >> range.txt
.endc
.end
EOF
simulate range
read -r f_low f_high < <(tail -n 1 range.txt)
echo "dco_low_ghz = $f_low" >> figures.txt
echo "dco_high_ghz = $f_high" >> figures.txt
read -r low top < <(awk -v low="$f_low" -v top="$f_high" 'BEGIN {
    if (low > 2.7) low = 2.7
    printf "%.6f %.6f\n", low, top }')

# prescaler alone, mc held low and high, from the slowest band up to 2.5 times the top;
# the first segment only lets both prescalers settle and is not counted
{
    awk -v top="$top" 'BEGIN { printf "%.6f 8\n", 0.8 * top }'
    {
        echo "$low 10"
        echo "4.0 12"
        awk -v top="$top" 'BEGIN { split("0.8 1 1.25 1.6 2 2.5", scale, " ")
            for (k = 1; k <= 6; k++) printf "%.6f 5\n", top * scale[k] }'
    } | sort -g
} > moduli_profile.txt
expression=$(phase_expression < moduli_profile.txt)
read -r stop < stop.txt
read -r settled < <(awk 'NR == 2 { print $1 }' segments.txt)
read -r at_4ghz < <(awk '$3 == 4.0 { print $1 }' segments.txt)

cat > moduli.sp <<EOF
prescaler bench, prescaler alone
$(common)
bphase phase 0 v = $expression
vsupply4 vdd4 0 {vdd}
vsupply5 vdd5 0 {vdd}
* ring node stand-ins, the ring's drive and wiring
rring4 source ring4 {1k*passive_scale}
cring4 ring4 0 {2f*passive_scale}
rring5 source ring5 {1k*passive_scale}
cring5 ring5 0 {2f*passive_scale}
xbuffer4 vdd 0 ring4 clk4 div4 dco_buffer
xbuffer5 vdd 0 ring5 clk5 div5 dco_buffer
cload4 clk4 0 {10f*passive_scale}
cload5 clk5 0 {10f*passive_scale}

* mc from counters stand-ins
Nmc4p mc4 vdd vdd vdd pmos_lvt l=20n nfin=1
Nmc4n mc4 vdd 0 0 nmos_lvt l=20n nfin=1
Nmc5p mc5 0 vdd vdd pmos_lvt l=20n nfin=1
Nmc5n mc5 0 0 0 nmos_lvt l=20n nfin=1
cwmc4 mc4 0 {0.15f*passive_scale*wire_scale}
cwmc5 mc5 0 {0.15f*passive_scale*wire_scale}

xprescaler4 vdd4 0 div4 mc4 prescaled4 prescaler45
xprescaler5 vdd5 0 div5 mc5 prescaled5 prescaler45
cprescaled4 prescaled4 0 {1.2f*passive_scale} $ counters' clock input
cprescaled5 prescaled5 0 {1.2f*passive_scale}
.options $options
.control
tran 2p $stop 0 $step
let half = v(vdd)[0] / 2
let period = 250e-12
$(for modulus in 4 5; do cat <<CONTROL
let up = v(prescaled$modulus) gt half
let points = length(up)
let rise = up[1,points-1] * (1 - up[0,points-2])
let edges = floor(mean(rise) * length(rise) + 0.5)
let k = 0
let counted = 0
while k < edges
  let edge = k + 1
  meas tran now when v(prescaled$modulus)=\$&half rise=\$&edge
  meas tran phase_now find v(phase) at=\$&now
  if now > $settled
    if counted > 0
      let count = floor(phase_now - phase_before + 0.5)
      let frequency = (phase_now - phase_before) / (now - before) / 1e9
      echo "\$&frequency $modulus $modulus \$&count" >> counts.txt
    end
    let counted = counted + 1
  end
  let before = now
  let phase_before = phase_now
  let k = k + 1
end
let window_start = $at_4ghz + 2 * period
let window_end = window_start + 2 * $modulus * period
meas tran current avg i(vsupply$modulus) from=\$&window_start to=\$&window_end
let power = -current * v(vdd)[0] * 1e6
echo "power${modulus}_uw = \$&power" >> figures.txt
CONTROL
done)
let window_start = $at_4ghz + 6 * period
meas tran output when v(prescaled5)=\$&half rise=1 td=\$&window_start
let window_start = output - 0.9 * period
meas tran clock when v(div5)=\$&half rise=1 td=\$&window_start
let window_start = clock - 0.9 * period
meas tran input when v(ring5)=\$&half rise=1 td=\$&window_start
let delay = (output - clock) * 1e12
echo "delay_ps = \$&delay" >> figures.txt
let delay = (clock - input) * 1e12
echo "buffer_delay_ps = \$&delay" >> figures.txt
rusage totiter traniter tranpoints trantime
.endc
.end
EOF
simulate moduli

# Counters at every ratio, the ratio changing each division as the register block
# would change it, 12 to 16 at 1.25 times the top and then 15 and 16 at the slowest
# band. A first pass finds the prescaler edge that starts the count, so that each change
# falls 1.5 input cycles into its division, after the edge and before mc is sampled.
# The slow band starts 0.65 cycle after the input edge that ends the last fast division.
read -r fast slow < <(awk -v top="$top" -v low="$low" 'BEGIN { printf "%.6e %.6e\n", 1.25e9 * top, 1e9 * low }')
# the ratios in the order the stand-ins give them, as an ngspice vector
ratio_vector="let ratios = vector(7)"
k=0
for r in 12 13 14 15 16 15 16; do
    ratio_vector+=$'\n'"let ratios[$k] = $r"
    k=$((k + 1))
done

cat > ratios.sp <<EOF
prescaler bench, counters at every ratio
$(common)
.param fast=$fast slow=$slow release={8.75/fast}
.param switch_phase=1e6 switch_time=1 c2=1 c3=2 c4=3 c5=4 c6=5 c7=6
bphase phase 0 v = (time<{switch_time})?({fast}*time):({switch_phase}+{slow}*(time-{switch_time}))
* ring node stand-in, the ring's drive and wiring
rring source ring {1k*passive_scale}
cring ring 0 {2f*passive_scale}
xbuffer vdd 0 ring clk div dco_buffer
cload clk 0 {10f*passive_scale}
xprescaler vdd 0 div mc prescaled prescaler45
xcounters vdd 0 prescaled rst p s0 s1 mc out counters

* register and sequencer stand-ins, giving the ratios 12 13 14 15 16 15 16 in turn
vrelease release 0 pwl(0 0 {release} 0 {release+50p} {vdd})
vp pin 0 pwl(0 {vdd} {c5} {vdd} {c5+50p} 0 {c6} 0 {c6+50p} {vdd} {c7} {vdd} {c7+50p} 0)
vs0 s0in 0 pwl(0 {vdd} {c2} {vdd} {c2+50p} 0 {c3} 0 {c3+50p} {vdd} {c4} {vdd} {c4+50p} 0 {c5} 0 {c5+50p} {vdd} {c6} {vdd} {c6+50p} 0 {c7} 0 {c7+50p} {vdd})
vs1 s1in 0 pwl(0 {vdd} {c3} {vdd} {c3+50p} 0 {c5} 0 {c5+50p} {vdd} {c6} {vdd} {c6+50p} 0 {c7} 0 {c7+50p} {vdd})
Nrstp rst release vdd vdd pmos_lvt l=20n nfin=1
Nrstn rst release 0 0 nmos_lvt l=20n nfin=1
Npp p pin vdd vdd pmos_lvt l=20n nfin=1
Npn p pin 0 0 nmos_lvt l=20n nfin=1
Ns0p s0 s0in vdd vdd pmos_lvt l=20n nfin=1
Ns0n s0 s0in 0 0 nmos_lvt l=20n nfin=1
Ns1p s1 s1in vdd vdd pmos_lvt l=20n nfin=1
Ns1n s1 s1in 0 0 nmos_lvt l=20n nfin=1
cwrst rst 0 {0.15f*passive_scale*wire_scale}
cwp p 0 {0.15f*passive_scale*wire_scale}
cws0 s0 0 {0.15f*passive_scale*wire_scale}
cws1 s1 0 {0.15f*passive_scale*wire_scale}

* the tdc's first delay stage and the logic's divider counter
Ntdcp line out vdd vdd pmos_lvt l=20n nfin=1
Ntdcn line out 0 0 nmos_lvt l=20n nfin=1
cwline line 0 {0.15f*passive_scale*wire_scale}
ccount out 0 {1f*passive_scale}
.options $options
.control
let fast = $fast
let slow = $slow
let stop = 16 / fast
tran 2p \$&stop 0 $step
let half = v(vdd)[0] / 2
meas tran released when v(rst)=\$&half fall=1
meas tran start when v(prescaled)=\$&half rise=1 td=\$&released
meas tran start_phase find v(phase) at=\$&start
rusage totiter traniter tranpoints trantime

* division boundaries in input cycles
$ratio_vector
let bounds = vector(8)
let bounds[0] = floor(start_phase - 0.25)
let k = 0
while k < 7
  let bounds[k+1] = bounds[k] + ratios[k]
  let k = k + 1
end
let switch_phase = bounds[5] + 0.9
let switch_time = switch_phase / fast
let changes = vector(6)
let k = 0
while k < 6
  let change_phase = bounds[k+1] + 1.75
  if change_phase < switch_phase
    let changes[k] = change_phase / fast
  else
    let changes[k] = switch_time + (change_phase - switch_phase) / slow
  end
  let k = k + 1
end
let stop = switch_time + (bounds[7] + 1 - switch_phase) / slow
alterparam switch_phase = \$&switch_phase
alterparam switch_time = \$&switch_time
let c = changes[0]
alterparam c2 = \$&c
let c = changes[1]
alterparam c3 = \$&c
let c = changes[2]
alterparam c4 = \$&c
let c = changes[3]
alterparam c5 = \$&c
let c = changes[4]
alterparam c6 = \$&c
let c = changes[5]
alterparam c7 = \$&c
reset
tran 2p \$&stop 0 $step

* vectors belong to the plot of their run, so these are made again
let fast = $fast
let slow = $slow
$ratio_vector
let half = v(vdd)[0] / 2
let up = v(prescaled) gt half
let points = length(up)
let rise = up[1,points-1] * (1 - up[0,points-2])
let edges = floor(mean(rise) * length(rise) + 0.5)
let up = v(out) gt half
let rise = up[1,points-1] * (1 - up[0,points-2])
let outputs = floor(mean(rise) * length(rise) + 0.5)
meas tran released when v(rst)=\$&half fall=1
let times = vector(edges)
let phases = vector(edges)
let k = 0
while k < edges
  let edge = k + 1
  meas tran now when v(prescaled)=\$&half rise=\$&edge
  meas tran phase_now find v(phase) at=\$&now
  let times[k] = now
  let phases[k] = phase_now
  let k = k + 1
end

* the count starts at the first prescaler edge after the release, and each
* output edge belongs to the last prescaler edge before it
let last = 0
while last < edges
  if times[last] > released
    break
  end
  let last = last + 1
end
let j = 0
while j < outputs
  let edge = j + 1
  meas tran now when v(out)=\$&half rise=\$&edge
  let i = last
  while i < edges - 1
    if times[i+1] > now
      break
    end
    let i = i + 1
  end
  let count = floor(phases[i] - phases[last] + 0.5)
  let frequency = 0
  if i > last
    let frequency = (phases[i] - phases[last]) / (times[i] - times[last]) / 1e9
  end
  if j < 7
    let expected = ratios[j]
    echo "\$&frequency \$&expected \$&expected \$&count" >> counts.txt
  end
  if j = 1
    let delay = (now - times[i]) * 1e12
    echo "counter_delay_ps = \$&delay" >> figures.txt
  end
  let last = i
  let j = j + 1
end

* divisions that never ended count as wrong
while j < 7
  let expected = ratios[j]
  let frequency = fast / 1e9
  if j > 4
    let frequency = slow / 1e9
  end
  echo "\$&frequency \$&expected \$&expected 0" >> counts.txt
  let j = j + 1
end
rusage totiter traniter tranpoints trantime
.endc
.end
EOF
simulate ratios

"$measure" counts.txt range.txt
cat figures.txt
times > cpu.txt
awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "cpu_s = %.1f\n", 60 * user[1] + user[2] + 60 * kernel[1] + kernel[2] }' cpu.txt
