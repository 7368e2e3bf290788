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
rm -f counts.txt range.txt delay.txt figures.txt counts_fast.txt counts_slow.txt figures_fast.txt \
    done_fast.txt done_slow.txt
started=$(date +%s.%N)

# The 100 pS shunt on every node gives floating stack nodes a path at -40 C,
# where the operating point is singular without it. The prescaler-alone deck
# runs at ngspice's default reltol, since at 1e-4 the wire capacitors'
# truncation check rejected 9 % of its points, which its uniform step already
# bounds. The counting deck keeps 1e-4: at 1e-3 its fast run stopped on a time
# step too small at ff and 25 C, at either step.
options="method=trap rshunt=1e10"
counting_options="method=trap reltol=1e-4 rshunt=1e10"

# each deck's CPU, from the shell's count of its children
simulate() {
    times > "$1.times"
    if ! ngspice -b "$1.sp" > "$1.log" 2>&1; then
        echo "prescaler.sh: ngspice failed on $1, see $dir/$1.log" >&2
        exit 1
    fi
    # an aborted transient can still exit 0
    if grep -q -E 'Timestep too small|aborted|Error|ERROR' "$1.log"; then
        echo "prescaler.sh: $1 did not finish, see $dir/$1.log" >&2
        exit 1
    fi
    times >> "$1.times"
    awk -v deck="$1" 'NR % 2 == 0 { split($1, user, /[ms]/); split($2, kernel, /[ms]/)
        cpu[NR / 2] = 60 * user[1] + user[2] + 60 * kernel[1] + kernel[2] }
        END { printf "cpu_%s_s = %.1f\n", deck, cpu[2] - cpu[1] }' "$1.times" >> figures.txt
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

# Pacing. BSIM-CMG through OSDI adds nothing to ngspice's truncation error, and
# a step that spans one of the prescaler's picosecond edges can leave Newton
# unable to converge at any smaller step ("timestep too small"; a single 1-fin
# gate on the buffer's div output stops so at ff and -40 C with a uniform 4 ps
# step). The counting decks step at h, half the fall time of the prescaler's
# clock, and the slow run, whose edges come far apart, is paced: six bench-only
# capacitors driven in six phases with a period of 7 h carry charge that the
# truncation check does see, in windows from d before each input crossing to
# 5 d after a rising and 3 d after a falling one (d is the prescaler's delay),
# and hold the step near h there. Between windows the step may grow to 3 h,
# which still samples the pacing when a window opens. Where the windows overlap
# each is flat where the other wraps, so a fast segment is paced throughout.
# pacing = 0 turns it off.
pace() {
    awk -v d="$1" -v h="$2" 'BEGIN {
        for (k = 0; k < 2; k++) {
            crossing = k ? 0.75 : 0.25
            span = d + (k ? 3 : 5) * d
            x = sprintf("(v(phase)-%.2f+%.4fe-3*v(rate))", crossing, d)
            s = sprintf("(%s-floor(%s))*1e3/v(rate)", x, x)
            opening = sprintf("min(%s/%.3f,1)", s, 3 * h)
            closing = sprintf("max(min((%.3f-%s)/%.3f,1),0)", span, s, 3 * h)
            window[k] = sprintf("pow(%s,2)*(3-2*%s)*pow(%s,2)*(3-2*%s)", opening, opening, closing, closing)
        }
        printf "benvelope envelope 0 v = {pacing}*max(%s,\n+ %s)\n", window[0], window[1]
        for (k = 0; k < 6; k++)
            printf "bpace%d pace%d 0 v = 10+v(envelope)*sin(%.6e*time+%.6f)\ncpace%d pace%d 0 1p\n",
                k, k, 0.89e12 / h, 1.047198 * k, k, k
    }'
}

# DCO range: band 0 at fine 0 and band 31 at fine 63, loaded by dco_buffer and
# the prescaler, with the dco bench's tolerance and step. The ring's period
# settles within its first cycle, so the runs stop after a few periods: band 31
# after two of its periods, and band 0, whose period is 3.3 to 3.5 times band
# 31's, after 12 band 31 periods or 2.6 ns, whichever is shorter. That covers
# the prescaler's first output (2.0 to 2.3 band 0 periods, 1.51 ns at most, at
# ss and 125 C) and two periods after the second clock edge. The prescaler's
# delay and the fall time of its clock at band 0 set the pacing of the decks
# that follow. The supply ramps up and the runs start with uic, with the
# ring stopped: at ss and -40 C the operating point with every code low failed
# with NaN in the device models (design notes, DCO, "Operating point at -40 C").
cat > range.sp <<EOF
prescaler bench, dco range
.include $header
.include $cells
vsupply vdd 0 pwl(0 0 20p {vdd})
vselect select 0 0
bcode code 0 v = {vdd} * v(select)
vstart start 0 pwl(0 {vdd} 30p {vdd} 80p 0)
Nenp en start vdd vdd pmos_lvt l=20n nfin=2
Nenn en start 0 0 nmos_lvt l=20n nfin=2
cwen en 0 {0.15f*passive_scale*wire_scale}
xdco vdd 0 en code code code code code code code code code code code ring dco
xbuffer vdd 0 ring clk div dco_buffer
cload clk 0 {10f*passive_scale}
xprescaler vdd 0 div 0 prescaled prescaler45
cprescaled prescaled 0 {1.2f*passive_scale}
.options method=trap rshunt=1e10
.control
set band0_stop = 2.6n
foreach code 1 0
  alter vselect dc = \$code
  if \$code = 0
    tran 2p \$band0_stop 0 3p uic
  else
    tran 2p 0.9n 0 3p uic
  end
  let rail = v(vdd)[length(v(vdd)) - 1]
  let half = rail / 2
  let up = v(clk) gt half
  let points = length(up)
  let rise = up[1,points-1] * (1 - up[0,points-2])
  let edges = floor(mean(rise) * length(rise) + 0.5)
  let frequency = 0
  if edges > 2
    meas tran first when v(clk)=\$&half rise=2
    meas tran final when v(clk)=\$&half rise=\$&edges
    let frequency = (edges - 2) / (final - first) / 1e9
  end
  if \$code = 0
    set slowest = "\$&frequency"
    let delay = 0
    let fall = 0
    if edges > 2
      meas tran clock when v(clk)=\$&half rise=1
      meas tran output when v(prescaled)=\$&half rise=1 td=\$&clock
      let window = output - 0.9 / (frequency * 1e9)
      meas tran input when v(div)=\$&half rise=1 td=\$&window
      let delay = (output - input) * 1e12
      let high = 0.8 * rail
      let low = 0.2 * rail
      meas tran fall_start when v(div)=\$&high fall=2 td=\$&clock
      meas tran fall_end when v(div)=\$&low fall=2 td=\$&clock
      let fall = (fall_end - fall_start) * 1e12
    end
    set delay = "\$&delay \$&fall"
  else
    set fastest = "\$&frequency"
    if frequency > 0
      let stop = 12 / (frequency * 1e9)
      if stop < 2.6e-9
        set band0_stop = "\$&stop"
      end
    end
  end
  rusage totiter traniter tranpoints trantime
  if \$code = 1
    destroy
  end
end
echo "f_low_ghz f_high_ghz" > range.txt
echo "\$slowest \$fastest" >> range.txt
echo "\$delay" > delay.txt
.endc
.end
EOF
simulate range
read -r f_low f_high < <(tail -n 1 range.txt)
read -r delay fall < delay.txt
echo "dco_low_ghz = $f_low" >> figures.txt
echo "dco_high_ghz = $f_high" >> figures.txt
read -r low top < <(awk -v low="$f_low" -v top="$f_high" 'BEGIN {
    if (low > 2.7) low = 2.7
    printf "%.6f %.6f\n", low, top }')
read -r step quiet_step < <(awk -v d="$delay" -v f="$fall" 'BEGIN {
    if (d > 5 && d < 500 && f > 1 && f < 100) printf "%.3fp %.3fp\n", f / 2, 3 * f / 2 }')
[ -n "$step" ] || { echo "prescaler.sh: prescaler delay $delay ps and fall $fall ps at band 0, see $dir/range.log" >&2; exit 1; }

# Prescaler alone, mc held low and high, from 4 GHz or 0.8 times the top up to
# 2.5 times the top. The slowest band is left to the counters below, whose
# ratios 12 and 16 divide by 4 alone and 15 by 5 alone. The first segment only
# lets both prescalers settle and is not counted.
{
    awk -v top="$top" 'BEGIN { printf "%.6f 4\n", 0.8 * top }'
    {
        echo "4.0 8"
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
let window_end = window_start + $modulus * period
meas tran current avg i(vsupply$modulus) from=\$&window_start to=\$&window_end
let power = -current * v(vdd)[0] * 1e6
echo "power${modulus}_uw = \$&power" >> figures.txt
CONTROL
done)
let window_start = $at_4ghz + 2 * period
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
# would change it, 12 to 16 at 1.25 times the top and then again at the slowest
# band, in two runs. A first pass with the counters held in reset finds the
# prescaler's first edge, after which its edges come every 4 input cycles at
# N = 12: each run releases the counters one cycle after that edge, so the count
# starts at the next, and each change falls 1.5 input cycles into its division,
# after the edge and before mc is sampled. The slow run is released as the fast
# one, so the pass serves both, and goes to the slowest band just after the
# input edge before the first counted one, so that every division it counts is
# at that band alone. Both runs stop three prescaler delays after the last
# counted prescaler edge, which leaves the counters' output time to rise.
read -r fast slow < <(awk -v top="$top" -v low="$low" 'BEGIN { printf "%.6e %.6e\n", 1.25e9 * top, 1e9 * low }')
ratios="12 13 14 15 16"
ratio_vector="let ratios = vector(5)"
k=0
for r in $ratios; do
    ratio_vector+=$'\n'"let ratios[$k] = $r"
    k=$((k + 1))
done

# Counts of one run into counts_RUN.txt: each output edge belongs to the last
# prescaler edge before it, and the count starts at the first prescaler edge
# after the release. Vectors belong to the plot of their run, so they are made
# again here.
count_divisions() {
    local delay_block=""
    if [ "${3:-}" = delay ]; then
        delay_block='  if j = 1
    let delay = (now - times[i]) * 1e12
    echo "counter_delay_ps = $&delay" >> figures_'$2'.txt
  end'
    fi
    cat <<CONTROL
let run_rate = $1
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
  if j < 5
    let expected = ratios[j]
    echo "\$&frequency \$&expected \$&expected \$&count" >> counts_$2.txt
  end
$delay_block
  let last = i
  let j = j + 1
end

* divisions that never ended count as wrong
while j < 5
  let expected = ratios[j]
  let frequency = run_rate / 1e9
  echo "\$&frequency \$&expected \$&expected 0" >> counts_$2.txt
  let j = j + 1
end
rusage totiter traniter tranpoints trantime
CONTROL
}

# One counting run, which leaves done_RUN.txt if it reached its end.
run_block() {
    local run=$1 run_step=$step
    echo "* $run run"
    if [ "$run" = slow ]; then
        printf '%s\n' "alterparam pacing = 1" "alterparam switch_phase = \$switch_phase" \
            "alterparam switch_time = \$switch_time"
        run_step=$quiet_step
    fi
    echo "alterparam release = \$${run}_release"
    for k in 0 1 2 3; do echo "alterparam c$((k + 2)) = \$${run}_change_$k"; done
    echo "reset"
    echo "tran 2p \$${run}_stop 0 $run_step"
    cat <<CONTROL
let reached = time[length(time) - 1]
let target = \$${run}_stop
if reached > 0.999999 * target
  echo "reached" > done_$run.txt
end
CONTROL
    if [ "$run" = fast ]; then
        count_divisions "$fast" fast delay
    else
        count_divisions "$slow" slow
    fi
}

ratios_deck() {
cat > ratios.sp <<EOF
prescaler bench, counters at every ratio
$(common)
.param fast=$fast slow=$slow release=1
.param switch_phase=1e6 switch_time=1 c2=1 c3=2 c4=3 c5=4 pacing=0
bphase phase 0 v = (time<{switch_time})?({fast}*time):({switch_phase}+{slow}*(time-{switch_time}))
brate rate 0 v = (time<{switch_time})?({fast*1e-9}):({slow*1e-9})
$(pace "$delay" "${step%p}")
* ring node stand-in, the ring's drive and wiring
rring source ring {1k*passive_scale}
cring ring 0 {2f*passive_scale}
xbuffer vdd 0 ring clk div dco_buffer
cload clk 0 {10f*passive_scale}
xprescaler vdd 0 div mc prescaled prescaler45
xcounters vdd 0 prescaled rst p s0 s1 mc out counters

* register and sequencer stand-ins, giving the ratios 12 13 14 15 16 in turn
vrelease release 0 pwl(0 0 {release} 0 {release+50p} {vdd})
vp pin 0 pwl(0 {vdd} {c5} {vdd} {c5+50p} 0)
vs0 s0in 0 pwl(0 {vdd} {c2} {vdd} {c2+50p} 0 {c3} 0 {c3+50p} {vdd} {c4} {vdd} {c4+50p} 0 {c5} 0 {c5+50p} {vdd})
vs1 s1in 0 pwl(0 {vdd} {c3} {vdd} {c3+50p} 0 {c5} 0 {c5+50p} {vdd})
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
.options $counting_options
.control
let fast = $fast
let slow = $slow
let stop = 7.5 / fast
tran 2p \$&stop 0 $step
let half = v(vdd)[0] / 2
meas tran first when v(prescaled)=\$&half rise=1
meas tran first_phase find v(phase) at=\$&first
rusage totiter traniter tranpoints trantime

* division boundaries and ratio changes in input cycles, kept as variables
* because the vectors go with this plot
$ratio_vector
let bounds = vector(6)
let bounds[0] = floor(first_phase + 3.75)
let k = 0
while k < 5
  let bounds[k+1] = bounds[k] + ratios[k]
  let k = k + 1
end
let release_phase = first_phase + 1
let crossing_phase = floor(first_phase - 0.4) + 0.25
let switch_phase = crossing_phase + 3.15
let switch_time = switch_phase / fast
let fast_release = release_phase / fast
let slow_release = fast_release
set switch_phase = "\$&switch_phase"
set switch_time = "\$&switch_time"
set fast_release = "\$&fast_release"
set slow_release = "\$&slow_release"
let changes = bounds[1,4] + 1.75
let fast_changes = changes / fast
let slow_changes = switch_time + (changes - switch_phase) / slow
$(for k in 0 1 2 3; do
    echo "let change = fast_changes[$k]"
    echo "set fast_change_$k = \"\$&change\""
    echo "let change = slow_changes[$k]"
    echo "set slow_change_$k = \"\$&change\""
done)
let edge_delay = (first_phase - crossing_phase) / fast
let allowance = edge_delay + 3 * $delay * 1e-12
let fast_stop = (crossing_phase + 74) / fast + allowance
let slow_stop = switch_time + (crossing_phase + 74 - switch_phase) / slow + allowance
set fast_stop = "\$&fast_stop"
set slow_stop = "\$&slow_stop"

$(for run in "$@"; do run_block "$run"; echo; done)
.endc
.end
EOF
}
ratios_deck fast slow
# A counting run can stop on a time step too small at one step and not at
# another: the slow run at ff and -40 C at 10.4 and 9.5 ps but not at 11.5 ps,
# the fast run at ff and 125 C at 4.675 ps but not at 3.7, 4.2 or 5.1 ps. That
# is numerical, so a run that stopped is run once more with its step 1.1 times
# as long, and a run that reached its end keeps its counts. The first log is
# kept as ratios_first.log and ratios_reruns counts the reruns.
if ( simulate ratios ); then
    echo "ratios_reruns = 0" >> figures.txt
else
    mv ratios.log ratios_first.log
    stopped=()
    for run in fast slow; do
        if [ ! -f "done_$run.txt" ]; then
            stopped+=("$run")
            rm -f "counts_$run.txt" "figures_$run.txt"
        fi
    done
    [ ${#stopped[@]} -gt 0 ] || { echo "prescaler.sh: ratios failed with both runs at their end, see $dir/ratios_first.log" >&2; exit 1; }
    read -r step quiet_step < <(awk -v h="${step%p}" -v q="${quiet_step%p}" 'BEGIN { printf "%.3fp %.3fp\n", 1.1 * h, 1.1 * q }')
    echo "prescaler.sh: the ${stopped[*]} counting run stopped; once more at steps of $step and $quiet_step" >&2
    ratios_deck "${stopped[@]}"
    simulate ratios
    echo "ratios_reruns = 1" >> figures.txt
fi
for run in fast slow; do
    [ -f "done_$run.txt" ] || { echo "prescaler.sh: the $run counting run did not reach its end, see $dir/ratios.log" >&2; exit 1; }
done
cat counts_fast.txt counts_slow.txt >> counts.txt
if [ -f figures_fast.txt ]; then
    cat figures_fast.txt >> figures.txt
fi

"$measure" counts.txt range.txt
cat figures.txt
times > cpu.txt
awk -v started="$started" -v ended="$(date +%s.%N)" 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "cpu_s = %.1f\n", 60 * user[1] + user[2] + 60 * kernel[1] + kernel[2]
    printf "wall_s = %.1f\n", ended - started }' cpu.txt
