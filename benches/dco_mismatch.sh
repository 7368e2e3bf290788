#!/usr/bin/env bash
# DCO mismatch run: every DCO device gets a threshold offset (delvtrand) of 15 mV sigma,
# drawn from one of 25 fixed seeds, and each seed steps the fine code through 23 to 40 and its
# carries 15-16 and 47-48 in band 19 (near 3.5 GHz at tt), then the band carries 15-16, 19-20
# and 23-24 at fine 0 and 63. Figures go to standard output, decks and logs to $SIGNOFF_DIR.
set -euo pipefail

dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
cd "$dir"
printf '%s\n' "set num_threads=1" "osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" > .spiceinit

sigma=0.015
seeds=(1103 2207 3301 4409 5503 6607 7703 8803 9901 10007 11113 12211 13309 14407 15511
       16603 17707 18803 19913 21011 22109 23201 24317 25411 26501)

fine_band=19
fine_codes="15 16 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 47 48"
band_carries="15 19 23"
startup=4

simulate() {
    if ! ngspice -b "$1.sp" > "$1.log" 2>&1; then
        echo "dco_mismatch: ngspice failed on $1, see $dir/$1.log" >&2
        exit 1
    fi
    if grep -qiE '^error|timestep too small|simulation\(s\) aborted' "$1.log"; then
        echo "dco_mismatch: $1 did not run through, see $dir/$1.log" >&2
        exit 1
    fi
}

# the netlist with an offset on every device of the dco subcircuit, put ahead of the size
# comment, which would otherwise swallow it
offsets() {
    awk -v seed="$1" -v sigma="$sigma" '
    BEGIN { srand(seed) }
    /^\.subckt dco / { inside = 1 }
    /^\.ends/ { inside = 0 }
    inside && /^[Nn]/ {
        do { u = rand() } while (u == 0)
        offset = sigma * sqrt(-2 * log(u)) * cos(6.283185307 * rand())
        device = $0
        sub(/[ \t]*\$.*/, "", device)
        printf "%s delvtrand=%.6f\n", device, offset
        next
    }
    { print }' "$netlist"
}

# the codes, one "band fine" a line
{
    for code in $fine_codes; do echo "$fine_band $code"; done
    for band in $band_carries; do
        echo "$band 0"; echo "$band 63"; echo "$((band + 1)) 0"; echo "$((band + 1)) 63"
    done
} > codes.list

# State file of the sequencer: start-up states, then two states a code (one to settle, one
# to measure), marker toggling at each new code.
awk -v startup="$startup" '
{ band[NR - 1] = $1; fine[NR - 1] = $2; n = NR }
END {
    states = startup + 2 * n
    for (s = 0; s < states; s++) {
        i = s < startup ? 0 : int((s - startup) / 2)
        mark = s < startup ? 0 : 1 - i % 2
        code = band[i] + 32 * fine[i]
        line = s
        for (k = 0; k < 11; k++) line = line " " int(code / 2 ^ k) % 2 "s"
        next_state = s + 1 < states ? s + 1 : s
        print line, mark "s", 1, "->", next_state
    }
}' codes.list > codes.txt
count=$(wc -l < codes.list)

# one transient through the codes; the step and length come from the nominal run
deck() {
    local name=$1 cells=$2 step=$3 stop=$4
    cat > "$name.sp" <<EOF
dco mismatch run
.include $header
.include $cells
vsupply vdd 0 dc {vdd} pwl(0 0 50p {vdd})
vstart start 0 dc {vdd} pwl(0 0 50p {vdd} 100p {vdd} 130p 0)
Nenp en start vdd vdd pmos_lvt l=20n nfin=2
Nenn en start 0 0 nmos_lvt l=20n nfin=2
cwen en 0 {0.15f*passive_scale*wire_scale}
Aclock [clk] [clock] to_digital
Aone one high
Azero zero low
Asequence [one] clock zero [d_band0 d_band1 d_band2 d_band3 d_band4
+ d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_marker] sequence
Acodes [d_band0 d_band1 d_band2 d_band3 d_band4 d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_marker]
+ [lband0 lband1 lband2 lband3 lband4 lfine0 lfine1 lfine2 lfine3 lfine4 lfine5 marker] to_analog
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model high d_pullup
.model low d_pulldown
.model sequence d_state clk_delay=5p reset_delay=5p state_file="codes.txt" reset_state=0
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p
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
xdco vdd 0 en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ring dco
xbuffer vdd 0 ring clk div dco_buffer
cload clk 0 {10f*passive_scale}
cdiv div 0 {0.6f*passive_scale}
.options method=trap
.control
set xtrtol=7
save ring marker
tran 1p $stop 0 $step uic
set wr_singlescale
wrdata $name.wave v(ring) v(marker)
rusage trantime traniter tranpoints
.endc
.end
EOF
}

# Periods: for code i, from the first to the second rising crossing of the ring node after
# marker's i-th crossing; the ring node's slow edges interpolate better than the buffer's. A code
# without both crossings fails the run.
periods() {
    awk -v count="$count" -v seed="$2" '
    NR == FNR { band[FNR - 1] = $1; fine[FNR - 1] = $2; next }
    {
        t = $1; c = $2; m = $3
        if (FNR == 1) { last_t = t; last_c = c; last_m = m; next }
        if (last_m < level && m >= level || last_m >= level && m < level) {
            marks++; since = 0
        }
        if (marks > 0 && last_c < level && c >= level) {
            cross = last_t + (level - last_c) * (t - last_t) / (c - last_c)
            since++
            if (since == 1) start[marks - 1] = cross
            if (since == 2) finish[marks - 1] = cross
        }
        last_t = t; last_c = c; last_m = m
    }
    END {
        for (i = 0; i < count; i++) {
            if (!(i in finish)) { print "dco_mismatch: seed " seed " has no period for band " band[i] " fine " fine[i] > "/dev/stderr"; exit 1 }
            printf "%s %d %d %.7f\n", seed, band[i], fine[i], 1e-9 / (finish[i] - start[i])
        }
    }' level="$3" codes.list "$1.wave"
}

# nominal run, whose fastest and slowest periods set the step and the length of every seed
level=$(awk '/^\.param vdd/ { split($2, part, "="); print part[2] / 2 }' "$header")
deck nominal "$netlist" 3e-12 $(awk -v n="$count" -v s="$startup" 'BEGIN { printf "%.4e", (s + 2 * n + 3) * 400e-12 }')
simulate nominal
periods nominal nominal "$level" > nominal.txt
step=$(awk '{ p = 1e-9 / $4; if (min == 0 || p < min) min = p } END { printf "%.4e", min / 64 }' nominal.txt)
stop=$(awk -v n="$count" -v s="$startup" '{ p = 1e-9 / $4; sum += 2 * p; if (p > max) max = p }
    END { printf "%.4e", sum * 1.1 + (s + 3) * max }' nominal.txt)

rm -f codes_seeds.txt
for seed in "${seeds[@]}"; do
    offsets "$seed" > "cells_$seed.spice"
    deck "seed_$seed" "$dir/cells_$seed.spice" "$step" "$stop"
    simulate "seed_$seed"
    periods "seed_$seed" "$seed" "$level" >> codes_seeds.txt
    rm -f "seed_$seed.wave"
done

# fine steps between adjacent codes of one seed, as a share of the lower code's frequency;
# band steps and overlaps at the three carries
awk -v fine_band="$fine_band" -v seeds="${#seeds[@]}" '
{ freq[$1 " " $2 " " $3] = $4; seed[$1] = 1 }
END {
    max = 0; min = 1e9; back = 0; band_back = 0; overlap_min = 1e9
    for (s in seed) {
        worst = 0; least = 1e9; miss = ""
        for (c = 0; c < 63; c++) {
            lo = s " " fine_band " " c; hi = s " " fine_band " " c + 1
            if (!(lo in freq) || !(hi in freq)) continue
            step = 100 * (freq[hi] / freq[lo] - 1)
            if (step <= 0) { back++; miss = miss sprintf(" backstep %d-%d %.3f%%", c, c + 1, step) }
            if (step > worst) worst = step
            if (step < least) least = step
        }
        if (worst > max) max = worst
        if (least < min) min = least
        for (b = 0; b < 31; b++) {
            k0 = s " " b " 0"; k1 = s " " b + 1 " 0"; k63 = s " " b " 63"; k163 = s " " b + 1 " 63"
            if (!(k0 in freq) || !(k1 in freq)) continue
            if (freq[k1] <= freq[k0] || freq[k163] <= freq[k63]) { band_back++; miss = miss " band backstep " b "-" b + 1 }
            overlap = 100 * (freq[k63] - freq[k1]) / (freq[k63] - freq[k0])
            if (overlap < overlap_min) overlap_min = overlap
            if (overlap < 25) miss = miss sprintf(" overlap %d-%d %.1f%%", b, b + 1, overlap)
        }
        if (worst > 0.30) miss = miss sprintf(" largest step %.3f%%", worst)
        printf "seed %s: largest step %.4f %%, smallest %.4f %%%s\n", s, worst, least, miss > "/dev/stderr"
    }
    printf "fine_backsteps = %d\n", back
    printf "fine_lsb_max_pct = %.4f\n", max
    printf "fine_lsb_min_pct = %.4f\n", min
    printf "band_backsteps = %d\n", band_back
    printf "band_overlap_min_pct = %.2f\n", overlap_min
}' codes_seeds.txt
times > cpu.txt
awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "cpu_s = %.1f\n", 60 * user[1] + user[2] + 60 * kernel[1] + kernel[2] }' cpu.txt
