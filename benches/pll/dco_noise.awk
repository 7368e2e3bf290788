# Frequency noise of the DCO from the weighted .noise runs. The first file
# lists the bias points (index, phase, held voltages of a, b and out, and the
# weights, the nodes' impulse sensitivities in s/C); then come the three
# mid-rail runs with unit weight on a, b and out, then one run a bias point.
# Every run is a wrdata table of the noise1 plot at f_low and f0, whose vectors
# are amplitudes (A/sqrt(Hz) times the weight).
#
# White FM: h0 is the cycle mean of the weighted white noise at f0, which
# keeps every correlation between nodes (gate current between two stages, the
# band lines' noise through the bank). Flicker: each device's 1/f source feeds
# one ring node, found at mid-rail where every stage conducts, so its weighted
# amplitude carries the sign of that node's sensitivity, and h_-1 sums over
# devices the square of its cycle mean.

function fail(message) { print "dco_noise: " message > "/dev/stderr"; failed = 1; exit 1 }

FNR == 1 { file++ }

file == 1 {
    if ($0 ~ /^#/ || NF == 0) next
    weight["a", points + 0] = $6; weight["b", points + 0] = $7; weight["out", points + 0] = $8; points++
    next
}

FNR == 1 {
    columns = NF; spectrum = 0; flickers = 0
    for (i = 1; i <= NF; i++) {
        if ($i == "onoise_spectrum") spectrum = i
        if ($i ~ /^onoise_.*_1overf$/) { flicker_column[++flickers] = i; name[flickers] = substr($i, 8) }
    }
    if (!spectrum || !flickers) fail(FILENAME ": no onoise_spectrum or 1/f vectors")
    if (!known_flickers) known_flickers = flickers
    else if (flickers != known_flickers) fail(FILENAME ": " flickers " 1/f sources against " known_flickers)
    row = 0
    next
}

{
    row++
    if (NF != columns) fail(FILENAME ": row " row " has " NF " fields against " columns)
    expected = row == 1 ? f_low : f_high
    if ($1 < expected * 0.999999 || $1 > expected * 1.000001) fail(FILENAME ": frequency " $1 " where " expected " was run")
    run = file - 1
    if (row == 1) for (g = 1; g <= flickers; g++) low[run, g] = $(flicker_column[g])
    else {
        high_total[run] = $(spectrum) ^ 2
        for (g = 1; g <= flickers; g++) high_total[run] -= $(flicker_column[g]) ^ 2
        for (g = 1; g <= flickers; g++) high_flicker[run, g] = $(flicker_column[g])
    }
    rows[run] = row
}

END {
    if (failed) exit 1
    if (file != points + 4) fail("expected " points + 3 " noise runs, read " file - 1)
    for (run = 1; run <= points + 3; run++) if (rows[run] != 2) fail("noise run " run " has " rows[run] " rows")

    # the ring node of each 1/f source, and how much of it reaches the others
    split("a b out", node, " ")
    largest = 0
    for (g = 1; g <= known_flickers; g++) {
        best = 0; total = 0
        for (n = 1; n <= 3; n++) { power = low[n, g] ^ 2; total += power; if (power > best) { best = power; home[g] = node[n] } }
        share[g] = total > 0 ? best / total : 1
        source_power[g] = total
        if (total > largest) largest = total
    }
    worst_share = 1
    for (g = 1; g <= known_flickers; g++)
        if (source_power[g] > 1e-6 * largest && share[g] < worst_share) { worst_share = share[g]; worst = name[g] }
    if (worst_share < 0.99) fail(sprintf("the 1/f source of %s feeds more than one ring node (%.3f in its own)", worst, worst_share))

    # 1/f: slope check between f_low and f0 on the total, then the signed cycle means
    white = 0
    for (j = 0; j < points; j++) {
        run = j + 4
        if (high_total[run] < 0) fail("negative white noise at bias point " j)
        white += high_total[run] / points
        for (g = 1; g <= known_flickers; g++) {
            sign = weight[home[g], j] < 0 ? -1 : 1
            mean[g] += sign * low[run, g] * sqrt(f_low) / points
            low_sum += low[run, g] ^ 2; high_sum += high_flicker[run, g] ^ 2
        }
    }
    if (low_sum <= 0) fail("no 1/f noise at any bias point")
    slope = log(low_sum / high_sum) / log(f_high / f_low)
    if (slope < 0.98 || slope > 1.02) fail(sprintf("the 1/f sources fall as f^-%.3f, not as 1/f", slope))
    flicker = 0
    for (g = 1; g <= known_flickers; g++) flicker += mean[g] ^ 2

    # largest contributors, for the log
    for (g = 1; g <= known_flickers; g++) if (mean[g] ^ 2 > 0.02 * flicker) printf "# flicker %s %.4e (%s)\n", name[g], mean[g] ^ 2, home[g]
    printf "# 1/f slope %.4f, least own-node share %.5f\n", slope, worst_share
    printf "white_fm %.6e\nflicker_fm %.6e\n", white, flicker
}
