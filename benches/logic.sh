#!/usr/bin/env bash
# Self-checking logic bench: the cases of tests/cases/logic run on the loop
# model around the Verilated logic, then the Icarus reset test. The figures
# are the only lines of the form "name = value"; each case's verdict goes to
# standard error, and the full logs to $SIGNOFF_DIR. A case listed in
# tests/misses.txt is printed and not counted. A part that cannot run (a
# missing tool, a failed build, a crash or an output that does not parse)
# counts as failures and makes the script exit non-zero.
set -u

root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$run"
failures=0
broken=0

# the model, rebuilt if its logic or sources changed
cases=$(find "$root/tests/cases/logic" -mindepth 2 -maxdepth 2 -name args | wc -l)
if ! make -s -C "$root" model > "$run/build.log" 2>&1; then
    echo "logic: make model failed, see $run/build.log" >&2
    broken=1
fi

# the cases, through the model's case runner; the model's output that it
# quotes under a failed case stays in the log, out of the figures
"$root/tests/model_cases.sh" "$root/tests/cases/logic" > "$run/cases.log" 2>&1
grep -E '^(pass|miss|FAIL) ' "$run/cases.log" | sed -E 's/^((pass|miss|FAIL) [^ :]+).*/\1/' >&2
summary=$(tail -n 1 "$run/cases.log")
if [[ $summary =~ ^([0-9]+)\ of\ ([0-9]+)\ logic\ cases\ passed,\ ([0-9]+)\ listed\ misses$ ]] &&
   [ "${BASH_REMATCH[2]}" -eq "$cases" ]; then
    failures=$((BASH_REMATCH[2] - BASH_REMATCH[1] - BASH_REMATCH[3]))
else
    echo "logic: the case runner ended without its summary for $cases cases" >&2
    failures=$((cases > 0 ? cases : 1))
    broken=1
fi

# the reset test; without its figure the row has nothing to pass on
if make -s -C "$root" reset-test > "$run/reset.log" 2>&1 &&
   unknowns=$(grep -E '^reset_unknowns = [0-9]+$' "$root/build/rtl/reset_test.log"); then
    :
else
    echo "logic: the reset test did not run, see $run/reset.log" >&2
    unknowns=""
    failures=$((failures + 1))
    broken=1
fi

echo "failures = $failures"
[ -n "$unknowns" ] && echo "$unknowns"
exit $broken
