#!/usr/bin/env bash
set -euo pipefail

mode=${1:-}
case $mode in
    characterise | model | loop) ;;
    *) echo "usage: benches/pll.sh characterise|model|loop" >&2; exit 2 ;;
esac

root=$(pwd)
run=${SIGNOFF_DIR:?run from signoff, which sets SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
corner=${SIGNOFF_CORNER:?}
vdd=${SIGNOFF_VDD:?}
decks=$root/benches/pll
vvp=$root/build/rtl/goujon_cosim.vvp
measure=$root/build/bin/measure-wander
model=$root/build/bin/goujon-model
form=${LOOP_FORM:-transistor}

spur=$root/build/bin/measure-spur

needed="$header $netlist"
[ "$mode" = loop ] && needed="$needed $vvp $measure $spur $decks/analog_$form.sp"
for file in $needed; do
    [ -f "$file" ] || { echo "pll: $file is missing (run make first)" >&2; exit 1; }
done
if [ "$mode" != characterise ] && [ ! -x "$model" ]; then
    echo "pll: $model is missing; the $mode bench runs the loop model, which must be built first" >&2
    exit 1
fi

ratio=14
period=4e-9
target=$(awk -v n=$ratio -v p=$period 'BEGIN { printf "%.6e", n / p }')
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# the logic's nominal loop gain in fine codes a TDC step, for which GAIN = 32
gain_nominal=1.3

# The maximum step of the DCO and loop runs sets their accuracy: 48 steps a DCO
# cycle at 6 ps and 3.5 GHz, the dco bench's rule for its fastest code. At ff
# the prescaler and the TDC's 3.75 ps stages fail at 5 ps (design notes,
# "Closed loop").
case $corner in
    tt | ss) max_step=6p ;;
    ff) max_step=4p ;;
    *) echo "pll: unknown corner $corner" >&2; exit 1 ;;
esac
# LOOP_MAX_STEP overrides it for the study of the runs' numerical spread at half
# the step (make loop-half-step), never in the sign-off
max_step=${LOOP_MAX_STEP:-$max_step}

# With the bridges in a deck, ngspice's charge tolerance cuts the step at every
# edge of the ring's 60 fF capacitors, a third more time points for 0.05 % of
# frequency; at 1e-13 only the maximum step holds it.
solver="method=trap rshunt=1e10 chgtol=1e-13"

cd "$run"
printf '%s\n' "set num_threads=1" "osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
: > cost.txt

# the transistor top feeds each block from its own source, vsupply_BLOCK, and
# the other forms every block from vsupply
blocks="refbuf tdc dco dco_buffer prescaler45 counters"
supplies() {
    local block list=supply
    if [ "$form" = transistor ]; then
        for block in $blocks; do list="$list supply_$block"; done
    fi
    echo "$list"
}

# a deck is its body's title, the corner, the cells, the analog top when the body
# uses it, and the body; the run's CPU, time points and iterations go to cost.txt
simulate() {
    local name=$1 body=$2 times list
    shift 2
    list=$(supplies)
    {
        head -n 1 "$body"
        cat "$header" "$netlist"
        if grep -q '@ANALOG@' "$body"; then echo ".include $root/analog/goujon_analog.sp"; fi
        tail -n +2 "$body" | sed -e "s|@VVP@|$vvp|" -e "s|@ANALOG@|$decks/analog_$form.sp|" \
            -e "s|@OPTIONS@|$solver|" -e "s|@MAXSTEP@|$max_step|" -e "s|@SUPPLIES@|$list|" \
            -e "s|@SUPPLY_BRANCHES@|$(printf 'v%s#branch ' $list)|" "$@"
    } > "$name.sp"
    times=$( { TIMEFORMAT='%U %S %R'; time ngspice -b "$name.sp" > "$name.log" 2>&1; } 2>&1 ) || {
        echo "pll: ngspice failed on $name, see $run/$name.log" >&2
        exit 1
    }
    if grep -qiE '^error|timestep too small|simulation\(s\) aborted|measure.*failed|no such vector|cannot open' "$name.log"; then
        echo "pll: $name did not run through, see $run/$name.log" >&2
        grep -iE '^error|timestep too small|aborted|failed|no such vector|cannot open' "$name.log" | head -5 >&2
        exit 1
    fi
    awk -v name="$name" -v times="$times" '
        /^Transient timepoints/ { points = $NF } /^Transient iterations =/ { iterations = $NF }
        /^Rejected timepoints/ { rejected = $NF }
        END { split(times, t, " "); printf "%s %.2f %.2f %s %s %s\n", name, t[1] + t[2], t[3], points, iterations, rejected }' \
        "$name.log" >> cost.txt
}

cpu() { awk -v pattern="$1" '$1 ~ pattern { s += $2 } END { printf "%.1f", s }' cost.txt; }

# DCO runs: each entry is "band fine cycles measured", one state of the code
# machine a ring cycle, and its frequency is the mean of its last measured
# cycles. A code change lands just after the ring's rising edge and disturbs
# that cycle by about a tenth of the change, so a code is measured in its second
# cycle. A one-LSB fine step is no exception: where it carries through several
# bits (31 to 32), the bits' drivers switch a few ps apart and the first cycle
# runs up to 0.33 % fast at ss, twice the LSB, while the second is settled to
# 0.01 % (design notes, DCO, "Carry glitch"). A jump of several band codes
# still moves the second cycle by 0.7 % at ff, so it is measured in its third.
start_cycles=5

entry_list() {
    local previous_band="" band fine
    for code in "$@"; do
        read -r band fine <<< "$code"
        if [ -z "$previous_band" ]; then echo "$band $fine $start_cycles 2"
        elif (( (band - previous_band) ** 2 > 1 )); then echo "$band $fine 3 1"
        else echo "$band $fine 2 1"
        fi
        previous_band=$band
    done
}

# state file of the code machine; one more state of the last code lets the last
# cycle's clk_out edge pass before the run stops on `done`
code_states() { awk -v hold=1 -f "$root/benches/code_states.awk" "$1"; }

# divider controls of a DCO run: N = 14, and the counters held in reset until
# the given time (0 for never)
divider_controls() {
    local until=$1
    {
        echo "vratio_p ratio_p 0 0"
        echo "vratio_s0 ratio_s0 0 0"
        echo "vratio_s1 ratio_s1 0 pwl(0 0 50p {vdd})"
        if [ "$until" = 0 ]; then echo "vreset reset 0 0"
        else echo "vreset reset 0 pwl(0 0 50p {vdd} $until {vdd} $(awk -v t="$until" 'BEGIN { printf "%.4e", t + 20e-12 }') 0)"
        fi
    } > divider_controls.sp
}

# frequencies of a list of entries (a file), one run: "band fine frequency_hz" to NAME.txt
dco_run() {
    local name=$1 entries=$2 reset_until=${3:-0} states stop
    code_states "$entries" > codes.in
    divider_controls "$reset_until"
    states=$(awk '{ n += $3 } END { print n + 2 }' "$entries")
    stop=$(awk -v n="$states" -v r="$reset_until" 'BEGIN { t = n * 1e-9; printf "%.4e", (t > r ? t : r) + 5e-9 }')
    rm -f dco_wave.txt
    simulate "$name" "$decks/dco.sp" -e "s|@TSTOP@|$stop|"
    grep -q 'condition met: stop' "$name.log" || {
        echo "pll: $name ended before its last code, see $run/$name.log" >&2
        exit 1
    }
    awk -v half="$half" -f "$decks/dco_periods.awk" "$entries" dco_wave.txt > "$name.txt"
    cp dco_wave.txt "$name.wave"
}

# frequencies of codes ("band fine" ...) in one run, appended to measured.txt
measure_codes() {
    local name=$1
    shift
    entry_list "$@" > "$name.entries"
    dco_run "$name" "$name.entries"
    awk '{ print $1, $2, $3 }' "$name.txt" >> measured.txt
}

# Nearest code to the target, as a binary search would find it: the highest code
# whose frequency is not above the target, then the nearer of it and the next.
# Codes are probed in short runs, three at a time around the code that the
# period, taken as linear in the code between the bracketing measurements,
# predicts. KIND is band (fine code 32) or fine (in band $band).
nearest_code() {
    local kind=$1 top=$2 round=0 probes
    while :; do
        probes=$(awk -v kind="$kind" -v top="$top" -v band="${band:-}" -v target="$target" '
            kind == "band" && $2 == 32 { f[$1] = $3 }
            kind == "fine" && $1 == band { f[$2] = $3 }
            END {
                if (!(0 in f) || !(top in f)) {
                    if (!(0 in f)) print 0
                    if (!(top in f)) print top
                    exit
                }
                low = 0; high = top
                for (c in f) {
                    if (f[c] <= target && c + 0 > low) low = c + 0
                    if (f[c] > target && c + 0 < high) high = c + 0
                }
                if (f[top] <= target) low = top - 1
                if (f[0] > target) high = 1
                if (high - low == 1) {
                    if (!(low in f)) print low
                    if (!(high in f)) print high
                    if ((low in f) && (high in f))
                        print "done", ((f[low] - target) ^ 2 <= (f[high] - target) ^ 2 ? low : high)
                    exit
                }
                guess = int(low + (1 / f[low] - 1 / target) / (1 / f[low] - 1 / f[high]) * (high - low) + 0.5)
                if (guess < low + 1) guess = low + 1
                if (guess > high - 1) guess = high - 1
                for (c = guess - 1; c <= guess + 1; c++) if (c > low && c < high && !(c in f)) print c
            }' measured.txt)
        if [[ $probes == done* ]]; then
            code=${probes#done }
            return
        fi
        round=$((round + 1))
        if [ $round -gt 6 ]; then
            echo "pll: the $kind search did not converge" >&2
            exit 1
        fi
        local codes=()
        for c in $probes; do
            if [ "$kind" = band ]; then codes+=("$c 32"); else codes+=("$band $c"); fi
        done
        measure_codes "${kind}_search_$round" "${codes[@]}"
    done
}

# the codes for N = 14, as the logic's band search would judge them
search_codes() {
    : > measured.txt
    band=""
    nearest_code band 31
    band=$code
    nearest_code fine 63
    fine=$code
}

# Fine step at the N = 14 codes and the divider, in one run: the neighbouring
# codes are held for several cycles each while the counters, released after two
# nanoseconds, count N = 14 at the found codes to the end of their first pulse.
gain_and_divider() {
    local low=$((fine > 0 ? fine - 1 : 0)) high=$((fine < 63 ? fine + 1 : 63)) divider_cycles
    divider_cycles=$(awk -v f="$target" -v n=$ratio -v s=$start_cycles 'BEGIN { printf "%d", 2e-9 * f + 5 + 2 * n - s - 12 }')
    {
        echo "$band $fine $start_cycles 1"
        echo "$band $low 4 3"
        echo "$band $fine 4 3"
        echo "$band $high 4 3"
        echo "$band $fine $divider_cycles 1"
    } > gain.entries
    dco_run gain gain.entries 2e-9
    read -r f_low f_centre f_high <<< "$(awk 'NR >= 2 && NR <= 4 { printf "%s ", $3 }' gain.txt)"
    fine_step=$(awk -v a="$f_low" -v b="$f_high" -v n=$((high - low)) 'BEGIN { printf "%.6e", (b - a) / n }')

    # the divider: its first pulse after the release, and the clk_out edge that ends the count
    awk -v half="$half" -v after=2e-9 '
    function cross(c) { return pt + (half - pv[c]) * ($1 - pt) / ($c - pv[c]) }
    NR > 1 {
        if (pv[2] < half && $2 >= half) clk = cross(2)
        if (pv[15] < half && $15 >= half) clk_before = clk
        if (pv[14] < half && $14 >= half && !done && $1 > after) { rise = cross(14); edge = clk_before }
        if (pv[14] > half && $14 <= half && rise > 0 && !done) { fall = cross(14); done = 1 }
    }
    { pt = $1; for (c = 2; c <= 16; c++) pv[c] = $c }
    END {
        if (!done) { print "pll: the divider gave no whole pulse" > "/dev/stderr"; exit 1 }
        printf "%.6e %.6e %.6e\n", rise, rise - edge, fall - rise
    }' gain.wave > divider.txt
    read -r divider_rise divider_delay divider_pulse < divider.txt
    # the delay is taken from the last clk_out edge before the prescaler's output edge
    # that clocks the counters, so it holds while that sum stays under a DCO period
    awk -v d="$divider_delay" -v f="$f_centre" 'BEGIN { exit !(d > 0 && d < 1 / f) }' || {
        echo "pll: divider delay $divider_delay s is not within one DCO period" >&2
        exit 1
    }
}

# The TDC: one cycle at coincidence gives the line's delays and where its code
# stands, then the divider's pulse, played back from the gain run, is swept across
# the reference in steps of 2.3 stages, which brackets every tap's edge and, as the
# step is no whole number of stages, spreads the taps' margins through each stage
divider_shape() {
    awk -v half="$half" -v rise="$divider_rise" -v pulse="$divider_pulse" '
    $1 >= rise - 30e-12 && $1 <= rise + 40e-12 { printf "rise %.6e %.6e\n", $1 - rise, $14 }
    $1 >= rise + pulse - 30e-12 && $1 <= rise + pulse + 40e-12 { printf "fall %.6e %.6e\n", $1 - rise - pulse, $14 }
    ' gain.wave > divider_shape.txt
}

tdc_stimulus() {
    local leads=$1
    awk -v leads="$leads" -v refbuf="$refbuf_delay" -v vdd="$vdd" -v period=$period -v pulse="$divider_pulse" '
    BEGIN {
        while ((getline line < "divider_shape.txt") > 0) {
            split(line, f, " ")
            if (f[1] == "rise") { rt[++nr] = f[2]; rv[nr] = f[3] } else { ft[++nf] = f[2]; fv[nf] = f[3] }
        }
        n = split(leads, lead, " ")
        ref = "vref ref_source 0 pwl(0 0"
        div = "vdiv div_clk 0 pwl(0 0"
        for (j = 1; j <= n; j++) {
            t = 1e-9 + (j - 1) * period
            ref = ref sprintf("\n+ %.6e 0 %.6e %g %.6e %g %.6e 0", t, t + 50e-12, vdd, t + period / 2, vdd, t + period / 2 + 50e-12)
            edge = t + 25e-12 + refbuf - lead[j]
            for (k = 1; k <= nr; k++) div = div sprintf("\n+ %.6e %.6e", edge + rt[k], rv[k])
            for (k = 1; k <= nf; k++) div = div sprintf("\n+ %.6e %.6e", edge + pulse + ft[k], fv[k])
        }
        print ref ")"
        print div ")"
    }' > tdc_stimulus.sp
}

tdc_transfer() {
    divider_shape
    refbuf_delay=15e-12
    tdc_stimulus 0
    simulate tdc_calibration "$decks/tdc.sp" -e "s|@TSTOP@|4.6e-9|"
    awk -v half="$half" -v mode=calibrate -v read_after=3.5e-9 -f "$decks/tdc_transfer.awk" tdc_wave.txt > tdc_calibration.txt
    refbuf_delay=$(awk '$1 == "refbuf_delay" { print $2 }' tdc_calibration.txt)
    # The loop needs only the TDC's step, which the calibration cycle gives as
    # its mean stage delay, within 1.2 % of the sweep's at tt, ss and ff
    # (design notes, "CPU budget"); the model bench sweeps the whole transfer.
    if [ "$mode" = loop ]; then
        awk '$1 == "tap" { d[$2] = $3 } END { printf "step_ps %.4f\n", (d[15] - d[0]) / 15 * 1e12 }' \
            tdc_calibration.txt > tdc_summary.txt
        tdc_step=$(awk '$1 == "step_ps" { printf "%.4e", $2 * 1e-12 }' tdc_summary.txt)
        return
    fi
    local leads
    leads=$(awk '
        $1 == "lead" { lead = $2 } $1 == "code" { code = $2 } $1 == "tap" { d[$2] = $3 }
        END {
            stage = (d[15] - d[0]) / 15
            from = lead + (0 - code - 1) * stage; to = lead + (16 - code + 1) * stage
            for (x = from; x <= to + 1.15 * stage; x += 2.3 * stage) printf "%.6e ", x
        }' tdc_calibration.txt)
    tdc_stimulus "$leads"
    local stop
    stop=$(awk -v n="$(wc -w <<< "$leads")" -v p=$period 'BEGIN { printf "%.4e", 1e-9 + n * p }')
    simulate tdc_sweep "$decks/tdc.sp" -e "s|@TSTOP@|$stop|"
    awk -v half="$half" -v mode=sweep -v read_after=3.5e-9 -v tolerance=1e-12 -v table=tdc_table.txt \
        -f "$decks/tdc_transfer.awk" tdc_wave.txt > tdc_summary.txt
    tdc_step=$(awk '$1 == "step_ps" { printf "%.4e", $2 * 1e-12 }' tdc_summary.txt)
}

report_characterisation() {
    awk '{ printf "tdc_%s = %s\n", $1, $2 }' tdc_summary.txt
    echo "n14_band = $band"
    echo "n14_fine = $fine"
    awk -v f="$f_centre" -v k="$fine_step" -v d="$divider_delay" -v w="$divider_pulse" -v s="$tdc_step" -v p=$period 'BEGIN {
        printf "n14_frequency_ghz = %.5f\n", f / 1e9
        printf "fine_step_mhz = %.4f\n", k / 1e6
        printf "fine_step_pct = %.4f\n", k / f * 100
        printf "dco_gain = %.4f\n", k * p / (f * s)
        printf "divider_delay_ps = %.2f\n", d * 1e12
        printf "divider_pulse_ps = %.1f\n", w * 1e12
    }'
}

search_codes
gain_and_divider
[ "$mode" = model ] && . "$decks/dco_noise.sh"
tdc_transfer

if [ "$mode" != loop ]; then
    # the model's tables
    printf '%s\n' "# ratio delay_s pulse_s, at the band and fine code nearest N = 14" \
        "$ratio $divider_delay $divider_pulse" > divider_table.txt

    # Fine 0 is run in every band, fine 63 in bands 0, 8, 16, 24 and 31, and the
    # carries 15 to 16, 31 to 32 and 47 to 48 in bands 0, 16 and 31, where the
    # shape departs most from a straight line, all in one-band steps so that
    # every code is measured in its second cycle. Another band's fine 63 is its
    # fine 0 times the fine range f63 / f0, linear in band between the bands run
    # at fine 63. At tt that came within 0.03 % of the measured fine 63 of every
    # band, a sixth of a fine step (design notes, "CPU budget").
    sweep=()
    for ((b = 0; b < 32; b++)); do
        sweep+=("$b 0")
        case $b in 0 | 16 | 31) for c in 15 16 31 32 47 48; do sweep+=("$b $c"); done ;; esac
        case $b in 0 | 8 | 16 | 24 | 31) sweep+=("$b 63") ;; esac
    done
    measure_codes dco_sweep "${sweep[@]}"
    {
        echo "# band fine frequency_hz at clk_out, under the divider's load (N = 14)"
        echo "# fine 63 of bands other than 0, 8, 16, 24 and 31 is interpolated, not run"
        awk '
        { f[$1, $2] = $3; print $1, $2, $3 }
        END {
            for (b = 0; b < 32; b++) {
                if (!((b, 0) in f)) { print "pll: no fine 0 in band " b " of the DCO table" > "/dev/stderr"; exit 1 }
                if ((b, 63) in f) continue
                for (low = b; !((low, 63) in f); low--) ;
                for (high = b; !((high, 63) in f); high++) ;
                w = (b - low) / (high - low)
                range = (1 - w) * f[low, 63] / f[low, 0] + w * f[high, 63] / f[high, 0]
                printf "%d 63 %.8e\n", b, f[b, 0] * range
            }
        }' dco_sweep.txt | sort -n -k1,1 -k2,2
    } > dco_table.txt
    report_characterisation
    echo "characterisation_cpu_s = $(cpu .)"
    [ "$mode" = characterise ] && exit 0
    "$decks/edge_noise.sh"

    "$model" figures --tables "$run" --out "$run/model" > model_figures.txt || {
        echo "pll: $model failed, see its message above" >&2
        exit 1
    }
    cat model_figures.txt
    exit 0
fi

# the loop: GAIN restores the calibrated gain for the warm start
read -r loop_gain gain_code <<< "$(awk -v k="$fine_step" -v f="$f_centre" -v s="$tdc_step" -v p=$period -v g=$gain_nominal \
    'BEGIN { G = k * p / (f * s); printf "%.4f %d", G, int(32 * g / G + 0.5) }')"
if (( gain_code < 12 || gain_code > 80 )); then
    echo "pll: loop gain $loop_gain gives GAIN = $gain_code, outside the register's 12 to 80" >&2
    exit 1
fi
echo "pll: $corner, N = $ratio, band $band, fine $fine ($f_centre Hz), fine step $fine_step Hz, TDC step $tdc_step s," \
    "loop gain $loop_gain, GAIN $gain_code" >&2

# At ff the whole transistor run does not fit its CPU budget (design notes, "Closed
# loop"), so it takes the two-run form: the 36 cycles with the oscillator and the
# divider behavioural, and eight cycles on transistors started in lock.
two_runs=no
settling_options=""
[ "$corner" = ff ] && [ "$form" = transistor ] && two_runs=yes

# behavioural parts fitted to this corner's transistors: the fine codes of the band
# every eight and around the found code, and the divider's delay and pulse
fit_behavioural() {
    local codes=() c
    for c in $( (seq 0 8 56; echo 63; seq $((fine - 2)) $((fine + 2))) | awk '$1 >= 0 && $1 <= 63' | sort -n | uniq); do
        codes+=("$band $c")
    done
    measure_codes fit "${codes[@]}"
    local ramp=20e-12
    {
        echo ".model dco_fit d_osc cntl_array=[$(awk '{ printf " %s", $2 }' fit.txt) ]"
        echo "+ freq_array=[$(awk '{ printf " %s", $3 }' fit.txt) ] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p"
        awk -v n=$ratio -v d="$divider_delay" -v w="$divider_pulse" -v f="$f_centre" -v r=$ramp 'BEGIN {
            printf ".model divider_fit d_fdiv div_factor=%d high_cycles=%d i_count=0\n", n, int(w * f + 0.5)
            printf "+ rise_delay=%.4e fall_delay=%.4e\n", d - r / 2, d - r / 2 }'
        echo ".model divider_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=$ramp t_fall=$ramp"
    } > fit.sp
}

# Reference edges: the registers are written on a 0.5 ns reference while the DCO
# is stopped, and from edge 7, where the warm start enables the DCO one cycle
# before it releases the divider, the reference runs at 250 MHz.
first_edge=0.5e-9
setup_period=0.5e-9
setup_edges=7
edge_time() {
    awk -v k="$1" -v t0=$first_edge -v f=$setup_period -v n=$setup_edges -v p=$period \
        'BEGIN { printf "%.6e", k <= n ? t0 + k * f : t0 + n * f + (k - n) * p }'
}

# the reference, moved by DELTA from edge STEP_EDGE on, and the register writes
# captured on edges 2 to 6
stimulus() {
    local delta=$1 step_edge=$2 edges=$3
    awk -v t0=$first_edge -v f=$setup_period -v n=$setup_edges -v period=$period -v delta="$delta" \
        -v step="$step_edge" -v edges="$edges" -v band="$band" -v fine=$fine_start -v ratio=$ratio -v gain="$gain_code" '
    function edge(k) { return k <= n ? t0 + k * f : t0 + n * f + (k - n) * period }
    function level(bit) { return bit ? "{vdd}" : "0" }
    function source(name, values,    k, t, line, previous) {
        line = "v" name " " name " 0 pwl(0 " level(values[0])
        previous = values[0]
        for (k = 1; k < 9; k++) {
            if (values[k] == previous) continue
            t = (edge(k - 1) + edge(k)) / 2
            line = line sprintf(" %.4e %s %.4e %s", t, level(previous), t + 20e-12, level(values[k]))
            previous = values[k]
        }
        print line ")"
    }
    BEGIN {
        # eight digits: four would round the step to 10 ps past 100 ns
        line = "vref ref_source 0 pwl(0 0"
        for (k = 0; k < edges; k++) {
            t = edge(k) + (k >= step ? delta : 0)
            high = (edge(k + 1) - edge(k)) / 2
            line = line sprintf("\n+ %.7e 0 %.7e {vdd} %.7e {vdd} %.7e 0", t, t + 50e-12, t + high, t + high + 50e-12)
        }
        print line ")"

        address[2] = 1; data[2] = ratio
        address[3] = 2; data[3] = band
        address[4] = 3; data[4] = fine
        address[5] = 4; data[5] = gain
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

# The behavioural oscillator's breakpoints leave time points closer than wrdata
# prints, so rows that repeat a time are dropped.
increasing() {
    awk 'NR == 1 || $1 > last { print; last = $1 }' "$1" > "$1.tmp"
    mv "$1.tmp" "$1"
}

# One closed-loop form: a start run with no step finds where the first compared
# divider edge falls; the divider is released after edge 8 and counts about one
# reference cycle, so the start ends at that edge (2 ns after edge 9 with the
# behavioural divider), and up to there it is the closed run itself. The closed
# run then moves the reference from the edge nearest that divider edge on, so
# that the edge arrives STEPS TDC steps early, and runs CYCLES reference cycles
# after the release. Figures go to NAME.txt and each compared divider edge's
# offset to NAME.offsets; the last measured cycles run from window_from to
# window_to. A fourth argument, clk, writes clk_out to clk.txt and NAME.clk, and
# events writes the behavioural oscillator's output (d_dco) there instead, at
# its event times.
closed_loop() {
    local name=$1 steps=$2 cycles=$3 save="" write="" last
    case ${4:-} in
        clk) save="v(clk_out)"; write="wrdata clk.txt v(clk_out)"; clock_threshold=$half ;;
        events) write="wrdata clk.txt d_dco"; clock_threshold=0.5 ;;
    esac
    last=$((cycles > 32 ? 32 : cycles - 2))
    local phase_error start_stop release compared_from start_offset first_compared step_edge delta stop power_from edges
    phase_error=$(awk -v s="$tdc_step" -v n="$steps" 'BEGIN { printf "%.4e", -n * s }')

    # the transistor counters are held in reset until the release, so their
    # first rising edge after edge 8 is the first compared one
    stimulus 0 1000 12
    start_stop=$(awk -v t="$(edge_time 9)" 'BEGIN { printf "%.4e", t + 2e-9 }')
    local first_edge_stop=""
    [ "$form" = transistor ] && first_edge_stop="stop when time gt $(edge_time 8) when v(div_clk) gt $half"
    simulate "${name}_start" "$decks/closed.sp" -e "s|@TSTOP@|$start_stop|" -e "s|@POWER_FROM@|$(edge_time 8)|" \
        -e "s|@POWER_TO@|$(edge_time 9)|" -e "s|@STOP@|$first_edge_stop|" -e "s|@SAVE@||" -e "s|@WRITE@||"
    release=$(awk '$1 == "release_s" { print $2 }' release.txt)
    compared_from=$(awk -v r="$release" -v p=$period 'BEGIN { printf "%.4e", r + p / 2 }')
    increasing wave.txt
    "$measure" wave.txt "$half" 1 "$compared_from" > "${name}_start.txt" || {
        echo "pll: no compared divider edge by $start_stop s in ${name}_start" >&2
        exit 1
    }
    start_offset=$(awk '$1 == "first_offset_ps" { printf "%.4e", $3 * 1e-12 }' "${name}_start.txt")
    first_compared=$(awk '$1 == "first_edge_ns" { printf "%.4e", $3 * 1e-9 }' "${name}_start.txt")
    step_edge=$(awk -v t="$first_compared" -v t0=$first_edge -v f=$setup_period -v n=$setup_edges -v p=$period 'BEGIN {
        for (k = 0; k < 64; k++) {
            e = k <= n ? t0 + k * f : t0 + n * f + (k - n) * p
            if (k == 0 || (e - t) ^ 2 < (e_best - t) ^ 2) { best = k; e_best = e }
        }
        print best }')
    delta=$(awk -v a="$start_offset" -v b="$phase_error" 'BEGIN { printf "%.6e", a - b }')
    echo "pll: $name: release at $release s, first compared divider edge $start_offset s from edge $step_edge;" \
        "the reference steps by $delta s from there" >&2

    stop=$(awk -v r="$release" -v n="$cycles" -v p=$period 'BEGIN { printf "%.4e", r + n * p + p / 4 }')
    power_from=$(awk -v s="$stop" -v n=$last -v p=$period 'BEGIN { printf "%.4e", s - n * p }')
    stimulus "$delta" "$step_edge" $((step_edge + cycles + 2))
    simulate "$name" "$decks/closed.sp" -e "s|@TSTOP@|$stop|" -e "s|@POWER_FROM@|$power_from|" -e "s|@POWER_TO@|$stop|" \
        -e "s|@STOP@||" -e "s|@SAVE@|$save|" -e "s|@WRITE@|$write|"
    increasing wave.txt
    "$measure" wave.txt "$half" $last "$compared_from" "$name.offsets" > "$name.txt"
    edges=$(awk '$1 == "divider_edges" { print $3 }' "$name.txt")
    if [ "${edges:-0}" -ne "$cycles" ]; then
        echo "pll: $name: ${edges:-0} divider edges in $cycles reference cycles" >&2
        exit 1
    fi
    cp wave.txt "$name.wave"
    cp codes.txt "$name.codes"
    [ -n "$write" ] && cp clk.txt "$name.clk"
    window_from=$power_from
    window_to=$stop
    awk '$1 == "analog_power_mw" { printf "analog_power_mw = %.3f\n", $2 }
        $1 ~ /^supply_/ { printf "power_%s_mw = %.4f\n", substr($1, 8), $2 }' power.txt >> "$name.txt"
}

# Codes the step's first corrections pass through, below and above those of
# the gain run, for the model's table of the found band: two cycles each, the
# second measured, as in fit_behavioural.
model_codes() {
    local codes=() c
    for c in $((fine - 3)) $((fine - 2)) $((fine + 2)); do
        if (( c >= 0 && c <= 63 )); then codes+=("$band $c"); fi
    done
    measure_codes model_codes "${codes[@]}"
}

# The floating plates of the off band switches charge through their resistors
# after the uic start, and the DCO speeds up by tens of ppm over the closed run
# (design notes, "Model against transistors"). The found code is held for 32
# cycles with the plate of the lightest off band switch written out, and
# dco_settling.awk fits the plate's time constant and the frequency's rise with
# it. The model's DCO takes that rise from its own start, its table holding at
# the age of the gain run's centre code, the table's entry for the found code.
dco_settling() {
    local lightest=-1 k
    for ((k = 4; k >= 0; k--)); do (( (band >> k) & 1 )) && lightest=$k; done
    if (( lightest < 0 )); then
        echo "pll: band $band leaves no band switch off, so no plate settles" >&2
        exit 1
    fi
    echo "$band $fine 32 1" > settling.entries
    code_states settling.entries > codes.in
    divider_controls 0
    rm -f dco_wave.txt
    simulate settling_dco "$decks/dco.sp" -e "s|@TSTOP@|4.0e-8|" \
        -e "s|^save v(clk_out) .*|& v(xdco.plate${lightest}a)|" -e "s|^wrdata dco_wave.txt .*|& v(xdco.plate${lightest}a)|"
    grep -q 'condition met: stop' settling_dco.log || {
        echo "pll: settling_dco ended before its last cycle, see $run/settling_dco.log" >&2
        exit 1
    }
    awk -v half="$half" -f "$decks/dco_settling.awk" dco_wave.txt > settling_dco.txt
    cp dco_wave.txt settling_dco.wave
    settling_options=$(awk -v f="$f_centre" -v s=$start_cycles '
        $1 == "plate_tau_ns" { tau = $2 * 1e-9 } $1 == "settling_ppm" { rise = $2 * 1e-6 }
        END { printf "--settling %.4e --settling-time %.4e --table-age %.4e", rise, tau, (s + 4 + 2.5) / f }' settling_dco.txt)
}

# The model's tables at this corner, from this bench's runs alone. The DCO is a
# table of the found band, which a warm start five TDC steps from lock never
# leaves (the model stops if it does): the behavioural oscillator's own codes
# where the compared run used it, and otherwise every code measured in the band,
# the gain run's three-cycle figures first. A tap reads one when its delay
# behind div_clk, less the samplers' clock delay behind ref_clk plus the
# samplers' threshold, is at or below the reference's lead; the calibration
# cycle's code brackets that threshold within one stage, and the middle is taken.
model_tables() {
    local oscillator=$1
    mkdir -p model_tables
    {
        echo "# band fine frequency_hz at clk_out, band $band, from the loop bench's DCO runs"
        if [ "$oscillator" = behavioural ]; then
            awk '{ print $1, $2, $3 }' fit.txt
        else
            awk -v band="$band" '
                FNR == 1 { file++ }
                $1 != band { next }
                file == 1 || (file == 2 && FNR >= 2 && FNR <= 4) { f[$2] = $3 }
                END { for (c = 0; c < 64; c++) if (c in f) print band, c, f[c] }' measured.txt gain.txt
        fi
    } > model_tables/dco_band_table.txt
    awk '
        $1 == "lead" { lead = $2 } $1 == "code" { code = $2 } $1 == "clock_delay" { clock = $2 } $1 == "tap" { d[$2] = $3 }
        END {
            threshold = lead + clock - (d[code - 1] + d[code]) / 2
            print "# tap lead_s, from the TDC calibration cycle of the loop bench"
            for (k = 0; k < 16; k++) printf "%d %.6e\n", k + 1, d[k] - clock + threshold
        }' tdc_calibration.txt > model_tables/tdc_table.txt
    printf '%s\n' "# ratio delay_s pulse_s, from the loop bench's gain run" \
        "$ratio $divider_delay $divider_pulse" > model_tables/divider_table.txt
}

# The model's warm start against the run NAME: the same codes, GAIN and number
# of cycles, and the run's own first compared lead. Each compared edge's offset
# of both goes to step_comparison.txt, and the rms difference over the 32 edges
# after the first, the step's, as a share of the step of five TDC steps is the
# figure. The model's CPU time is printed too.
compare_model() {
    local name=$1 cycles=$2 first_lead times
    if (( cycles < 34 )); then
        echo "pll: $name ran $cycles cycles; the model comparison needs 34, so step_error_pct is not measured" >&2
        return
    fi
    first_lead=$(awk '!/^#/ { printf "%.6e", -$2; exit }' "$name.offsets")
    times=$( { TIMEFORMAT='%U %S'; time "$model" phase-step --tables model_tables \
        --band-table model_tables/dco_band_table.txt --ratio $ratio --band "$band" --fine "$fine_start" \
        --gain "$gain_code" --lead "$first_lead" --length "$cycles" --leads model_leads.txt $settling_options \
        > model_step.txt; } 2>&1 ) || {
        echo "pll: $model phase-step failed: $times" >&2
        exit 1
    }
    awk -v step="$tdc_step" -v name="$name" '
        FNR == 1 { file++ }
        /^#/ { next }
        file == 1 { transistor[++n] = $2 }
        file == 2 { model[++m] = -$2 }
        END {
            if (n != m || n < 33) {
                printf "pll: %d compared edges in %s, %d in the model\n", n, name, m > "/dev/stderr"
                exit 1
            }
            print "# compared divider edge, offset from the nearest reference edge (ps, positive late): " name ", model, difference" > "step_comparison.txt"
            print "# edges 2 to 33 give step_error_pct" > "step_comparison.txt"
            for (k = 1; k <= n; k++) {
                difference = transistor[k] - model[k]
                printf "%d %.3f %.3f %.3f\n", k, transistor[k] * 1e12, model[k] * 1e12, difference * 1e12 > "step_comparison.txt"
                if (k >= 2 && k <= 33) sum += difference ^ 2
            }
            printf "step_error_pct = %.2f\n", 100 * sqrt(sum / 32) / (5 * step)
            printf "step_ps = %.3f\n", 5 * step * 1e12
        }' "$name.offsets" model_leads.txt > step_error.txt
    cat step_error.txt
    awk '$1 == "wander_ps" { printf "model_wander_ps = %.2f\n", $3 }' model_step.txt
    [ -n "$settling_options" ] && awk '$1 != "edges" { printf "dco_%s = %s\n", $1, $2 }' settling_dco.txt
    awk -v t="$times" 'BEGIN { split(t, x, " "); printf "model_step_cpu_s = %.2f\n", x[1] + x[2] }'
}

# the reference spur and its subharmonics on clk_out's rising edges over the
# last measured cycles of the run NAME
measure_spurs() {
    local name=$1 offset figure
    awk -v threshold="$clock_threshold" -v from="$window_from" -v to="$window_to" '
        NR > 1 && previous < threshold && $2 >= threshold {
            edge = time + (threshold - previous) * ($1 - time) / ($2 - previous)
            if (edge >= from && edge <= to) printf "%.12e\n", edge
        }
        { time = $1; previous = $2 }' "$name.clk" > "${name}_clk_edges.txt"
    for offset in 250e6 125e6 62.5e6; do
        case $offset in
            250e6) figure=spur_dbc ;;
            125e6) figure=spur_125mhz_dbc ;;
            62.5e6) figure=spur_62p5mhz_dbc ;;
        esac
        "$spur" "${name}_clk_edges.txt" $offset | sed "s/^spur_dbc /$figure /" || {
            echo "pll: measure-spur failed on ${name}_clk_edges.txt at $offset Hz" >&2
            exit 1
        }
    done
    echo "spur_edges = $(wc -l < "${name}_clk_edges.txt")"
}

if [ "$two_runs" = no ]; then
    fine_start=$((fine > 0 ? fine - 1 : 1))
    echo "pll: warm start at fine $fine_start, five TDC steps early, ${LOOP_CYCLES:-36} cycles" >&2
    [ "$form" != transistor ] && fit_behavioural
    if [ "$form" = behavioural ]; then
        model_tables behavioural
        closed_loop closed 5 "${LOOP_CYCLES:-36}" events
    else
        model_codes
        dco_settling
        model_tables transistor
        closed_loop closed 5 "${LOOP_CYCLES:-36}" clk
    fi
    cat closed.txt
    compare_model closed "${LOOP_CYCLES:-36}"
    measure_spurs closed
else
    # Settling: refbuf, tdc and the logic on transistors and RTL. The model is
    # compared with this run, the only one of 36 cycles here, and the spur is
    # taken on its behavioural oscillator's output.
    fine_start=$((fine > 0 ? fine - 1 : 1))
    fit_behavioural
    form=behavioural
    model_tables behavioural
    closed_loop settling 5 36 events
    awk '$1 != "analog_power_mw"' settling.txt
    compare_model settling 36
    measure_spurs settling

    # Eight cycles on transistors from the found code, two TDC steps early: every
    # reference cycle must bring a divider edge, the fine code must first move down,
    # and the run measures the DCO's fine step under its real load. The default
    # charge tolerance keeps this run as robust as the 40-cycle runs that passed
    # at ff; with 1e-13 one stopped after 37 cycles with a time step too small.
    fine_start=$fine
    form=transistor
    solver="method=trap rshunt=1e10"
    closed_loop lock 2 8 clk
    grep -E '^(analog_power_mw|power_.*_mw) ' lock.txt
    awk -v half="$half" -v start=$fine_start -v table="$(awk -v a="$f_low" -v b="$f_centre" 'BEGIN { print b - a }')" '
    function code(    c, k) { c = 0; for (k = 0; k < 6; k++) if ($(2 + k) > half) c += 2 ^ k; return c }
    FNR == NR {
        t[NR] = $1; fine[NR] = code(); rows = NR
        if ($8 > half && moved == 0 && fine[NR] != start) moved = fine[NR] > start ? 1 : -1
        next
    }
    {
        while (row < rows && t[row + 1] <= $1) row++
        now = fine[row]
        if (previous < half && $2 >= half) {
            edge = pt + (half - previous) * ($1 - pt) / ($2 - previous)
            if (last_edge > 0 && now == last_code && last_code == before_code) { sum[now] += edge - last_edge; count[now]++ }
            before_code = last_code; last_code = now; last_edge = edge
        }
        pt = $1; previous = $2
    }
    END {
        low = start - 1
        if (count[start] < 3 || count[low] < 3) { print "pll: the lock run held codes " start " and " low " too briefly" > "/dev/stderr"; exit 1 }
        step = count[start] / sum[start] - count[low] / sum[low]
        printf "lock_correction = %d\n", moved
        printf "lock_fine_step_mhz = %.4f\n", step / 1e6
        printf "table_fine_step_mhz = %.4f\n", table / 1e6
        printf "fine_step_difference_pct = %.2f\n", (step - table) / table * 100
    }' lock.codes clk.txt > lock_step.txt
    cat lock_step.txt
    awk '$1 == "divider_edges" { print "lock_divider_edges = " $3 }' lock.txt
    if ! grep -q '^lock_correction = -1$' lock_step.txt; then
        echo "pll: the lock run's first fine-code change was not downward for a divider two TDC steps early" >&2
        exit 1
    fi
fi
report_characterisation
echo "loop_gain = $loop_gain"
echo "gain_code = $gain_code"
awk '$1 !~ /search|gain|tdc|fit/ { printf "%s_cpu_s = %.1f\n%s_points = %d\n%s_iterations = %d\n", $1, $2, $1, $4, $1, $5 }' cost.txt
echo "characterisation_cpu_s = $(cpu '^(band|fine|gain|tdc|fit)')"
