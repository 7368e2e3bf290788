#!/usr/bin/env bash
# Closed loop at one corner, with the logic in d_cosim. The codes for N = 14
# come from a short DCO sweep under the divider's load; the loop is then
# warm-started with the fine code one LSB low and the divider five TDC steps
# early, and runs 40 reference cycles. LOOP_FORM picks the analog side:
# transistor (every block, the default), dco (the divider behavioural) or
# behavioural (the oscillator and the divider behavioural, fitted here).
# Figures go to standard output, decks and logs to $SIGNOFF_DIR.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?run from signoff, which sets SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
corner=${SIGNOFF_CORNER:?}
form=${LOOP_FORM:-transistor}
vvp=$root/build/rtl/goujon_cosim.vvp
measure=$root/build/bin/measure-wander
for file in "$vvp" "$measure" "$header" "$netlist" "$root/benches/loop/analog_$form.sp"; do
    [ -f "$file" ] || { echo "loop: $file is missing (run make first)" >&2; exit 1; }
done

ratio=14
period=4e-9
cycles=${LOOP_CYCLES:-40}
last_cycles=$(( cycles > 32 ? 32 : cycles - 2 ))
first_edge=1e-9
threshold=$(awk -v v="${SIGNOFF_VDD:?}" 'BEGIN { print v / 2 }')

# TDC step of each corner, from the tdc bench; the start is five steps early.
# The maximum step is 5 ps, and 4 ps at ff: there the TDC's stages take
# 3.75 ps, a 5 ps step strides over the line's edges, and the run stops with
# a time step too small at 96 ps (design notes, "Closed loop").
case $corner in
    tt) tdc_step=5.14e-12; max_step=5p ;;
    ss) tdc_step=8.25e-12; max_step=5p ;;
    ff) tdc_step=3.75e-12; max_step=4p ;;
    *) echo "loop: unknown corner $corner" >&2; exit 1 ;;
esac
phase_error=$(awk -v s="$tdc_step" 'BEGIN { printf "%.4e", -5 * s }')

cd "$run"
printf '%s\n' "set num_threads=1" "osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" > .spiceinit

# a deck is its body's title, the corner, the cells, the analog top and the body
simulate() {
    local name=$1 body=$2
    shift 2
    {
        head -n 1 "$body"
        cat "$header" "$netlist"
        echo ".include $root/analog/goujon_analog.sp"
        tail -n +2 "$body" | sed -e "s|@VVP@|$vvp|" -e "s|@ANALOG@|$root/benches/loop/analog_$form.sp|" "$@"
    } > "$name.sp"
    if ! ngspice -b "$name.sp" > "$name.log" 2>&1; then
        echo "loop: ngspice failed on $name, see $run/$name.log" >&2
        exit 1
    fi
    if grep -qiE '^error|timestep too small|simulation\(s\) aborted|measure.*failed' "$name.log"; then
        echo "loop: $name did not run through, see $run/$name.log" >&2
        grep -iE '^error|timestep too small|aborted|failed' "$name.log" | head -5 >&2
        exit 1
    fi
}

acct() {
    awk '/^Total analysis time/ { cpu = $NF } /^Transient timepoints/ { points = $NF }
         /^Transient iterations =/ { iterations = $NF }
         END { printf "%s s analysis, %s time points, %s iterations", cpu, points, iterations }' "$1.log"
}

codes() {
    local band=$1 fine=$2 i
    for ((i = 0; i < 5; i++)); do echo "vband$i band$i 0 {$(( (band >> i) & 1 ))*vdd}"; done
    for ((i = 0; i < 6; i++)); do echo "vfine$i fine$i 0 {$(( (fine >> i) & 1 ))*vdd}"; done
}

# frequency of the DCO at a band and fine code, under its real load
frequency() {
    codes "$1" "$2" > codes.sp
    rm -f frequency.txt
    simulate "frequency_b$1_f$2" "$root/benches/loop/frequency.sp"
    awk '$1 == "frequency_hz" { printf "%.6e\n", $2 }' frequency.txt
}

above() { awk -v a="$1" -v b="$2" 'BEGIN { exit !(a > b) }'; }
nearer() { awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN { exit !((a - t) ^ 2 <= (b - t) ^ 2) }'; }
edge_time() { awk -v k="$1" -v t0=$first_edge -v p=$period 'BEGIN { printf "%.4e", t0 + k * p }'; }
target=$(awk -v n=$ratio -v p=$period 'BEGIN { printf "%.6e", n / p }')

# the code from 0 to TOP whose frequency, given by COMMAND CODE, is nearest the
# target: a binary search for the highest code not above it, then the nearer
# of that code and the next; f_low and f_high are left for the log
nearest_code() {
    local low=0 high=$1 middle f
    shift
    while (( high - low > 1 )); do
        middle=$(( (low + high) / 2 ))
        f=$("$@" $middle)
        if above "$f" "$target"; then high=$middle; else low=$middle; fi
    done
    f_low=$("$@" $low)
    f_high=$("$@" $high)
    if nearer "$f_low" "$f_high" "$target"; then code=$low; else code=$high; fi
}
band_frequency() { frequency "$1" 32; }
fine_frequency() { frequency "$band" "$1"; }

# band: judged at the middle fine code; fine: the nearest code in that band
nearest_code 31 band_frequency
band=$code
nearest_code 63 fine_frequency
fine=$code
fine_start=$(( fine > 0 ? fine - 1 : 1 ))
echo "loop: $corner, N = $ratio, band $band, fine $fine between $f_low and $f_high Hz; warm start at fine $fine_start"

# behavioural parts fitted to this corner's transistors
if [ "$form" != transistor ]; then
    codes "$band" "$fine" > codes.sp
    simulate divider_delay "$root/benches/loop/divider_delay.sp"
    delay=$(awk '$1 == "delay_s" { printf "%.4e", $2 }' divider_delay.txt)
    controls=""
    frequencies=""
    for code in 0 8 16 24 32 40 48 56 63; do
        controls="$controls $code"
        f=$(frequency "$band" $code)
        frequencies="$frequencies $f"
    done
    {
        echo ".model dco_fit d_osc cntl_array=[$controls] freq_array=[$frequencies] duty_cycle=0.5"
        echo "+ init_phase=0 rise_delay=1p fall_delay=1p"
        echo ".model divider_fit d_fdiv div_factor=$ratio high_cycles=$((ratio / 2)) i_count=0"
        echo "+ rise_delay=$delay fall_delay=$delay"
        echo ".model divider_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p"
    } > fit.sp
    echo "loop: $form form, divider delay $delay s, DCO table at band $band:$frequencies Hz"
fi

# reference and register writes: the first reference edge at first_edge, a
# write captured on each of edges 2 to 6, and every edge from step_edge on
# moved by delta
stimulus() {
    local delta=$1 step_edge=$2 edges=$3
    awk -v t0=$first_edge -v period=$period -v delta="$delta" -v step="$step_edge" \
        -v edges="$edges" -v band=$band -v fine=$fine_start -v ratio=$ratio '
    function level(bit) { return bit ? "{vdd}" : "0" }
    function source(name, values,    k, t, line, previous) {
        line = "v" name " " name " 0 pwl(0 " level(values[0])
        previous = values[0]
        for (k = 1; k < 9; k++) {
            if (values[k] == previous) continue
            t = t0 + (k - 1) * period + period / 2
            line = line sprintf(" %.4e %s %.4e %s", t, level(previous), t + 20e-12, level(values[k]))
            previous = values[k]
        }
        print line ")"
    }
    BEGIN {
        line = "vref ref_source 0 pwl(0 0"
        for (k = 0; k < edges; k++) {
            t = t0 + k * period + (k >= step ? delta : 0)
            line = line sprintf("\n+ %.4e 0 %.4e {vdd} %.4e {vdd} %.4e 0", t, t + 50e-12, t + period / 2, t + period / 2 + 50e-12)
        }
        print line ")"

        address[2] = 1; data[2] = ratio
        address[3] = 2; data[3] = band
        address[4] = 3; data[4] = fine
        address[5] = 4; data[5] = 32
        address[6] = 0; data[6] = 9
        for (k = 0; k < 9; k++) values[k] = k >= 1
        source("rst_n", values)
        for (k = 0; k < 9; k++) values[k] = (k in address)
        source("bus_write", values)
        for (i = 0; i < 3; i++) {
            for (k = 0; k < 9; k++) values[k] = (k in address) ? int(address[k] / 2 ^ i) % 2 : 0
            source("bus_address" i, values)
        }
        for (i = 0; i < 8; i++) {
            for (k = 0; k < 9; k++) values[k] = (k in data) ? int(data[k] / 2 ^ i) % 2 : 0
            source("bus_data" i, values)
        }
    }' > stimulus.sp
}

# start-up with no step: where the first compared divider edge falls
stimulus 0 1000 13
simulate start "$root/benches/loop/closed.sp" -e "s|@TSTOP@|$(edge_time 10)|" -e "s|@MAXSTEP@|$max_step|" -e "s|@POWER_FROM@|$(edge_time 9)|"
release=$(awk '$1 == "release_s" { print $2 }' release.txt)
compared_from=$(awk -v r="$release" -v p=$period 'BEGIN { printf "%.4e", r + p / 2 }')
"$measure" wave.txt "$threshold" 1 "$compared_from" > start.txt
start_offset=$(awk '$1 == "first_offset_ps" { printf "%.4e", $3 * 1e-12 }' start.txt)
first_compared=$(awk '$1 == "first_edge_ns" { printf "%.4e", $3 * 1e-9 }' start.txt)
step_edge=$(awk -v t="$first_compared" -v t0=$first_edge -v p=$period 'BEGIN { printf "%d", (t - t0) / p + 0.5 }')
delta=$(awk -v a="$start_offset" -v b="$phase_error" 'BEGIN { printf "%.4e", a - b }')
echo "loop: release at $release s, first compared divider edge $start_offset s from the reference; the reference steps by $delta s from edge $step_edge; start run $(acct start)"

# the run: 40 reference cycles after the release
stop=$(awk -v r="$release" -v n=$cycles -v p=$period 'BEGIN { printf "%.4e", r + n * p + p / 4 }')
power_from=$(awk -v s="$stop" -v n=$last_cycles -v p=$period 'BEGIN { printf "%.4e", s - n * p }')
stimulus "$delta" "$step_edge" $((step_edge + cycles + 2))
simulate closed "$root/benches/loop/closed.sp" -e "s|@TSTOP@|$stop|" -e "s|@MAXSTEP@|$max_step|" -e "s|@POWER_FROM@|$power_from|"
echo "loop: closed run $(acct closed)"

"$measure" wave.txt "$threshold" $last_cycles "$compared_from" > wander.txt
edges=$(awk '$1 == "divider_edges" { print $3 }' wander.txt)
if [ "${edges:-0}" -lt $cycles ]; then
    echo "loop: ${edges:-0} divider edges in $cycles reference cycles" >&2
    exit 1
fi
cat wander.txt
if [ "$form" = transistor ]; then
    awk '$1 == "analog_power_mw" { printf "analog_power_mw = %.3f\n", $2 }' power.txt
fi
