#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
run=${SIGNOFF_DIR:?run from signoff, which sets SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

fail() {
    echo "edge_noise: $*" >&2
    exit 1
}

measure=$root/build/bin/measure-noise
[ -x "$measure" ] || fail "$measure is missing (run make first)"

# the ring's rising edge comes from the characterisation's gain run
wave=$run/gain.wave
[ -f "$wave" ] || fail "$wave is missing; the characterisation's gain run must come first"

work=$run/edge_noise
mkdir -p "$work"
cd "$work"
rm -f ./*.noise ./*.figures ./*.slopes.txt div_edge.txt
printf '%s\n' "set num_threads=1" "set norefvalue" "osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
: > cost.txt

# A stage is "name input output [node=level ...]". At DC its input follows its
# output, which sets it at its switching threshold (input equal to output), and
# behind 1 F the input is an AC ground from 10 kHz up, so .noise sees the
# stage's own devices under its load. The threshold stands in for mid-rail: a
# servo of gain 40 that put the output at mid-rail stopped source stepping on
# the divider. The listed nodes are tied to 0 or vdd through 1 ohm for that
# stage alone, and a drive source is cut off while a stage forces its node.
servo() {
    local name=$1 input=$2 output=$3
    echo "Eservo_$name servo_$name 0 $output 0 1"
    echo "Rservo_$name servo_$name filter_$name 1"
    echo "Cservo_$name filter_$name 0 1"
    echo "Vac_$name filter_$name ac_$name dc 0 ac 1"
    echo "Rforce_$name ac_$name $input 1e12"
}

# a stage's own input and output are never held
holds() {
    awk '{ for (k = 4; k <= NF; k++) { split($k, hold, "="); if (hold[1] != $2 && hold[1] != $3) print $k } }' "$1" | sort -u > holds.txt
    awk -F= -v vdd="$vdd" '{
        printf "Vhold_%d hold_%d 0 dc %s\nRhold_%d hold_%d %s 1e12\n", NR, NR, $2 == "vdd" ? vdd : $2, NR, NR, $1
    }' holds.txt
}

# one .noise a stage from a reset circuit, its spectrum to STAGE.noise
noise_runs() {
    local stages=$1 drives=$2
    awk -v drives="$drives" '
    BEGIN {
        n = split(drives, list, " ")
        for (k = 1; k <= n; k++) { split(list[k], pair, ":"); drive[pair[2]] = pair[1] }
        while ((getline line < "holds.txt") > 0) hold[line] = ++holds
    }
    {
        print "reset"
        print "alter rforce_" $1 " = 1"
        if ($2 in drive) print "alter rdrive_" drive[$2] " = 1e12"
        for (k = 4; k <= NF; k++) {
            split($k, node, "=")
            if (node[1] != $2 && node[1] != $3) print "alter rhold_" hold[$k] " = 1"
        }
        printf "noise v(%s) vac_%s dec 10 10k 100G\n", $3, $1
        printf "setplot noise%d\n", 2 * NR - 1
        printf "wrdata %s.noise onoise_spectrum inoise_spectrum\n", $1
    }' "$stages"
}

# each node's slope through mid-rail and when it crosses, from its first
# crossings of 40 and 60 % of the supply in the given direction
slope_measures() {
    local slopes=$1 out=$2
    awk -v vdd="$vdd" -v out="$out" '{
        name = $1; gsub(/[.]/, "_", name)
        printf "meas tran low_%s when v(%s)=%s %s=1\n", name, $1, 0.4 * vdd, $2
        printf "meas tran high_%s when v(%s)=%s %s=1\n", name, $1, 0.6 * vdd, $2
        printf "let slope_%s = %s / (high_%s - low_%s)\n", name, 0.2 * vdd, name, name
        printf "let time_%s = (high_%s + low_%s) / 2\n", name, name, name
        printf "echo \"%s %s $&slope_%s $&time_%s\" >> %s\n", $1, $2, name, name, out
    }' "$slopes"
}

ngspice_times() {
    local times
    times=$( { TIMEFORMAT='%U %S'; time ngspice -b "$1.sp" > "$1.log" 2>&1; } 2>&1 )
    local status=$?
    echo "$times"
    return $status
}

# A deck whose operating point source stepping misses runs once more with gmin
# stepping, and both runs are counted; a file that the deck appends to is
# emptied first. The TDC's edge deck missed it at ff with small changes to the
# TDC or the DCO (design notes, "Planted faults").
simulate() {
    local name=$1 appended=${2:-} times first
    if ! times=$(ngspice_times "$name"); then
        grep -q 'source stepping failed' "$name.log" && grep -q ' gminsteps=0 ' "$name.sp" ||
            fail "ngspice failed on $name, see $PWD/$name.log"
        first=$times
        mv "$name.log" "$name.source_stepping.log"
        sed -i 's/ gminsteps=0 / /' "$name.sp"
        if [ -n "$appended" ]; then : > "$appended"; fi
        times=$(ngspice_times "$name") || fail "ngspice failed on $name with gmin stepping too, see $PWD/$name.log"
        times=$(awk -v a="$first" -v b="$times" 'BEGIN { split(a, x, " "); split(b, y, " "); print x[1] + y[1], x[2] + y[2] }')
    fi
    if grep -qiE '^error|timestep too small|aborted|failed|no such vector|cannot open|could not be' "$name.log"; then
        grep -iE '^error|timestep too small|aborted|failed|no such vector|cannot open|could not be' "$name.log" | head -5 >&2
        fail "$name did not run through, see $PWD/$name.log"
    fi
    awk -v name="$name" -v times="$times" '
        /^Total iterations/ { iterations = $NF } /^Transient timepoints/ { points = $NF }
        END { split(times, t, " "); printf "%s %.2f %s %s\n", name, t[1] + t[2], points, iterations }' "$name.log" >> cost.txt
}

# Each block has two decks, one .noise a stage and a short transient of the
# drives' edges for the slopes. In one deck the servos' 1 F loops slowed the
# transient fourteenfold. KLU breaks .noise, so the noise deck asks for Sparse.
# Source stepping alone finds these operating points, where the first Newton
# pass always failed and gmin stepping cost three times the iterations. Each
# stage starts from a reset circuit, since one operating point failed after
# another stage's and converged alone.
noise_deck() {
    local name=$1 title=$2 drives=$3
    {
        echo "$title"
        cat "$header" "$netlist" "$name.cir"
        while read -r stage input output _; do servo "$stage" "$input" "$output"; done < "$name.stages"
        holds "$name.stages"
        echo ".options sparse rshunt=1e10 noopiter gminsteps=0 acct"
        echo ".control"
        echo "set wr_singlescale"
        noise_runs "$name.stages" "$drives"
        echo "rusage all"
        echo ".endc"
        echo ".end"
    } > "${name}_noise.sp"
    simulate "${name}_noise"
}

# the transient stops on CONDITION, once the path's last node has switched
edge_deck() {
    local name=$1 title=$2 condition=$3 extra=${4:-}
    : > "$name.slopes.txt"
    {
        echo "$title"
        cat "$header" "$netlist" "$name.cir"
        echo ".options method=trap rshunt=1e10 noopiter gminsteps=0 acct"
        echo ".control"
        echo "stop when $condition"
        echo "tran 0.1p 300p 0 2p"
        slope_measures "$name.slopes" "$name.slopes.txt"
        if [ -n "$extra" ]; then echo "$extra"; fi
        echo "rusage all"
        echo ".endc"
        echo ".end"
    } > "${name}_edge.sp"
    simulate "${name}_edge" "$name.slopes.txt"
    awk 'NF != 4 || $3 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ || ($2 == "rise") != ($3 > 0) { bad = 1 } END { exit bad || NR == 0 }' \
        "$name.slopes.txt" || fail "$name: a slope is missing or has the wrong sign, see $PWD/$name.slopes.txt"
    [ "$(wc -l < "$name.slopes.txt")" -eq "$(wc -l < "$name.slopes")" ] || fail "$name: not every slope was measured"
}

# per stage: its gain, its -3 dB bandwidth (Hz) and its output noise (V rms)
# from 10 kHz to that bandwidth
integrate() {
    local stage
    for stage in "$@"; do
        "$measure" "$stage.noise" > "$stage.figures" || fail "no figures for stage $stage"
        awk -v stage="$stage" '
            $1 == "gain" { gain = $3 } $1 == "bandwidth_ghz" { band = $3 } $1 == "noise_mv" { noise = $3 }
            END {
                if (gain == "" || band == "" || noise == "") exit 1
                printf "%s %s %.5e %.5e\n", stage, gain, band * 1e9, noise * 1e-3
            }' "$stage.figures" || fail "stage $stage: measure-noise printed no whole set of figures"
    done
}

# the ring's first rising edge after 2 ns of the gain run, 100 ps either side
# of mid-rail, played back from 20 ps on
ring_edge() {
    awk -v half="$half" -v vdd="$vdd" '
    NF != 16 { print "edge_noise: gain.wave does not hold the gain run'\''s 15 vectors" > "/dev/stderr"; bad = 1; exit }
    { t[NR] = $1; v[NR] = $16 }
    NR > 1 && $1 > 2e-9 && !cross && v[NR - 1] < half && $16 >= half { cross = NR }
    END {
        if (bad) exit 1
        if (!cross) { print "edge_noise: no rising ring edge in gain.wave" > "/dev/stderr"; exit 1 }
        mid = t[cross - 1] + (half - v[cross - 1]) * (t[cross] - t[cross - 1]) / (v[cross] - v[cross - 1])
        for (first = cross; first > 1 && t[first - 1] >= mid - 100e-12; first--) ;
        if (v[first] > 0.2 * vdd) { print "edge_noise: the ring edge starts above a fifth of the supply" > "/dev/stderr"; exit 1 }
        line = sprintf("vring ring_drive 0 dc %.6e pwl(0 %.6e", v[first], v[first])
        for (k = first; k <= NR && t[k] <= mid + 100e-12; k++) line = line sprintf(" %.6e %.6e", t[k] - t[first] + 20e-12, v[k])
        print line ")"
    }' "$wave"
}

# the divider's rising edge from 40 ps before mid-rail to its end, near the
# rail, with mid-rail at 50 ps
divider_edge() {
    awk -v half="$half" -v vdd="$vdd" '
    { t[NR] = $1; v[NR] = $2 }
    NR > 1 && !cross && v[NR - 1] < half && $2 >= half { cross = NR }
    END {
        if (!cross || v[NR] < 0.95 * vdd) { print "edge_noise: div_clk did not rise to the rail in the divider run" > "/dev/stderr"; exit 1 }
        mid = t[cross - 1] + (half - v[cross - 1]) * (t[cross] - t[cross - 1]) / (v[cross] - v[cross - 1])
        for (first = cross; first > 1 && t[first - 1] >= mid - 40e-12; first--) ;
        line = sprintf("vdiv div_drive 0 dc %.6e pwl(0 %.6e", v[first], v[first])
        for (k = first; k <= NR; k++) line = line sprintf(" %.6e %.6e", t[k] - mid + 50e-12, v[k])
        print line ")"
    }' "$1"
}

# divider: dco_buffer, prescaler45 and counters as in the DCO runs, N = 14
ring_edge > ring_drive.sp || exit 1
cat > divider.cir <<EOF
vsupply vdd 0 {vdd}
.include ring_drive.sp
Rdrive_ring ring_drive ring 1
vreset reset 0 0
vratio_p ratio_p 0 0
vratio_s0 ratio_s0 0 0
vratio_s1 ratio_s1 0 {vdd}
Xbuffer vdd 0 ring clk_out prescaler_in dco_buffer
Cout clk_out 0 {10f*passive_scale}
Xprescaler vdd 0 prescaler_in mc prescaler_out prescaler45
Xcounters vdd 0 prescaler_out reset ratio_p ratio_s0 ratio_s1 mc div_clk counters
Xline vdd 0 div_clk line0 tdc_stage
Cline line0 0 {0.3f*passive_scale}
Clogic div_clk 0 {0.5f*passive_scale}

* the transient starts one DCO edge before div_clk rises: the prescaler at 000,
* so q1 rises next, and the counters armed with b low, so the output flop takes
* a one
.ic v(xprescaler.q1)=0 v(xprescaler.q1b)={vdd} v(xprescaler.q2)=0 v(xprescaler.q2b)={vdd}
.ic v(xprescaler.q3)=0 v(xprescaler.q3b)={vdd} v(prescaler_out)=0
.ic v(xcounters.a)=0 v(xcounters.ab)={vdd} v(xcounters.b)=0 v(xcounters.bb)={vdd}
.ic v(xcounters.r)={vdd} v(xcounters.rb)=0 v(xcounters.no)={vdd}
.ic v(xcounters.o)=0 v(xcounters.ob)={vdd} v(div_clk)=0
EOF

# The prescaler's first flop and the counters' output flop carry the edge; the
# other flops only set their data. At DC the flops' keepers leave their nodes
# bistable or floating, and with a clock at its threshold neither gmin nor
# source stepping converged, so every flop node outside the stage is held at
# the level it has as the stage switches: before the edge (state 0), after
# the prescaler's clock (1) or after the counters' clock (2). The next stage's
# output is held at its level before the edge.
divider_state() {
    local c1=vdd q1=0 counter_c=vdd counter_q=0
    (( $1 >= 1 )) && { c1=0; q1=vdd; }
    (( $1 >= 2 )) && { counter_c=0; counter_q=vdd; }
    echo "xprescaler.a1=vdd xprescaler.xf1.c=$c1 xprescaler.q1=$q1" \
        "xprescaler.a2=0 xprescaler.xf2.c=vdd xprescaler.q2=0 xprescaler.a3=0 xprescaler.xf3.c=vdd xprescaler.q3=0" \
        "xcounters.na=vdd xcounters.nb=0 xcounters.no=vdd xcounters.xa.c=$counter_c xcounters.a=$counter_q" \
        "xcounters.xb.c=vdd xcounters.b=0 xcounters.xo.c=$counter_c xcounters.o=$counter_q xcounters.rb=0"
}
cat > divider.stages <<EOF
buffer_mid ring xbuffer.mid prescaler_in=0 clk_out=0 $(divider_state 0)
buffer_div xbuffer.mid prescaler_in $(divider_state 0)
prescaler_clock prescaler_in xprescaler.xf1.c $(divider_state 0)
prescaler_q xprescaler.xf1.c xprescaler.q1 xprescaler.q1b=vdd prescaler_in=vdd $(divider_state 1)
prescaler_qb xprescaler.q1 xprescaler.q1b prescaler_out=0 prescaler_in=vdd $(divider_state 1)
prescaler_out xprescaler.q1b prescaler_out prescaler_in=vdd $(divider_state 1)
counter_clock prescaler_out xcounters.xo.c $(divider_state 1)
counter_q xcounters.xo.c xcounters.o xcounters.ob=vdd prescaler_out=vdd $(divider_state 2)
counter_qb xcounters.o xcounters.ob div_clk=0 prescaler_out=vdd $(divider_state 2)
counter_out xcounters.ob div_clk line0=vdd prescaler_out=vdd $(divider_state 2)
EOF
cat > divider.slopes <<EOF
xbuffer.mid fall
prescaler_in rise
xprescaler.xf1.c fall
xprescaler.q1 rise
xprescaler.q1b fall
prescaler_out rise
xcounters.xo.c fall
xcounters.o rise
xcounters.ob fall
div_clk rise
EOF
noise_deck divider "Divider edge noise: each stage of div_clk's rising edge at its switching point" "ring:ring"
# the divider's run goes on until the TDC's first stage has switched, so that
# div_clk has settled for the TDC's run to play back
edge_deck divider "Divider edge: one DCO edge through to div_clk" "v(line0) < $(awk -v v="$vdd" 'BEGIN { print 0.02 * v }')" \
    "wrdata div_edge.txt v(div_clk)"

# reference buffer and TDC, with the loop deck's loads on ref_clk and tdc_q
divider_edge div_edge.txt > div_drive.sp || exit 1
cat > tdc.cir <<EOF
vsupply vdd 0 {vdd}
vref ref_drive 0 dc 0 pwl(0 0 60p 0 110p {vdd})
Rdrive_ref ref_drive ref_source 1
Rsource ref_source ref_in {50*passive_scale}
.include div_drive.sp
Rdrive_div div_drive div_clk 1
Xrefbuf vdd 0 ref_in ref_clk refbuf
Xtdc vdd 0 ref_clk div_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc
Cclock ref_clk 0 {5f*passive_scale}
EOF
for bit in $(seq 0 15); do echo "Cq$bit q$bit 0 {0.5f*passive_scale}"; done >> tdc.cir

# The line's stages are alike, and so are the replica's but its last, which
# drives the clock buffers; one of each stands for the rest, and sampler 8 for
# sampler 7. Before the edges ref and div are low, so the odd replica taps and
# the even line taps are high and the samplers are precharged. The retiming
# latches are transparent then, and bistable with the samplers' outputs, which
# are held low; the write window (w, wb) and the samplers' precharged nodes are
# held while a clock buffer is at its threshold.
samplers=$(for k in $(seq 0 15); do printf ' xtdc.s%d=0' "$k"; done)
precharged=$(for k in $(seq 0 15); do printf ' xtdc.xs%d.y=vdd' "$k"; done)
cat > tdc.stages <<EOF
refbuf_in ref_source xrefbuf.mid ref_clk=0 $samplers
refbuf_out xrefbuf.mid ref_clk xtdc.r1=vdd xtdc.refb=vdd $samplers
replica xtdc.r3 xtdc.r4 xtdc.r5=vdd $samplers
replica_end xtdc.r7 xtdc.r8 xtdc.clkn=vdd xtdc.clkb=vdd $samplers
clock_n xtdc.r8 xtdc.clkn xtdc.clk=0 xtdc.clkb=vdd xtdc.w=0 xtdc.wb=vdd $samplers
clock xtdc.clkn xtdc.clk xtdc.end=vdd xtdc.w=0 xtdc.wb=vdd $precharged $samplers
clock_b xtdc.r8 xtdc.clkb xtdc.clkn=vdd $samplers
line xtdc.t3 xtdc.t4 xtdc.t5=0 $samplers
sampler xtdc.t8 xtdc.xs8.x xtdc.t9=0 $samplers
EOF
{
    echo "xrefbuf.mid fall"
    echo "ref_clk rise"
    for k in $(seq 1 8); do echo "xtdc.r$k $( ((k % 2)) && echo fall || echo rise)"; done
    echo "xtdc.clkn fall"
    echo "xtdc.clk rise"
    echo "xtdc.clkb fall"
    for k in $(seq 0 8); do echo "xtdc.t$k $( ((k % 2)) && echo rise || echo fall)"; done
    echo "xtdc.xs7.x fall"
    echo "xtdc.xs8.x rise"
} > tdc.slopes
noise_deck tdc "Reference buffer and TDC edge noise: each stage at its switching point" "ref:ref_source div:div_clk"
edge_deck tdc "Reference buffer and TDC edges: a divider edge down the line and a reference edge through the replica" \
    "v(xtdc.clk) > $(awk -v v="$vdd" 'BEGIN { print 0.7 * v }')"
awk '{ t[$1] = $4 } END { exit !(t["xtdc.xs8.x"] < t["xtdc.clk"] && t["xtdc.xs7.x"] < t["xtdc.clkb"]) }' tdc.slopes.txt ||
    fail "a sampler's input crossed after its clock, so its slope is not the open sampler's"

# Each stage adds its noise over its slope squared. Code 8 stands at
# coincidence, so the TDC's sample is decided by tap 8 (a falling tap, nine line
# stages, cut off by clk) or tap 7 (rising, eight stages, cut off by clkb); both
# add the replica and the sampler, and the larger of the two is taken.
{
    echo "reference refbuf_in xrefbuf.mid"
    echo "reference refbuf_out ref_clk"
    for path in 8 7; do
        for k in $(seq 0 "$path"); do echo "tdc$path line xtdc.t$k"; done
        for k in $(seq 1 7); do echo "tdc$path replica xtdc.r$k"; done
        echo "tdc$path replica_end xtdc.r8"
        echo "tdc$path sampler xtdc.xs$path.x"
    done
    echo "tdc8 clock_n xtdc.clkn"
    echo "tdc8 clock xtdc.clk"
    echo "tdc7 clock_b xtdc.clkb"
    paste -d ' ' <(awk '{ print "divider", $1 }' divider.stages) <(awk '{ print $1 }' divider.slopes)
} > terms.txt
integrate $(awk '{ print $1 }' divider.stages tdc.stages) > stages.txt
cat divider.slopes.txt tdc.slopes.txt > slopes.txt

awk '
FILENAME == "stages.txt" { gain[$1] = $2; band[$1] = $3; noise[$1] = $4; next }
FILENAME == "slopes.txt" { slope[$1] = $3 < 0 ? -$3 : $3; next }
{
    if (!($2 in noise) || !($3 in slope)) { printf "edge_noise: no figure for %s at %s\n", $2, $3 > "/dev/stderr"; bad = 1; exit }
    jitter = noise[$2] / slope[$3]
    variance[$1] += jitter ^ 2
    printf "%s %s %s %.3g %.4g %.4g %.4g %.2f\n", $1, $2, $3, gain[$2], band[$2] / 1e9, noise[$2] * 1e3, slope[$3] / 1e9, jitter * 1e15 > "breakdown.txt"
}
END {
    if (bad) exit 1
    tdc = variance["tdc8"] > variance["tdc7"] ? variance["tdc8"] : variance["tdc7"]
    printf "%.4e %.4e %.4e\n", sqrt(variance["reference"]), sqrt(tdc), sqrt(variance["divider"])
}' stages.txt slopes.txt terms.txt > totals.txt || exit 1
read -r reference_s tdc_s divider_s < totals.txt

{
    echo "# white time noise per edge, s rms (generated by benches/pll/edge_noise.sh)"
    echo "reference_s $reference_s"
    echo "tdc_s $tdc_s"
    echo "divider_s $divider_s"
} > "$run/edge_noise_table.txt"

awk -v r="$reference_s" -v t="$tdc_s" -v d="$divider_s" 'BEGIN {
    printf "refbuf_jitter_fs = %.1f\ntdc_jitter_fs = %.1f\ndivider_jitter_fs = %.1f\n", r * 1e15, t * 1e15, d * 1e15 }'
echo "edge_noise_cpu_s = $(awk '{ s += $2 } END { printf "%.1f", s }' cost.txt)"
