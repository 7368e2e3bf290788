# Edges of each reference cycle of a TDC run (wrdata columns: time, ref_source,
# ref_clk, div_clk, the samplers' clock, taps t0 to t15, q0 to q15) and the
# code read back `read_after` seconds after the reference edge.
#
# calibrate: the delays and the code of one cycle, for placing the sweep.
# sweep: each tap's edge. A tap reads one when the divider's edge passes it
# early enough before the samplers' clock; how early (`lead`) is the same for
# every tap that samples the same edge direction, so it is bracketed by all
# the taps of that direction in every cycle, which places each tap's edge far
# more finely than the sweep's own step.

function cross(before, after) { return previous[1] + (half - before) * ($1 - previous[1]) / (after - before) }
function rising(c) { return previous[c] < half && $c >= half }
function falling(c) { return previous[c] > half && $c <= half }

{
    if (NR > 1) {
        if (rising(2)) source_edge[++sources] = cross(previous[2], $2)
        if (rising(3)) { ref_edge[++refs] = cross(previous[3], $3); sample_at[refs] = ref_edge[refs] + read_after }
        if (rising(4)) div_edge[++divs] = cross(previous[4], $4)
        if (rising(5)) clk_edge[++clks] = cross(previous[5], $5)
        if (divs > 0)
            for (k = 0; k < 16; k++) {
                c = 6 + k
                if (!((divs, k) in tap) && ((k % 2 == 0 && falling(c)) || (k % 2 == 1 && rising(c))))
                    tap[divs, k] = cross(previous[c], $c)
            }
        while (sampled < refs && $1 >= sample_at[sampled + 1]) {
            sampled++
            for (k = 0; k < 16; k++) q[sampled, k] = $(22 + k) > half
        }
    }
    for (c = 1; c <= NF; c++) previous[c] = $c
}

function fail(message) { print "tdc_transfer: " message > "/dev/stderr"; failed = 1; exit 1 }

END {
    if (failed) exit 1
    if (mode == "calibrate") {
        if (refs < 1 || divs < 1 || clks < 1 || sources < 1 || sampled < 1) fail("no edge in the calibration run")
        for (k = 0; k < 16; k++) if (!((1, k) in tap)) fail("tap " k " never switched")
        code = 0
        for (k = 0; k < 16; k++) code += q[1, k]
        if (code == 0 || code == 16) fail("the code saturates at coincidence")
        printf "lead %.6e\ncode %d\n", ref_edge[1] - div_edge[1], code
        printf "refbuf_delay %.6e\n", ref_edge[1] - source_edge[1]
        printf "clock_delay %.6e\n", clk_edge[1] - ref_edge[1]
        for (k = 0; k < 16; k++) printf "tap %d %.6e\n", k, tap[1, k] - div_edge[1]
        exit 0
    }

    cycles = divs
    if (refs < cycles || clks < cycles || sampled < cycles) fail("the run ended before the last cycle was read")
    for (j = 1; j <= cycles; j++) {
        lead[j] = ref_edge[j] - div_edge[j]
        if (lead[j] < -1e-9 || lead[j] > 1e-9) fail("cycle " j " pairs edges " lead[j] " s apart")
        for (k = 0; k < 16; k++) {
            if (!((j, k) in tap)) fail("tap " k " did not switch in cycle " j)
            margin = clk_edge[j] - tap[j, k]
            side = k % 2
            if (q[j, k]) { if (!(side in low_one) || margin < low_one[side]) low_one[side] = margin }
            else { if (!(side in high_zero) || margin > high_zero[side]) high_zero[side] = margin }
            delay[k] += tap[j, k] - div_edge[j]
            if (q[j, k]) { if (!(k in lead_one) || lead[j] < lead_one[k]) lead_one[k] = lead[j] }
            else { if (!(k in lead_zero) || lead[j] > lead_zero[k]) lead_zero[k] = lead[j] }
        }
        clock_delay += clk_edge[j] - ref_edge[j]
    }
    for (side = 0; side < 2; side++) {
        if (!(side in low_one) || !(side in high_zero)) fail("taps of one edge direction never read both codes")
        if (high_zero[side] >= low_one[side])
            fail(sprintf("taps of one edge direction overlap: a zero %.3f ps before the clock, a one %.3f ps", high_zero[side] * 1e12, low_one[side] * 1e12))
        threshold[side] = (high_zero[side] + low_one[side]) / 2
        resolution[side] = low_one[side] - high_zero[side]
    }
    clock_delay /= cycles
    for (k = 0; k < 16; k++) {
        if (!(k in lead_one) || !(k in lead_zero)) fail("tap " k + 1 " was not swept through its edge")
        edge[k] = delay[k] / cycles - clock_delay + threshold[k % 2]
        # the sweep brackets every edge, to within the spread of the tap delays
        if (edge[k] < lead_zero[k] - tolerance || edge[k] > lead_one[k] + tolerance)
            fail(sprintf("tap %d's edge %.3f ps lies outside the sweep's bracket %.3f to %.3f ps", k + 1, edge[k] * 1e12, lead_zero[k] * 1e12, lead_one[k] * 1e12))
        if (k > 0 && edge[k] <= edge[k - 1]) fail("tap " k + 1 " does not follow tap " k)
    }
    print "# tap lead_s: the code counts the taps whose lead is at or below the reference's lead over the divider" > table
    for (k = 0; k < 16; k++) printf "%d %.6e\n", k + 1, edge[k] > table
    printf "step_ps %.4f\n", (edge[15] - edge[0]) / 15 * 1e12
    printf "offset_ps %.4f\n", -edge[7] * 1e12
    printf "resolution_ps %.4f\n", (resolution[0] > resolution[1] ? resolution[0] : resolution[1]) * 1e12
    printf "cycles %d\n", cycles
}
