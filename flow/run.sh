#!/usr/bin/env bash
# flow/run.sh [RUN_FOLDER], by default $SIGNOFF_DIR; FLOW_CORES sets the flow's
# threads (default 2)
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-}}
cores=${FLOW_CORES:-2}

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "$run" ] || fail "no run folder given and no SIGNOFF_DIR"
for tool in yosys openroad sta iverilog vvp make; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
mkdir -p "$run" && run=$(cd "$run" && pwd) || fail "cannot make $run"

# every run starts from nothing; signoff's own files in the folder are kept
rm -rf "$run/orfs" "$run/activity" "$run/logs"
logs=$run/logs
mkdir -p "$logs"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs"
      NUM_CORES="$cores")
results=$run/orfs/results/asap7/goujon_logic/base
reports=$run/orfs/reports/asap7/goujon_logic/base

# synthesis to the final stage
"${orfs[@]}" > "$logs/orfs.log" 2>&1 || fail "the flow stopped, see $logs/orfs.log"
for file in 6_final.v 6_final.spef 6_final.odb 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# routing violations from the detailed router's report
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || fail "no detailed routing report $drc"
violations=$(grep -c '^ *violation type' "$drc")
last=$(grep -o 'Number of violations = [0-9]*' "$run/orfs/logs/asap7/goujon_logic/base/5_2_route.log" | tail -n 1)
[ "${last##* }" = "$violations" ] || fail "the router's log ($last) and report ($violations) disagree"

libraries() {
    "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
slow=$(libraries SLOW_LIB_FILES)
fast=$(libraries FAST_LIB_FILES)
typical=$(libraries TC_NLDM_LIB_FILES)
[ -n "$slow" ] && [ -n "$fast" ] && [ -n "$typical" ] || fail "the flow names no slow, fast or typical libraries"
export FLOW_RESULTS=$results FLOW_SDC=$root/flow/goujon_logic.sdc

# the number in a session's line "worst slack max|min X"
worst() {
    local value
    value=$(sed -n "s/^worst slack $2 \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$1")
    [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || fail "no single worst $2 slack in $1"
    echo "$value"
}

# sign-off timing
for corner in slow fast; do
    FLOW_LIBERTY=${!corner} sta -no_splash -exit "$root/flow/timing.tcl" > "$logs/timing_$corner.log" 2>&1 ||
        fail "OpenSTA failed at the $corner corner, see $logs/timing_$corner.log"
    declare "setup_$corner=$(worst "$logs/timing_$corner.log" max)"
    declare "hold_$corner=$(worst "$logs/timing_$corner.log" min)"
done

# Activity: the model's locked run at N = 14 on the logic bench's synthetic tt
# tables, its ports from reset on, then every pin of the routed netlist over
# 2000 locked cycles from a zero-delay replay that must give the model's outputs.
make -s -C "$root" model > "$logs/model.log" 2>&1 || fail "make model failed, see $logs/model.log"
activity=$run/activity
mkdir -p "$activity"
"$root/build/bin/goujon-model" long-run --tables "$root/tests/cases/logic/tt" --ratio 14 --length 120e-6 \
    --out "$activity" --vcd "$activity/ports.vcd" --vcd-cycles 2000 > "$logs/long_run.log" 2>&1 ||
    fail "the model's long run failed, see $logs/long_run.log"
grep -q '^locked_after_run = 1$' "$logs/long_run.log" || fail "the model's long run ended unlocked"
read -r from to < <(sed -n 's/^vcd_window_ps = \([0-9]*\) \([0-9]*\)$/\1 \2/p' "$logs/long_run.log")
[ -n "${to:-}" ] || fail "the model gave no activity window"

awk -f "$root/flow/vcd_table.awk" "$activity/ports.vcd" > "$activity/stimulus.txt" ||
    fail "cannot read the model's port trace"
read_cells=""
for library in $typical; do
    read_cells="$read_cells read_liberty -ignore_miss_func $library;"
done
yosys -q -p "$read_cells write_verilog -noattr $activity/cells.v" > "$logs/cells.log" 2>&1 ||
    fail "yosys could not model the cells, see $logs/cells.log"
iverilog -g2012 -s replay -o "$activity/replay.vvp" "$root/flow/replay.v" "$results/6_final.v" \
    "$activity/cells.v" > "$logs/replay.log" 2>&1 || fail "the replay did not compile, see $logs/replay.log"
vvp -n "$activity/replay.vvp" +stimulus="$activity/stimulus.txt" +vcd="$activity/pins.vcd" \
    +from="$from" +to="$to" >> "$logs/replay.log" 2>&1 || fail "the replay failed, see $logs/replay.log"
grep -q '^replay_mismatches = 0$' "$logs/replay.log" ||
    fail "the routed netlist's outputs differ from the model's, see $logs/replay.log"

# power at tt
FLOW_LIBERTY=$typical FLOW_VCD=$activity/pins.vcd sta -no_splash -exit "$root/flow/power.tcl" \
    > "$logs/power.log" 2>&1 || fail "OpenSTA's power run failed, see $logs/power.log"
power=$(awk '$1 == "Total" && NF == 6 { print $5 }' "$logs/power.log")
[ "$(printf '%s\n' "$power" | grep -c .)" = 1 ] || fail "no total power in $logs/power.log"

# cell area and count, physical-only cells aside
openroad -no_init -no_splash -exit "$root/flow/area.tcl" > "$logs/area.log" 2>&1 ||
    fail "openroad could not count the cells, see $logs/area.log"
area=$(sed -n 's/^cell_area_um2 = \([0-9.]*\)$/\1/p' "$logs/area.log")
cells=$(sed -n 's/^cell_count = \([0-9]*\)$/\1/p' "$logs/area.log")
[ -n "$area" ] && [ -n "$cells" ] || fail "no cell area or count in $logs/area.log"

printf 'flow: setup slack %s / %s ps and hold slack %s / %s ps at the slow / fast corner\n' \
    "$setup_slow" "$setup_fast" "$hold_slow" "$hold_fast" >&2
awk -v ss="$setup_slow" -v sf="$setup_fast" -v hs="$hold_slow" -v hf="$hold_fast" \
    -v violations="$violations" -v power="$power" -v area="$area" -v cells="$cells" 'BEGIN {
    printf "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\n", (ss < sf ? ss : sf) / 1e3, (hs < hf ? hs : hf) / 1e3
    printf "route_violations = %d\nlogic_power_mw = %.4f\n", violations, power * 1e3
    printf "cell_area_um2 = %.2f\ncell_count = %d\n", area, cells
}'
