#!/usr/bin/env bash
# DCO mismatch run: every DCO device gets a threshold offset (delvtrand) of 15 mV sigma,
# drawn from one of 25 fixed seeds, and each seed runs the fine code from 23 to 40 and the
# carries of both codes. Figures go to standard output, decks and logs to $SIGNOFF_DIR.
set -euo pipefail

dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
cd "$dir"
printf '%s\n' "set num_threads=1" "osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" > .spiceinit

sigma=0.015
seeds=(1103 2207 3301 4409 5503 6607 7703 8803 9901 10007 11113 12211 13309 14407 15511
       16603 17707 18803 19913 21011 22109 23201 24317 25411 26501)

# fine codes at the locking band, the carries 15-16 and 47-48 included, then band carries
fine_band=19
fine_codes="15 16 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 47 48"
band_codes="7 8 15 16 23 24"

# A code is held for hold; the period is taken from the first crossing, rising or falling,
# a lead after the change, to the next one the same way.
lead=0.3

simulate() {
    if ! ngspice -b "$1.sp" > "$1.log" 2>&1; then
        echo "dco_mismatch: ngspice failed on $1, see $dir/$1.log" >&2
        exit 1
    fi
    if grep -qiE '^error|timestep too small|simulation\(s\) aborted|failed' "$1.log"; then
        echo "dco_mismatch: $1 did not run through, see $dir/$1.log" >&2
        exit 1
    fi
}

# the netlist with an offset on every device of the dco subcircuit
offsets() {
    awk -v seed="$1" -v sigma="$sigma" '
    BEGIN { srand(seed) }
    /^\.subckt dco / { inside = 1 }
    /^\.ends/ { inside = 0 }
    inside && /^[Nn]/ {
        do { u = rand() } while (u == 0)
        offset = sigma * sqrt(-2 * log(u)) * cos(6.283185307 * rand())
        printf "%s delvtrand=%.6f\n", $0, offset
        next
    }
    { print }' "$netlist"
}

# one transient through a list of codes "band fine", each held for hold
deck() {
    local name=$1 cells=$2 hold=$3 step=$4 codes=$5
    awk -v hold="$hold" -v step="$step" -v lead="$lead" -v header="$header" -v cells="$cells" '
    BEGIN { start = 4 * hold; ahead = lead * hold / (1.5 + lead) }
    { band[NR - 1] = $1; fine[NR - 1] = $2; n = NR }
    END {
        print "dco mismatch run"
        print ".include " header
        print ".include " cells
        print "vsupply vdd 0 dc {vdd} pwl(0 0 50p {vdd})"
        print "vstart start 0 dc {vdd} pwl(0 0 50p {vdd} 100p {vdd} 130p 0)"
        print "Nenp en start vdd vdd pmos_lvt l=20n nfin=2"
        print "Nenn en start 0 0 nmos_lvt l=20n nfin=2"
        print "cwen en 0 {0.15f*passive_scale*wire_scale}"
        for (bit = 0; bit < 11; bit++) {
            name = bit < 5 ? "band" bit : "fine" (bit - 5)
            line = "v" name " " name " 0 pwl(0 0"
            last = -1
            for (i = 0; i < n; i++) {
                code = bit < 5 ? band[i] : fine[i]
                level = int(code / 2 ^ (bit < 5 ? bit : bit - 5)) % 2
                if (level != last) {
                    t = i == 0 ? 0 : start + i * hold
                    if (i > 0) line = line sprintf(" %.6e {%d*vdd}", t, last)
                    line = line sprintf(" %.6e {%d*vdd}", t + 40e-12, level)
                    last = level
                }
            }
            print line ")"
        }
        print "xdco vdd 0 en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ring dco"
        print "xbuffer vdd 0 ring clk div dco_buffer"
        print "cload clk 0 {10f*passive_scale}"
        print "cdiv div 0 {0.6f*passive_scale}"
        print ".options method=gear"
        print ".control"
        print "save ring"
        printf "tran %.4e %.6e uic\n", step, start + n * hold + 2 * hold
        print "let half = @vsupply[dc] / 2"
        for (i = 0; i < n; i++) {
            from = start + i * hold + ahead
            printf "meas tran rise1 when v(ring)=$&half rise=1 td=%.6e > /dev/null\n", from
            printf "meas tran rise2 when v(ring)=$&half rise=2 td=%.6e > /dev/null\n", from
            printf "meas tran fall1 when v(ring)=$&half fall=1 td=%.6e > /dev/null\n", from
            printf "meas tran fall2 when v(ring)=$&half fall=2 td=%.6e > /dev/null\n", from
            print "let measured = rise2 - rise1"
            print "if fall1 lt rise1"
            print "  let measured = fall2 - fall1"
            print "end"
            print "let freq = 1e-9 / measured"
            printf "echo \"CODE %d %d $&freq\"\n", band[i], fine[i]
        }
        print "rusage trantime traniter tranpoints"
        print ".endc"
        print ".end"
    }' <<< "$codes" > "$name.sp"
}

fine_list=$(for c in $fine_codes; do echo "$fine_band $c"; done)
band_list=$(for b in $band_codes; do echo "$b 0"; done)

# periods of the nominal dco set the holds: the slowest code of each list with a tenth to spare
deck nominal_fine "$netlist" 1e-9 10e-12 "$fine_band 15"
simulate nominal_fine
fine_period=$(awk '/^CODE/ { printf "%.6e", 1.1e-9 / $4 }' nominal_fine.log)
deck nominal_band "$netlist" 1.5e-9 10e-12 "7 0"
simulate nominal_band
band_period=$(awk '/^CODE/ { printf "%.6e", 1.1e-9 / $4 }' nominal_band.log)
fine_hold=$(awk -v p="$fine_period" -v l="$lead" 'BEGIN { printf "%.6e", (l + 1.5) * p * 1.05 }')
band_hold=$(awk -v p="$band_period" -v l="$lead" 'BEGIN { printf "%.6e", (l + 2) * p * 1.05 }')
fine_step=$(awk -v p="$fine_period" 'BEGIN { s = p / 40; if (s > 10e-12) s = 10e-12; printf "%.4e", s }')
band_step=$(awk -v p="$band_period" 'BEGIN { s = p / 40; if (s > 10e-12) s = 10e-12; printf "%.4e", s }')

rm -f codes.txt
for seed in "${seeds[@]}"; do
    offsets "$seed" > "cells_$seed.spice"
    deck "fine_$seed" "$dir/cells_$seed.spice" "$fine_hold" "$fine_step" "$fine_list"
    deck "band_$seed" "$dir/cells_$seed.spice" "$band_hold" "$band_step" "$band_list"
    simulate "fine_$seed"
    simulate "band_$seed"
    awk -v seed="$seed" '/^CODE/ { print seed, $2, $3, $4 }' "fine_$seed.log" "band_$seed.log" >> codes.txt
done

# steps between adjacent codes of one seed, as a share of the lower code's frequency
awk -v seeds="${#seeds[@]}" '
{ key = $1 " " $2 " " $3; freq[key] = $4; count++ }
END {
    if (count != seeds * 28) { print "dco_mismatch: " count " codes measured, not " seeds * 28 > "/dev/stderr"; exit 1 }
    max = 0; min = 1e9; back = 0; band_back = 0
    for (key in freq) {
        split(key, part, " ")
        up = part[1] " " part[2] " " part[3] + 1
        if (part[3] != 0 && (up in freq)) {
            step = 100 * (freq[up] / freq[key] - 1)
            if (step <= 0) back++
            if (step > max) max = step
            if (step < min) min = step
        }
        if (part[3] == 0) {
            up = part[1] " " part[2] + 1 " 0"
            if ((up in freq) && freq[up] <= freq[key]) band_back++
        }
    }
    printf "fine_backsteps = %d\n", back
    printf "fine_lsb_max_pct = %.4f\n", max
    printf "fine_lsb_min_pct = %.4f\n", min
    printf "band_backsteps = %d\n", band_back
}' codes.txt
times > cpu.txt
awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "cpu_s = %.1f\n", 60 * user[1] + user[2] + 60 * kernel[1] + kernel[2] }' cpu.txt
