#!/usr/bin/env bash
# Runs each case folder under tests/cases/measure/TOOL/CASE: the tool is called
# with the words of `args` inside the case folder, and its standard output and
# exit status must equal `expect` and `status`. A case named in tests/misses.txt
# is a known miss: its failure is printed and does not fail the run.
#
# A case may also hold:
#   streams    lines of FILE WORDS; build/tests/generate-edges WORDS writes FILE,
#              and the case then runs in a copy under build/tests/cases/
#   tolerance  expect holds `name = value` lines, and each printed value may
#              differ from its expected value by this much
#   error      text that the tool's standard error must contain
#   why        the expected answer and its reason, printed when the case fails
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
misses=$root/tests/misses.txt
generator=$root/build/tests/generate-edges
failed=0
missed=0
count=0

# every expected name in order, each value within the tolerance
within() {
    awk -v tolerance="$1" '
        NR == FNR { name[NR] = $1; value[NR] = $3; expected = NR; next }
        {
            got++
            if ($1 != name[got] || $2 != "=" || $3 !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/) bad = 1
            else if (($3 - value[got]) ^ 2 > tolerance ^ 2) bad = 1
        }
        END { exit (bad || got != expected || expected == 0) }' "$2" <(printf '%s\n' "$3")
}

for case in "$root"/tests/cases/measure/*/*/; do
    case=${case%/}
    tool=$(basename "$(dirname "$case")")
    name=$tool/$(basename "$case")
    count=$((count + 1))
    for file in args expect status; do
        if [ ! -f "$case/$file" ]; then
            echo "FAIL $name: no $file"
            failed=$((failed + 1))
            continue 2
        fi
    done

    folder=$case
    if [ -f "$case/streams" ]; then
        folder=$root/build/tests/cases/$name
        rm -rf "$folder"
        mkdir -p "$folder"
        cp "$case"/* "$folder"/
        while read -r file words; do
            if ! "$generator" $words > "$folder/$file"; then
                echo "FAIL $name: could not generate $file"
                failed=$((failed + 1))
                continue 3
            fi
        done < "$case/streams"
    fi

    errors=$(mktemp)
    output=$(cd "$folder" && "$root/build/bin/measure-$tool" $(cat "$case/args") 2>"$errors")
    status=$?
    good=yes
    [ "$status" = "$(cat "$case/status")" ] || good=no
    if [ -f "$case/tolerance" ]; then
        within "$(cat "$case/tolerance")" "$case/expect" "$output" || good=no
    else
        [ "$output" = "$(cat "$case/expect")" ] || good=no
    fi
    if [ -f "$case/error" ] && ! grep -qF -- "$(cat "$case/error")" "$errors"; then
        good=no
    fi

    listed=no
    [ -f "$misses" ] && grep -q "^measure/$name " "$misses" && listed=yes
    if [ $good = no ]; then
        if [ $listed = yes ]; then
            echo "miss $name (listed in tests/misses.txt)"
            missed=$((missed + 1))
        else
            echo "FAIL $name: status $status, output and errors:"
            { echo "$output"; cat "$errors"; } | sed 's/^/    /'
            [ -f "$case/why" ] && echo "    expected: $(cat "$case/why")"
            failed=$((failed + 1))
        fi
    elif [ $listed = yes ]; then
        echo "FAIL $name: passes but is listed in tests/misses.txt"
        failed=$((failed + 1))
    else
        if [ -f "$case/tolerance" ]; then echo "pass $name: $output"; else echo "pass $name"; fi
    fi
    rm -f "$errors"
done
if [ "$count" -eq 0 ]; then
    echo "FAIL no measurement cases found"
    exit 1
fi
echo "$((count - failed - missed)) of $count measurement cases passed, $missed listed misses"
[ "$failed" -eq 0 ]
