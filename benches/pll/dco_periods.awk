# frequency of each entry of a stepped DCO run. The first file lists the entries
# (band fine cycles measure), the second is the run's wrdata table. The state
# machine takes one state a rising edge of the ring, so state k lasts from the
# ring's k-th rising edge to the next, and that is its period. clk_out has the
# same period in steady state, but a band change moves the buffer's delay and so
# the clk_out edge that ends the state before it.

function code(    b, f, k) {
    b = 0; f = 0
    for (k = 0; k < 5; k++) if ($(3 + k) > half) b += 2 ^ k
    for (k = 0; k < 6; k++) if ($(8 + k) > half) f += 2 ^ k
    return b " " f
}

function crossing(before, after) { return previous_t + (half - before) * ($1 - previous_t) / (after - before) }

FNR == NR {
    if ($0 ~ /^#/ || NF == 0) next
    entries++
    entry_code[entries] = $1 " " $2; cycles[entries] = $3; measure[entries] = $4
    next
}

# the table starts one step after t = 0, where every node is at 0 V, as the
# bridge that clocks the state machine also takes it
{
    if (previous_ring < half && $16 >= half) {
        if (state > 0 && !(state in clk_edge)) missing[state] = 1
        state_code[state] = previous_code
        state++
        ring_edge[state] = crossing(previous_ring, $16)
    }
    if (previous_clk < half && $2 >= half && !(state in clk_edge))
        clk_edge[state] = crossing(previous_clk, $2)
    previous_t = $1; previous_ring = $16; previous_clk = $2; previous_code = code()
}

END {
    first = 0
    for (i = 1; i <= entries; i++) {
        sum = 0
        for (k = (i == 1 ? first + cycles[i] - measure[i] : first); k < first + cycles[i]; k++)
            if (k in missing) {
                printf "dco_periods: the ring crossed twice without a clk_out edge in state %d (entry %d, code %s)\n", k, i, entry_code[i] > "/dev/stderr"
                exit 1
            }
        for (k = first + cycles[i] - measure[i]; k < first + cycles[i]; k++) {
            if (!(k in ring_edge) || !((k + 1) in ring_edge)) {
                printf "dco_periods: no edges for state %d (entry %d, code %s)\n", k, i, entry_code[i] > "/dev/stderr"
                exit 1
            }
            if (state_code[k] != entry_code[i]) {
                printf "dco_periods: state %d holds code %s, entry %d expects %s\n", k, state_code[k], i, entry_code[i] > "/dev/stderr"
                exit 1
            }
            sum += ring_edge[k + 1] - ring_edge[k]
        }
        printf "%s %.8e %d\n", entry_code[i], measure[i] / sum, measure[i]
        first += cycles[i]
    }
}
