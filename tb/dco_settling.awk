# clk_out's mean frequency over 8 ns windows every 6 ns, and the plates of the
# band switches that are off at band 19 (bands 0, 1 and 4) at each window's start,
# from the wrdata table of tb/dco_settling.sp

NR > 1 && previous < 0.35 && $2 >= 0.35 {
    edge[++edges] = time + (0.35 - previous) * ($1 - time) / ($2 - previous)
    plates[edges] = sprintf("%.3f %.3f %.3f", $3, $4, $5)
}
{ time = $1; previous = $2 }

END {
    if (edges < 100) { print "dco_settling: too few clk_out edges" > "/dev/stderr"; exit 1 }
    print "# window_start_ns frequency_ghz plate0_v plate1_v plate4_v"
    for (start = 2e-9; start + 8e-9 <= edge[edges]; start += 6e-9) {
        count = 0
        for (k = 1; k <= edges; k++)
            if (edge[k] >= start && edge[k] < start + 8e-9) {
                if (!count) { first = k }
                last = k
                count++
            }
        printf "%.1f %.6f %s\n", start * 1e9, (last - first) / (edge[last] - edge[first]) / 1e9, plates[first]
    }
}
