# Frequency noise of the DCO at the N = 14 codes ($band, $fine), sourced by
# benches/pll.sh in model mode after the gain run, whose simulate and
# divider_controls it uses. S_y(f) = h0 + h_-1 / f goes to dco_noise_table.txt.

dco_noise_fail() {
    echo "pll: $1" >&2
    exit 1
}

dco_noise() {
    # Kicks of 10 fC (about 1 % of a node's charge swing) move the edges by up to
    # 2 ps, linearly to within the numerical scatter from 5 to 20 fC. The ring
    # settles within half a cycle of a kick, so a kick a cycle and 1/21 apart
    # leaves three to four settled crossings for each and steps the phase by 1/21;
    # the nodes take turns, seven phases each.
    local kicks=21 charge=10e-15 sigma=6e-12 settle=0.5 points=12 f_low=1e6
    local ring_period stop period f0 k scale

    # codes and divider as in the stepped runs
    awk -v band="$band" -v fine="$fine" 'BEGIN {
        for (k = 0; k < 5; k++) printf "vband%d band%d 0 %s\n", k, k, int(band / 2 ^ k) % 2 ? "{vdd}" : 0
        for (k = 0; k < 6; k++) printf "vfine%d fine%d 0 %s\n", k, k, int(fine / 2 ^ k) % 2 ? "{vdd}" : 0 }' > dco_codes.sp
    divider_controls 0

    # Kick list, then the sources at full and at zero charge. The kicks are
    # Gaussian pulses in B sources, which set no breakpoints: triangular pwl
    # pulses of 4 to 16 ps stopped a third of the tt and ff runs tried on a
    # time step too small at node a, a few ps after a kick's last breakpoint.
    ring_period=$(awk -v f="$f_centre" 'BEGIN { printf "%.6e", 1 / f }')
    awk -v n=$kicks -v t=$ring_period 'BEGIN {
        split("a b out", node, " ")
        for (k = 0; k < n; k++) printf "%s %.6e\n", node[k % 3 + 1], 3 * t + k * (1 + 1 / n) * t }' > dco_kicks.txt
    for scale in 0 1; do
        awk -v peak="$(awk -v q=$charge -v s=$sigma -v scale=$scale 'BEGIN { printf "%.6e", scale * q / (s * sqrt(3.14159265358979)) }')" -v s=$sigma '
        { terms[$1] = terms[$1] sprintf("\n+ + %s * exp(-((time - %.6e) / %.3e) ^ 2)", peak, $2, s) }
        END {
            printf "bkick_a 0 xdco.a i = 0%s\n", terms["a"]
            printf "bkick_b 0 xdco.b i = 0%s\n", terms["b"]
            printf "bkick_out 0 ring i = 0%s\n", terms["out"]
        }' dco_kicks.txt > "dco_kicks_$scale.sp"
    done
    stop=$(awk -v n=$kicks -v t=$ring_period 'BEGIN { printf "%.6e", 3 * t + n * (1 + 1 / n) * t + 0.05 * t }')

    # impulse sensitivity
    for scale in 0 1; do
        rm -f dco_isf_wave.txt
        simulate "dco_isf_$scale" "$decks/dco_isf.sp" -e "s|@KICKS@|dco_kicks_$scale.sp|" -e "s|@TSTOP@|$stop|"
        [ -s dco_isf_wave.txt ] || dco_noise_fail "dco_isf_$scale wrote no waveform, see $run/dco_isf_$scale.log"
        mv dco_isf_wave.txt "dco_isf_$scale.wave"
    done
    awk -v half="$half" -v charge=$charge -v sigma=$sigma -v settle=$settle -f "$decks/dco_isf.awk" \
        dco_kicks.txt dco_isf_0.wave dco_isf_1.wave > dco_isf.txt || dco_noise_fail "the impulse sensitivity could not be read"
    period=$(awk '$2 == "period_s" { print $3 }' dco_isf.txt)
    [ -n "$period" ] || dco_noise_fail "dco_isf.txt gives no ring period"
    f0=$(awk -v t="$period" 'BEGIN { printf "%.6e", 1 / t }')

    # The shifts' numerical scatter adds its square to the sensitivity's, so a
    # scatter of a fifth of the rms shift would read h0 4 % high.
    awk -v q=$charge '!/^#/ { shift += ($3 * q) ^ 2; error += $5 ^ 2; n++ }
        END { ratio = sqrt(error / shift); printf "rms shift %.4e s, rms standard error %.4e s (%.2f %%)\n", sqrt(shift / n), sqrt(error / n), 100 * ratio
              exit !(ratio < 0.2) }' dco_isf.txt > dco_isf_scatter.txt ||
        dco_noise_fail "the kicks' shifts are not well above the runs' numerical scatter (dco_isf_scatter.txt)"

    # Bias points: the unkicked run's node voltages at even phases of one cycle
    # after a clk_out rising edge, and each node's sensitivity there as the
    # mean and first three harmonics of its seven kicks. Straight lines between
    # the kicks read the cycle mean of its square about 9 % low against 15 kicks a
    # node; the harmonics come within 3 %.
    awk -v half="$half" -v points=$points -v period="$period" -v pi=3.14159265358979 -v from="$(awk -v k=$((kicks / 2)) 'NR == k + 1 { print $2 }' dco_kicks.txt)" '
    FILENAME == ARGV[1] {
        if ($0 ~ /^#/) next
        n = ++samples[$1]; phase[$1, n] = $2; value[$1, n] = $3
        next
    }
    FNR > 1 && !edge && $1 > from && previous[2] < half && $2 >= half {
        edge = previous[1] + (half - previous[2]) * ($1 - previous[1]) / ($2 - previous[2])
        for (j = 0; j < points; j++) at[j] = edge + j / points * period
    }
    FNR > 1 && edge {
        for (j = 0; j < points; j++)
            if (!(j in held) && previous[1] <= at[j] && $1 > at[j]) {
                f = (at[j] - previous[1]) / ($1 - previous[1])
                held[j] = sprintf("%.6f %.6f %.6f", previous[4] + f * ($4 - previous[4]), previous[5] + f * ($5 - previous[5]), previous[3] + f * ($3 - previous[3]))
            }
    }
    { for (c = 1; c <= 5; c++) previous[c] = $c }
    function weight(node, x,    n, h, k, harmonics, sum) {
        n = samples[node]; harmonics = int((n - 1) / 2); sum = 0
        for (k = 1; k <= n; k++) sum += value[node, k] / n
        for (h = 1; h <= harmonics; h++)
            for (k = 1; k <= n; k++)
                sum += 2 / n * value[node, k] * cos(2 * pi * h * (x - phase[node, k]))
        return sum
    }
    END {
        for (j = 0; j < points; j++) {
            if (!(j in held)) { print "dco_noise: no unkicked voltages at bias point " j > "/dev/stderr"; exit 1 }
            printf "%d %.5f %s %.6e %.6e %.6e\n", j, j / points, held[j], weight("a", j / points), weight("b", j / points), weight("out", j / points)
        }
    }' dco_isf.txt dco_isf_0.wave > dco_noise_points.txt ||
        dco_noise_fail "the bias points could not be read from dco_isf_0.wave"

    # the noise runs: three at mid-rail with a unit weight on one node, then one a bias point
    {
        local node weights j phase va vb vout wa wb wout
        echo "alter vhold_a dc = $half"
        echo "alter vhold_b dc = $half"
        echo "alter vhold_out dc = $half"
        for node in a b out; do
            case $node in a) weights="1 0 0" ;; b) weights="0 1 0" ;; out) weights="0 0 1" ;; esac
            read -r wa wb wout <<< "$weights"
            printf '%s\n' "alter hweight_a gain = $wa" "alter hweight_b gain = $wb" "alter hweight_out gain = $wout" \
                "noise v(weighted) vhold_a lin 2 $f_low $f0 1" "setplot previous" "wrdata dco_noise_map_$node.txt all" "destroy all"
        done
        while read -r j phase va vb vout wa wb wout; do
            printf '%s\n' "alter vhold_a dc = $va" "alter vhold_b dc = $vb" "alter vhold_out dc = $vout" \
                "alter hweight_a gain = $wa" "alter hweight_b gain = $wb" "alter hweight_out gain = $wout" \
                "noise v(weighted) vhold_a lin 2 $f_low $f0 1" "setplot previous" "wrdata dco_noise_point_$j.txt all" "destroy all"
        done < dco_noise_points.txt
    } > dco_noise_analyses.txt
    rm -f dco_noise_map_*.txt dco_noise_point_*.txt
    simulate dco_noise "$decks/dco_noise.sp" -e "/@ANALYSES@/r dco_noise_analyses.txt" -e "/@ANALYSES@/d"

    local files=(dco_noise_map_a.txt dco_noise_map_b.txt dco_noise_map_out.txt)
    for ((j = 0; j < points; j++)); do files+=("dco_noise_point_$j.txt"); done
    awk -v f_low=$f_low -v f_high="$f0" -f "$decks/dco_noise.awk" dco_noise_points.txt "${files[@]}" > dco_noise_result.txt ||
        dco_noise_fail "the noise runs could not be combined, see $run/dco_noise.log"

    local h0 h1
    h0=$(awk '$1 == "white_fm" { print $2 }' dco_noise_result.txt)
    h1=$(awk '$1 == "flicker_fm" { print $2 }' dco_noise_result.txt)
    awk -v a="$h0" -v b="$h1" -v f="$f0" 'BEGIN { exit !(a > 0 && b > 0 && f > 0) }' ||
        dco_noise_fail "no positive white and flicker FM from the noise runs (dco_noise_result.txt)"

    {
        echo "# DCO frequency noise at the N = 14 codes, S_y(f) = h0 + h_-1 / f, one-sided (generated by benches/pll/dco_noise.sh)"
        echo "white_fm $h0"
        echo "flicker_fm $h1"
        echo "frequency_hz $f0"
    } > dco_noise_table.txt

    awk -v h0="$h0" -v h1="$h1" -v f0="$f0" -v cpu="$(cpu '^dco_(isf|noise)')" '
    function pn(f) { return 10 * log(f0 ^ 2 * (h0 + h1 / f) / (2 * f ^ 2)) / log(10) }
    BEGIN {
        printf "dco_flicker_corner_khz = %.1f\n", h1 / h0 / 1e3
        printf "dco_pn_1mhz_dbc_hz = %.2f\n", pn(1e6)
        printf "dco_pn_10mhz_dbc_hz = %.2f\n", pn(1e7)
        printf "dco_white_fm = %.4e\n", h0
        printf "dco_flicker_fm = %.4e\n", h1
        printf "dco_noise_cpu_s = %.1f\n", cpu
    }'
}

dco_noise
