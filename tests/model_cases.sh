#!/usr/bin/env bash
# Runs each case folder under FOLDER (tests/cases/model by default) that
# holds `args`: the model is called with those words inside the folder. Its
# exit status must equal `status`; its standard output must equal `expect`,
# or, where the case has `contains` instead, hold each of its lines; where
# the case has `bounds`, each of its lines `NAME <= X` or `NAME >= X` must
# hold for the output's line `NAME = value`; where the case has `stderr`, its
# error output must hold that text. A case listed in tests/misses.txt as
# FOLDER's name, a slash and its own name is a known miss: its failure is
# printed and does not fail the run.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
folder=$(cd "${1:-$root/tests/cases/model}" && pwd) || { echo "FAIL no case folder ${1:-}"; exit 1; }
kind=$(basename "$folder")
model=$root/build/bin/goujon-model
misses=$root/tests/misses.txt
failed=0
missed=0
count=0
[ -x "$model" ] || { echo "FAIL $model is missing (run make model)"; exit 1; }

# the line NAME = value, held against one bound; a missing or unparsed value fails
within() {
    local output=$1 name=$2 relation=$3 limit=$4 value
    value=$(awk -v name="$name" '$1 == name && $2 == "=" && NF == 3 { print $3; exit }' <<< "$output")
    [ -n "$value" ] && awk -v v="$value" -v r="$relation" -v l="$limit" 'BEGIN {
        if (v !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ || l !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) exit 1
        exit !(r == "<=" ? v + 0 <= l + 0 : r == ">=" ? v + 0 >= l + 0 : 0)
    }'
}

for case in "$folder"/*/; do
    case=${case%/}
    [ -f "$case/args" ] || continue
    name=$(basename "$case")
    count=$((count + 1))
    if [ ! -f "$case/status" ] || { [ ! -f "$case/expect" ] && [ ! -f "$case/contains" ] && [ ! -f "$case/bounds" ]; }; then
        echo "FAIL $name: no status, or none of expect, contains and bounds"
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
    if [ -f "$case/bounds" ]; then
        while read -r bound_name relation limit extra; do
            [ -z "$bound_name" ] && continue
            if [ -n "${extra:-}" ] || ! within "$output" "$bound_name" "$relation" "$limit"; then
                problem="$problem; not $bound_name $relation $limit"
            fi
        done < "$case/bounds"
    fi
    if [ -f "$case/stderr" ] && ! grep -qF -- "$(cat "$case/stderr")" "$errors"; then
        problem="$problem; error output lacks '$(cat "$case/stderr")'"
    fi
    listed=no
    [ -f "$misses" ] && grep -q "^$kind/$name " "$misses" && listed=yes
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
    echo "FAIL no $kind cases found"
    exit 1
fi
echo "$((count - failed - missed)) of $count $kind cases passed, $missed listed misses"
[ "$failed" -eq 0 ]
