#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?run from signoff, which sets SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
corner=${SIGNOFF_CORNER:?}
vdd=${SIGNOFF_VDD:?}
periods=$root/benches/pll/dco_periods.awk
states=$root/benches/code_states.awk
misses=$root/tests/misses.txt
config=$root/signoff/goujon.toml

for file in "$header" "$netlist" "$periods" "$states" "$misses" "$config"; do
    [ -f "$file" ] || { echo "dco_mismatch: $file is missing" >&2; exit 1; }
done

sigma=0.015
seeds=(1103 2207 3301 4409 5503 6607 7703 8803 9901 10007 11113 12211 13309 14407 15511
       16603 17707 18803 19913 21011 22109 23201 24317 25411 26501)
ratios="12 13 14 15 16"
reference=250e6
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# the DCO runs' step (benches/pll.sh)
case $corner in
    tt | ss) max_step=6p ;;
    ff) max_step=4p ;;
    *) echo "dco_mismatch: unknown corner $corner" >&2; exit 1 ;;
esac

# The rows' limits, read from the configuration so that the seeds are judged as the rows
# judge the figures. A seed that misses a row is kept out of the figures only while
# tests/misses.txt lists it.
limit() {
    awk -v figure="dco_mismatch.$1" '
    /^\[\[/ { found = 0 }
    /^figure *=/ { found = ($0 ~ "\"" figure "\"") }
    found && /^max *=/ { sub(/^max *= */, ""); print; exit }' "$config"
}
backsteps_max=$(limit fine_backsteps)
step_max=$(limit fine_lsb_max_pct)
if [ -z "$backsteps_max" ] || [ -z "$step_max" ]; then
    echo "dco_mismatch: $config has no max for fine_backsteps or fine_lsb_max_pct" >&2
    exit 1
fi

cd "$run"
printf '%s\n' "set num_threads=1" "osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
: > cost.txt

# the dco and its buffer, codes stepped at the ring's rising edges as in the loop
# bench's DCO runs; the prescaler and counters are left out for their 96 devices,
# and the prescaler's clock input stands as 0.6 fF, as in the dco bench.
# The ring starts stopped at full supply (a and out high, b low). Powered up from
# 0 V it idled near half supply and crossed it up to twice before running, each
# crossing a cycle to the code machine. Because out starts high, the bridge and
# dco_periods.awk both take t = 0 as its first rising edge.
deck() {
    local name=$1 cells=$2 stop=$3
    cat > "$name.sp" <<EOF
dco mismatch run $name
.include $header
.include $cells
vsupply vdd 0 {vdd}
venable enable 0 pwl(0 0 10p 0 30p {vdd})
Xdco vdd 0 enable band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ring dco
Xbuffer vdd 0 ring clk_out div dco_buffer
Cout clk_out 0 {10f*passive_scale}
Cdiv div 0 {0.6f*passive_scale}
Asense [ring] [d_ring] sense
Aone d_one one
Azero d_zero zero
Acodes [d_one] d_ring d_zero [d_band0 d_band1 d_band2 d_band3 d_band4
+ d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_done] codes
Aband [d_band0 d_band1 d_band2 d_band3 d_band4] [band0 band1 band2 band3 band4] band_drive
Adrive [d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_done] [fine0 fine1 fine2 fine3 fine4 fine5 done] drive
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model one d_pullup load=1f
.model zero d_pulldown load=1f
.model codes d_state clk_delay=1p reset_delay=1p state_file="$name.states" reset_state=0
+ input_load=1f clk_load=1f reset_load=1f
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p
.model band_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=60p t_fall=60p
.ic v(xdco.a)=$vdd v(xdco.b)=0 v(ring)=$vdd
.options method=trap rshunt=1e10 chgtol=1e-13 acct
.control
save v(clk_out) v(ring) v(div) v(done) v(band0) v(band1) v(band2) v(band3) v(band4) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5)
stop when v(done) > 0.3
tran 1p $stop 0 $max_step uic
rusage all
set wr_singlescale
wrdata $name.wave v(clk_out) v(band0) v(band1) v(band2) v(band3) v(band4) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(done) v(div) v(ring)
.endc
.end
EOF
}

# One run through a list of entries ("band fine cycles measured"), frequencies to
# NAME.txt. The run is long enough for every cycle at 1.25 GHz and stops on done,
# which it must reach.
dco_run() {
    local name=$1 cells=$2 times stop
    awk -f "$states" "$name.entries" > "$name.states"
    stop=$(awk '{ n += $3 } END { printf "%.4e", (n + 3) * 0.8e-9 }' "$name.entries")
    deck "$name" "$cells" "$stop"
    times=$( { TIMEFORMAT='%U %S'; time ngspice -b "$name.sp" > "$name.log" 2>&1; } 2>&1 ) || {
        echo "dco_mismatch: ngspice failed on $name, see $run/$name.log" >&2
        exit 1
    }
    if grep -qiE '^error|timestep too small|simulation\(s\) aborted|cannot open' "$name.log" ||
       ! grep -q 'condition met: stop' "$name.log"; then
        echo "dco_mismatch: $name did not run through its codes, see $run/$name.log" >&2
        exit 1
    fi
    awk -v half="$half" -f "$periods" "$name.entries" "$name.wave" > "$name.txt"
    awk -v name="$name" -v times="$times" '
        /^Transient timepoints/ { points = $NF } /^Transient iterations =/ { iterations = $NF }
        END { split(times, t, " "); printf "%s %.2f %s %s\n", name, t[1] + t[2], points, iterations }' \
        "$name.log" >> cost.txt
    rm -f "$name.wave"
}

# Entries of a code list ("band fine" a line), each measured in its second cycle
# after a change. The first code's first state ends at t = 0 and its second at the
# ring's first edge, and it is measured in the ring's second full cycle, because at
# ss the first ran 0.05 % slow (design notes, DCO mismatch, "Start-up crossings"). A
# band change of up to four codes still reads up to 0.009 % low in its second cycle at
# ff, which the fine step above it takes up; a larger jump takes a third cycle (design
# notes, DCO mismatch).
entries() {
    awk 'NR == 1 { print $1, $2, 4, 1; band = $1; next }
         { d = $1 - band; print $1, $2, (d * d > 16 ? 3 : 2), 1; band = $1 }' "$1"
}

# nominal band ends: the period is linear in the band code within 0.3 ps at tt and
# ff and the frequency linear in the fine code (design notes, DCO mismatch)
printf '%s\n' "0 0" "0 63" "31 0" "31 63" > ends.codes
entries ends.codes > ends.entries
dco_run ends "$netlist"

# Lock codes of N = 12 to 16 from the band ends: the band whose fine 32 lies nearest
# the target, as band search judges it, and the two fine codes around the target,
# between which the delta-sigma alternates in lock.
awk -v ratios="$ratios" -v reference=$reference '
{ period[$1 " " $2] = 1 / $3 }
function frequency(band, end) {
    return 1 / (period["0 " end] + (period["31 " end] - period["0 " end]) * band / 31)
}
END {
    n = split(ratios, ratio, " ")
    for (i = 1; i <= n; i++) {
        target = ratio[i] * reference
        best = -1
        for (b = 0; b < 32; b++) {
            low = frequency(b, 0); high = frequency(b, 63)
            distance = (low + (high - low) * 32 / 63 - target) ^ 2
            if (best < 0 || distance < best) { best = distance; band = b; f0 = low; f63 = high }
        }
        code = 63 * (target - f0) / (f63 - f0)
        fine = int(code)
        if (fine < 0) fine = 0
        if (fine > 62) fine = 62
        if (code < 0 || code > 63) printf "dco_mismatch: N = %d lies at fine %.2f of band %d\n", ratio[i], code, band > "/dev/stderr"
        printf "%d %d %d %.2f\n", ratio[i], band, fine, code
    }
}' ends.txt > lock.txt

# The codes of every seed: each lock pair, the fine carry 31-32 in the lock band whose
# pair lies nearest it, and the band step at the carry next to a lock band that flips
# the most band bits, taken at that lock band's fine code.
awk '
{ ratio[NR] = $1; band[NR] = $2; fine[NR] = $3; n = NR; lock[$2] = 1 }
END {
    for (i = 1; i <= n; i++) { print band[i], fine[i]; print band[i], fine[i] + 1 }

    nearest = 1
    for (i = 2; i <= n; i++) if ((fine[i] - 31) ^ 2 < (fine[nearest] - 31) ^ 2) nearest = i
    print band[nearest], 31; print band[nearest], 32

    flips = 0
    for (b = 0; b < 31; b++) {
        if (!(b in lock) && !((b + 1) in lock)) continue
        f = 1
        for (k = b; k % 2 == 1; k = int(k / 2)) f++
        if (f > flips) { flips = f; carry = b }
    }
    for (i = 1; i <= n; i++) if (band[i] == carry + 1) { print carry, fine[i]; exit }
    for (i = 1; i <= n; i++) if (band[i] == carry) { print carry + 1, fine[i] + 1; exit }
}' lock.txt | sort -n -k1,1 -k2,2 -u > seed.codes
entries seed.codes > seed.entries

# Offsets of one seed, a line for each dco device, drawn by Park and Miller's
# generator and the Box-Muller transform so that no awk's own rand() enters. The
# offset goes ahead of any size comment, which would otherwise swallow it.
offsets() {
    awk -v seed="$1" -v sigma="$sigma" '
    function uniform() { state = (16807 * state) % 2147483647; return state / 2147483647 }
    BEGIN { state = seed % 2147483646 + 1; for (k = 0; k < 8; k++) uniform() }
    /^\.subckt dco / { inside = 1 }
    /^\.ends/ { inside = 0 }
    inside && /^[Nn]/ {
        offset = sigma * sqrt(-2 * log(uniform())) * cos(6.283185307179586 * uniform())
        device = $0
        sub(/[ \t]*\$.*/, "", device)
        printf "%s delvtrand=%.6f\n", device, offset
        next
    }
    { print }' "$netlist"
}

: > steps.txt
for seed in "${seeds[@]}"; do
    offsets "$seed" > "cells_$seed.spice"
    cp seed.entries "seed_$seed.entries"
    dco_run "seed_$seed" "$run/cells_$seed.spice"
    awk -v seed="$seed" '{ print seed, $1, $2, $3 }' "seed_$seed.txt" >> steps.txt
done

# Steps of each seed, as a share of the lower code's frequency: fine steps between
# adjacent codes of a band, band steps between adjacent bands at one fine code. A
# seed is judged by the rows' limits; one listed in tests/misses.txt as
# dco_mismatch/CORNER/SEED is printed and kept out of the figures, and a listed seed
# that meets both rows fails the bench.
awk -v corner="$corner" -v seeds="${seeds[*]}" -v backsteps_max="$backsteps_max" -v step_max="$step_max" '
FILENAME == ARGV[1] { if ($1 ~ "^dco_mismatch/" corner "/") { split($1, name, "/"); listed[name[3]] = 1 }; next }
{ f[$1 " " $2 " " $3] = $4 }
END {
    count = split(seeds, seed, " ")
    judged_backsteps = 0; judged_max = -1e9; judged_min = 1e9; band_min = 1e9; missed = 0; stale = 0
    for (i = 1; i <= count; i++) {
        s = seed[i]; backsteps = 0; largest = -1e9; least = 1e9; band_least = 1e9
        for (key in f) {
            split(key, part, " ")
            if (part[1] != s) continue
            up = s " " part[2] " " part[3] + 1
            if (up in f) {
                step = 100 * (f[up] / f[key] - 1)
                if (step <= 0) backsteps++
                if (step > largest) { largest = step; where_largest = part[2] ": " part[3] "-" part[3] + 1 }
                if (step < least) { least = step; where_least = part[2] ": " part[3] "-" part[3] + 1 }
            }
            up = s " " part[2] + 1 " " part[3]
            if (up in f) {
                step = 100 * (f[up] / f[key] - 1)
                if (step < band_least) { band_least = step; where_band = part[2] "-" part[2] + 1 " at " part[3] }
            }
        }
        if (largest == -1e9 || band_least == 1e9) { print "dco_mismatch: seed " s " has no step" > "/dev/stderr"; exit 1 }
        fails = backsteps > backsteps_max || largest > step_max
        verdict = fails ? (s in listed ? "miss (listed in tests/misses.txt)" : "FAIL") : (s in listed ? "FAIL: passes but is listed in tests/misses.txt" : "pass")
        printf "seed %s: largest fine step %.4f %% (band %s), least %.4f %% (band %s), %d backsteps, least band step %.3f %% (bands %s): %s\n",
            s, largest, where_largest, least, where_least, backsteps, band_least, where_band, verdict > "/dev/stderr"
        printf "seed_%s_fine_backsteps = %d\nseed_%s_fine_lsb_max_pct = %.4f\nseed_%s_fine_lsb_min_pct = %.4f\nseed_%s_band_step_min_pct = %.3f\n",
            s, backsteps, s, largest, s, least, s, band_least
        if (s in listed && !fails) stale++
        if (s in listed && fails) { missed++; continue }
        judged_backsteps += backsteps
        if (largest > judged_max) judged_max = largest
        if (least < judged_min) judged_min = least
        if (band_least < band_min) band_min = band_least
    }
    if (missed == count) { print "dco_mismatch: every seed is a listed miss, so the rows have no figure" > "/dev/stderr"; exit 1 }
    printf "fine_backsteps = %d\nfine_lsb_max_pct = %.4f\nfine_lsb_min_pct = %.4f\nband_step_min_pct = %.3f\nlisted_misses = %d\n",
        judged_backsteps, judged_max, judged_min, band_min, missed
    if (stale) { print "dco_mismatch: " stale " seeds listed in tests/misses.txt meet both rows" > "/dev/stderr"; exit 1 }
}' "$misses" steps.txt

awk '{ printf "lock_band_n%d = %d\nlock_fine_n%d = %d\n", $1, $2, $1, $3 }' lock.txt
awk '{ cpu += $2; iterations += $4 } END { printf "cpu_s = %.1f\niterations = %d\n", cpu, iterations }' cost.txt
