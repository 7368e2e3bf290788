#!/usr/bin/env bash
# Runs each case folder under tests/cases/model/CASE that holds `args`: the
# model is called with those words inside the folder. Its exit status must
# equal `status`; its standard output must equal `expect`, or, where the case
# has `contains` instead, hold each of its lines; where the case has `stderr`,
# its error output must hold that text. A case named in tests/misses.txt is a
# known miss: its failure is printed and does not fail the run.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
model=$root/build/bin/goujon-model
misses=$root/tests/misses.txt
failed=0
missed=0
count=0
[ -x "$model" ] || { echo "FAIL $model is missing (run make model)"; exit 1; }
for case in "$root"/tests/cases/model/*/; do
    case=${case%/}
    [ -f "$case/args" ] || continue
    name=$(basename "$case")
    count=$((count + 1))
    if [ ! -f "$case/status" ] || { [ ! -f "$case/expect" ] && [ ! -f "$case/contains" ]; }; then
        echo "FAIL $name: no status, or neither expect nor contains"
        failed=$((failed + 1))
        continue
    fi
    errors=$(mktemp)
    output=$(cd "$case" && "$model" $(cat args) 2>"$errors")
    status=$?
    problem=""
    [ "$status" = "$(cat "$case/status")" ] || problem="status $status"
    if [ -f "$case/expect" ] && [ "$output" != "$(cat "$case/expect")" ]; then
        problem="$problem; output differs"
    fi
    if [ -f "$case/contains" ]; then
        while IFS= read -r line; do
            grep -qxF -- "$line" <<< "$output" || problem="$problem; no line '$line'"
        done < "$case/contains"
    fi
    if [ -f "$case/stderr" ] && ! grep -qF -- "$(cat "$case/stderr")" "$errors"; then
        problem="$problem; error output lacks '$(cat "$case/stderr")'"
    fi
    listed=no
    [ -f "$misses" ] && grep -q "^model/$name " "$misses" && listed=yes
    if [ -n "$problem" ]; then
        if [ $listed = yes ]; then
            echo "miss $name (listed in tests/misses.txt): ${problem#; }"
            missed=$((missed + 1))
        else
            echo "FAIL $name: ${problem#; }"
            echo "$output" | sed 's/^/    /'
            sed 's/^/    stderr: /' "$errors"
            failed=$((failed + 1))
        fi
    elif [ $listed = yes ]; then
        echo "FAIL $name: passes but is listed in tests/misses.txt"
        failed=$((failed + 1))
    else
        echo "pass $name"
    fi
    rm -f "$errors"
done
if [ "$count" -eq 0 ]; then
    echo "FAIL no model cases found"
    exit 1
fi
echo "$((count - failed - missed)) of $count model cases passed, $missed listed misses"
[ "$failed" -eq 0 ]
