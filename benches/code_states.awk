# d_state file of the code machine from entries ("band fine cycles measured"),
# one state a ring cycle. hold more states of the last code (none unless set) come
# ahead of the state that raises done, which then holds.

function state(band, fine, done, next_state,    bits, k) {
    bits = ""
    for (k = 0; k < 5; k++) bits = bits " " int(band / 2 ^ k) % 2 "s"
    for (k = 0; k < 6; k++) bits = bits " " int(fine / 2 ^ k) % 2 "s"
    printf "%d%s %ds 0 -> %d\n%d%s %ds 1 -> %d\n", n, bits, done, next_state, n, bits, done, next_state
    n++
}

NF == 4 { for (k = 0; k < $3; k++) state($1, $2, 0, n + 1); band = $1; fine = $2 }

END {
    for (k = 0; k < hold; k++) state(band, fine, 0, n + 1)
    state(band, fine, 1, n)
}
