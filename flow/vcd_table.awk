# the model's port VCD as one line a time step: time in ps, then every port in
# binary, in the order of the VCD's declarations
/^\$var/ {
    code[$4] = ++count
    next
}
/^#/ {
    if (started) print_row()
    time = substr($1, 2)
    started = 1
    next
}
/^b/ {
    value[code[$2]] = substr($1, 2)
    next
}
/^[01xz]/ {
    value[code[substr($1, 2)]] = substr($1, 1, 1)
}
END {
    if (started) print_row()
}
function print_row(   i, line) {
    line = time
    for (i = 1; i <= count; i++) line = line " " value[i]
    print line
}
