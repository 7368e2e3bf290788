# Impulse sensitivity of the ring nodes from a kicked and an unkicked run. The
# first file lists the kicks (node, centre time), the next two are the runs'
# wrdata tables (time, clk_out, ring, a, b). A kick is a Gaussian current
# pulse, exp(-(t / sigma)^2), of `charge`; the charge it delivered is the
# trapezoidal sum over the kicked run's own time points, as the solver
# integrates it. Each kick moves every later edge by the same time once the
# ring has settled, half a cycle on. That shift is read at the ring nodes'
# own mid-rail crossings, both directions, from `settle` periods after the
# kick to the next kick, since clk_out's sharp edges interpolate worse at the
# run's step. Output: a line a kick with its node, phase after the unkicked
# clk_out rising edge, sensitivity (s/C), the crossings averaged and the
# standard error of the shift (s).

function cross(before, after) { return previous_time + (half - before) * ($1 - previous_time) / (after - before) }

FILENAME == ARGV[1] {
    if ($0 ~ /^#/ || NF == 0) next
    kick_node[kicks + 0] = $1; kick_time[kicks + 0] = $2; kicks++
    next
}

function pulse(t, k) { return exp(-((t - kick_time[k]) / sigma) ^ 2) }

FNR == 1 { run++ }
run == 2 && FNR > 1 {
    for (k = 0; k < kicks; k++)
        if ($1 > kick_time[k] - 8 * sigma && previous_time < kick_time[k] + 8 * sigma)
            delivered[k] += ($1 - previous_time) / 2 * (pulse(previous_time, k) + pulse($1, k))
}
FNR > 1 {
    for (c = 3; c <= 5; c++)
        if ((previous[c] < half && $c >= half) || (previous[c] > half && $c <= half)) {
            n = ++crossings[run]
            time[run, n] = cross(previous[c], $c); kind[run, n] = c ($c > previous[c])
        }
    if (run == 1 && previous[2] < half && $2 >= half) clk[++clks] = cross(previous[2], $2)
}
{ previous_time = $1; for (c = 2; c <= 5; c++) previous[c] = $c }

function fail(message) { print "dco_isf: " message > "/dev/stderr"; failed = 1; exit 1 }

END {
    if (failed) exit 1
    if (run != 2 || kicks < 3) fail("needs a kick list and two runs")
    if (clks < 3) fail("fewer than three clk_out edges in the unkicked run")

    # the windows end at the next kick, the last one a kick spacing after it
    spacing = kick_time[1] - kick_time[0]
    kick_time[kicks] = kick_time[kicks - 1] + spacing
    for (j = 1; j < clks && clk[j + 1] <= kick_time[kicks - 1]; j++) ;
    first = 1; while (first < clks && clk[first] < kick_time[0]) first++
    period = (clk[j] - clk[first]) / (j - first)
    if (!(period > 0)) fail("no clk_out period over the kicks")

    k = -1
    for (n = 1; n <= crossings[1] && time[1, n] < kick_time[kicks]; n++) {
        if (n > crossings[2] || kind[1, n] != kind[2, n])
            fail(sprintf("crossing %d at %.4e s differs between the runs", n, time[1, n]))
        shift = time[2, n] - time[1, n]
        while (k + 1 <= kicks && time[1, n] >= kick_time[k + 1]) k++
        if (k < 0) {
            if (time[1, n] < kick_time[0] - 5 * sigma && (shift > 1e-17 || shift < -1e-17))
                fail(sprintf("the runs part before the first kick (%.3e s at %.4e s)", shift, time[1, n]))
            continue
        }
        if (time[1, n] < kick_time[k] + settle * period) continue
        count[k]++; sum[k] += shift; square[k] += shift * shift
    }

    level = 0; error = 0
    for (k = 0; k < kicks; k++) {
        if (count[k] < 2) fail(sprintf("kick %d has %d settled crossings", k, count[k]))
        delivered[k] *= charge / (sigma * sqrt(3.14159265358979))
        if (delivered[k] < 0.99 * charge || delivered[k] > 1.01 * charge)
            fail(sprintf("kick %d delivered %.4e C of %.4e C at the run's time points", k, delivered[k], charge))
        mean = sum[k] / count[k]
        variance = square[k] / count[k] - mean * mean
        standard = sqrt((variance > 0 ? variance : 0) / (count[k] - 1))
        for (j = 1; j < clks && clk[j + 1] <= kick_time[k]; j++) ;
        phase = (kick_time[k] - clk[j]) / period
        if (phase < 0 || phase >= 1) fail(sprintf("kick %d lies outside the unkicked clk_out edges", k))
        printf "%s %.5f %.6e %d %.4e\n", kick_node[k], phase, (mean - level) / delivered[k], count[k], sqrt(standard ^ 2 + error ^ 2)
        level = mean; error = standard
    }
    printf "# period_s %.9e\n", period
}
