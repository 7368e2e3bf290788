# Settling of the DCO's frequency after a uic start, from one run at a fixed
# code with the plate of the lightest off band switch appended to the wrdata
# table (column 17). The plate charges through its resistor as
# V(t) = V_s (1 - exp(-t / tau)), which gives tau. The frequency is taken to
# settle with the same tau, f(t) = f_s (1 - A exp(-t / tau)), and the cycle
# count of clk_out's rising edges, k = c + f_s t + f_s A tau exp(-t / tau),
# is fitted by least squares for c, f_s and A. Ten nanoseconds hold about one
# tau of band 0's plate, too short to fit tau from the frequency itself, whose
# fit leaves the same residual for any tau from 2 to 40 ns.

function solve3(m, v, x,    i, j, c, p, f) {
    for (i = 1; i <= 3; i++)
        for (j = i + 1; j <= 3; j++) {
            f = m[j, i] / m[i, i]
            for (c = 1; c <= 3; c++) m[j, c] -= f * m[i, c]
            v[j] -= f * v[i]
        }
    for (i = 3; i >= 1; i--) {
        p = v[i]
        for (c = i + 1; c <= 3; c++) p -= m[i, c] * x[c]
        x[i] = p / m[i, i]
    }
}

NR > 1 && previous_clk < half && $2 >= half {
    edge = previous_t + (half - previous_clk) * ($1 - previous_t) / ($2 - previous_clk)
    edges[++count] = edge
    # the plate's mean over each whole cycle, which removes the ring's ripple
    if (count > 1) { plate_t[count - 1] = (edges[count - 1] + edge) / 2; plate_v[count - 1] = area / (edge - edges[count - 1]) }
    area = 0
}
NR > 1 && count > 0 { area += ($1 - previous_t) * ($17 + previous_plate) / 2 }
{ previous_t = $1; previous_clk = $2; previous_plate = $17 }

END {
    if (count < 20) { print "dco_settling: " count " rising edges of clk_out, 20 needed" > "/dev/stderr"; exit 1 }

    # tau from the plate, on a grid of 0.5 % steps from 1 ns to 1 us
    best = -1
    for (tau = 1e-9; tau <= 1e-6; tau *= 1.005) {
        suv = 0; suu = 0
        for (k = 2; k < count; k++) { u = 1 - exp(-plate_t[k] / tau); suv += u * plate_v[k]; suu += u * u }
        level = suv / suu
        residual = 0
        for (k = 2; k < count; k++) residual += (plate_v[k] - level * (1 - exp(-plate_t[k] / tau))) ^ 2
        if (best < 0 || residual < best) { best = residual; fitted_tau = tau; fitted_level = level }
    }
    if (fitted_tau <= 1e-9 * 1.005 || fitted_tau >= 1e-6 / 1.005) {
        print "dco_settling: the plate's time constant lies at the end of the 1 ns to 1 us grid" > "/dev/stderr"
        exit 1
    }

    # the start's first two cycles are left out
    for (i = 1; i <= 3; i++) { v[i] = 0; for (j = 1; j <= 3; j++) m[i, j] = 0 }
    for (k = 3; k <= count; k++) {
        row[1] = 1; row[2] = edges[k]; row[3] = fitted_tau * exp(-edges[k] / fitted_tau)
        for (i = 1; i <= 3; i++) { v[i] += row[i] * k; for (j = 1; j <= 3; j++) m[i, j] += row[i] * row[j] }
    }
    solve3(m, v, x)
    residual = 0
    for (k = 3; k <= count; k++) residual += (x[1] + x[2] * edges[k] + x[3] * fitted_tau * exp(-edges[k] / fitted_tau) - k) ^ 2
    printf "plate_tau_ns %.3f\n", fitted_tau * 1e9
    printf "plate_settled_v %.4f\n", fitted_level
    printf "settled_frequency_hz %.6e\n", x[2]
    printf "settling_ppm %.2f\n", x[3] / x[2] * 1e6
    printf "edge_residual_ps %.4f\n", sqrt(residual / (count - 2)) / x[2] * 1e12
    printf "edges %d\n", count
}
