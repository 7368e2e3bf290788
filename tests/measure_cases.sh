#!/usr/bin/env bash
# Runs each case folder under tests/cases/measure/TOOL/CASE: the tool is called
# with the words of `args` inside the case folder, and its standard output and
# exit status must equal `expect` and `status`. A case named in tests/misses.txt
# is a known miss: its failure is printed and does not fail the run.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
misses=$root/tests/misses.txt
failed=0
missed=0
count=0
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
    output=$(cd "$case" && "$root/build/bin/measure-$tool" $(cat args) 2>/dev/null)
    status=$?
    listed=no
    [ -f "$misses" ] && grep -q "^measure/$name " "$misses" && listed=yes
    if [ "$output" != "$(cat "$case/expect")" ] || [ "$status" != "$(cat "$case/status")" ]; then
        if [ $listed = yes ]; then
            echo "miss $name (listed in tests/misses.txt)"
            missed=$((missed + 1))
            continue
        fi
        echo "FAIL $name: status $status, output:"
        echo "$output" | sed 's/^/    /'
        failed=$((failed + 1))
    elif [ $listed = yes ]; then
        echo "FAIL $name: passes but is listed in tests/misses.txt"
        failed=$((failed + 1))
    else
        echo "pass $name"
    fi
done
if [ "$count" -eq 0 ]; then
    echo "FAIL no measurement cases found"
    exit 1
fi
echo "$((count - failed - missed)) of $count measurement cases passed, $missed listed misses"
[ "$failed" -eq 0 ]
