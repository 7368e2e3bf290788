#!/usr/bin/env bash
# TDC mismatch run: every refbuf and tdc device gets a threshold offset (delvtrand) of 15 mV
# sigma from each of 25 fixed seeds, and a short search finds the divider lead at which the code
# drops below 8, the tdc bench's offset. Figures go to standard output, the decks, their logs
# and the search tables to $SIGNOFF_DIR.
set -euo pipefail

dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
measure=$(pwd)/build/bin/measure-tdc_mismatch
[ -x "$measure" ] || { echo "tdc_mismatch: $measure is missing, run make measures" >&2; exit 1; }
cd "$dir"
rm -f search.txt stages.txt completed.txt delta.txt failures.txt finished.txt tdc_mismatch_*
printf '%s\n' "set num_threads=1" "osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
started=$(date +%s)

sigma=0.015
seeds=(1103 2207 3301 4409 5503 6607 7703 8803 9901 10007 11113 12211 13309 14407 15511
       16603 17707 18803 19913 21011 22109 23201 24317 25411 26501)

# The reference runs at 1 GHz, four times its own rate, so that a search cycle carries less
# idle time; the nominal threshold moved by 0.12 ps against 250 MHz (development runs, tt).
period=1e-9
ref_delay=0.5e-9
resolution=2.1

# A step of the pulse's delay moves the lead by up to 8 % more (ff), so steps of 1.9 ps keep two
# cycles on either side of a crossing within the resolution.
first_step=1.9
max_cycles=12
max_reruns=3

# The nominal run places its first divider edge as if the lead came out 19.5 ps short of the
# programmed one (refbuf's delay less the divider's), between the 22.3, 19.2 and 17.4 ps of the
# nominal runs at ss, tt and ff. Every seed starts from the nominal run's own figure.
first_delta=-19.5

# every device of the refbuf and tdc instances, by its flattened name
awk '
/^\.subckt/ { cell = tolower($2); next }
/^\.ends/ { cell = ""; next }
cell != "" && /^[Nn]/ { devices[cell] = devices[cell] " " tolower($1) }
cell != "" && /^[Xx]/ {
    for (i = NF; i > 2 && $i ~ /=/; i--) ;
    children[cell] = children[cell] " " tolower($1) ":" tolower($i)
}
function expand(path, cell,   list, count, i, part) {
    if (!(cell in devices) && !(cell in children)) { print "tdc_mismatch: no subcircuit " cell > "/dev/stderr"; exit 1 }
    count = split(devices[cell], list, " ")
    for (i = 1; i <= count; i++) print "n." path "." list[i]
    count = split(children[cell], list, " ")
    for (i = 1; i <= count; i++) { split(list[i], part, ":"); expand(path "." part[1], part[2]) }
}
END { expand("xrefbuf", "refbuf"); expand("xtdc", "tdc") }' "$netlist" > devices.txt
[ -s devices.txt ] || { echo "tdc_mismatch: no devices in $netlist" >&2; exit 1; }

# One offset a device instance. The tdc repeats its line stage, sampler and latch subcircuits,
# so the offsets are set on the instances with alter rather than on the subcircuits' lines.
offsets() {
    awk -v seed="$1" -v sigma="$sigma" '
    BEGIN { srand(seed) }
    {
        do { u = rand() } while (u == 0)
        printf "alter @%s[delvtrand] = %.6f\n", $1, sigma * sqrt(-2 * log(u)) * cos(6.283185307 * rand())
    }' devices.txt
}

# One search in the control language, run after `let seed = N`. Each cycle sets the next
# divider pulse, runs to 250 ps before the next reference edge and reads the code there from
# the open latches, which hold what the samplers took. The code is read ahead of the edge
# because the pulse after it has to be placed from it; the tdc bench reads the same latch
# 50 ps after the edge. A code of 8 or more moves the next lead later, a code under 8 earlier,
# by 1.9, 1.9, 1.9, 3.8, 7.6 ps and so on, but never past the middle of the leads already found on
# either side, until the leads around the crossing are within the resolution. A code 3 or more
# from the crossing jumps by the measured line stages instead.
read -r -d '' search <<'EOF' || true
let has_lo = 0
let has_hi = 0
let lo = 0
let hi = 0
let step = first_step
let steps = 0
let target = centre
let cycles = 0
let searching = 1
while searching
  let program = target - delta
  let edge = ref_delay + program * 1e-12
  alter @vsweep[pulse] = [ $&supply 0 $&edge $&div_edge $&div_edge $&width $&period ]
  let cycle = cycle + 1
  let read_at = ref_delay + cycle * period - 250p
  delete all
  stop when time > $&read_at
  resume

  * lead and line stages; a failed meas keeps its last value, so each starts from -1
  let tref = -1
  let tdiv = -1
  meas tran tref when v(ref)=$&half rise=$&cycle > /dev/null
  let from = tref - period / 2
  meas tran tdiv when v(div)=$&half rise=1 td=$&from > /dev/null
  let broken = (tref lt 0) or (tdiv lt 0)
  let lead = (tdiv - tref) * 1e12
  let tap = 5
  let last = -1
  while tap le 10
    let crossing = -1
    if tap % 2
      meas tran crossing when v(xtdc.t$&tap)=$&half rise=1 td=$&tdiv > /dev/null
    else
      meas tran crossing when v(xtdc.t$&tap)=$&half fall=1 td=$&tdiv > /dev/null
    end
    let broken = broken or (crossing lt 0)
    if tap gt 5
      let delay = (crossing - last) * 1e12
      echo "$&seed $&tap $&delay" >> stages.txt
    else
      let first = crossing
    end
    let last = crossing
    let tap = tap + 1
  end
  let stage = (last - first) * 1e12 / 5

  * code and word at the read point
  let code = 0
  let word = 0
  let weight = 1
  foreach name q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
    let level = -1
    meas tran level find v($name) at=$&read_at > /dev/null
    let broken = broken or (level lt -0.5)
    let code = code + (level gt half)
    let word = word + weight * (level gt half)
    let weight = 2 * weight
  end
  echo "$&seed $&lead $&code $&word" >> search.txt
  let cycles = cycles + 1
  let delta = lead - program

  * a transient's first cycle comes out 0.14 to 0.31 ps later against its program than the
  * cycles after it (ff, tt, ss)
  if cycle eq 1
    let delta = delta - 0.25
  end

  * the leads around the last crossing below 8
  if code ge 8
    if (has_lo eq 0) or (lead gt lo)
      let lo = lead
      let has_lo = 1
      if has_hi and (hi le lo)
        let has_hi = 0
      end
    end
  else
    if (has_lo eq 0) or (lead gt lo)
      if (has_hi eq 0) or (lead lt hi)
        let hi = lead
        let has_hi = 1
      end
    end
  end

  * next lead
  if has_lo and has_hi and (hi - lo le resolution)
    let searching = 0
  else
    if (code ge 11) or (code le 4)
      let target = lead + (code - 7.5) * stage
      let step = first_step
      let steps = 0
    else
      if has_hi eq 0
        let target = lo + step
      else
        if has_lo eq 0
          let target = hi - step
        else
          let middle = (lo + hi) / 2
          if code ge 8
            let target = lo + step
            if target gt middle
              let target = middle
            end
          else
            let target = hi - step
            if target lt middle
              let target = middle
            end
          end
        end
      end
      let steps = steps + 1
      if steps ge 3
        let step = 2 * step
      end
    end
  end
  if broken or (searching and (cycles ge max_cycles))
    echo "$&seed" >> failures.txt
    let searching = 0
    let failed = 1
  end
end
if failed eq 0
  let middle = (lo + hi) / 2
  let found = found + 1
  let total = total + middle
  let centre = total / found
  echo "$&seed $&middle" >> completed.txt
end
EOF

# A seed's refbuf moves its reference edge, and so the lead of its first cycle, by up to 2 ps (tt).
# The first cycle is placed with a fit of that shift, over the seeds done so far, to the offsets of
# Nn1 and Np2, which carry the rising edge.
read -r -d '' guess <<'EOF' || true
let delta = start_delta
if fitted ge 3
  let det = sum_nn * sum_pp - sum_np * sum_np
  let delta = start_delta + ((sum_ny * sum_pp - sum_py * sum_np) * rise_n + (sum_py * sum_nn - sum_ny * sum_np) * rise_p) / det
end
EOF

read -r -d '' learn <<'EOF' || true
if failed eq 0
  let moved = delta - start_delta
  let sum_nn = sum_nn + rise_n * rise_n
  let sum_np = sum_np + rise_n * rise_p
  let sum_pp = sum_pp + rise_p * rise_p
  let sum_ny = sum_ny + rise_n * moved
  let sum_py = sum_py + rise_p * moved
  let fitted = fitted + 1
end
EOF

# A deck for the chips given (0 is the nominal run, the others seeds), starting from the mean
# of the thresholds found so far, given as their count and sum. The tdc bench's circuit:
# reference from a 50 ohm source through refbuf, the counters' output stage as the divider, the
# logic's loads on ref and the code.
deck() {
    local found=$1 total=$2 start=$3 move=$4 tolerance=$5 chip lines
    shift 5
    cat <<EOF
tdc mismatch search
.include $header
.include $netlist
.param period=$period
.param ref_delay=$ref_delay
.param div_edge=30p

vsupply vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {ref_delay} 50p 50p {period/2-50p} {period})
rref refsrc refin {50*passive_scale}
cwrefin refin 0 {0.15f*passive_scale*wire_scale}
xrefbuf vdd 0 refin ref refbuf
cclock ref 0 {5f*passive_scale}

* divider pulse, inverted; the search moves it before each cycle
vsweep divsrc 0 pulse({vdd} 0 {ref_delay} {div_edge} {div_edge} {period/2-div_edge} {period})
Ndivp div divsrc vdd vdd pmos_lvt l=20n nfin=4
Ndivn div divsrc 0 0 nmos_lvt l=20n nfin=4
cwdiv div 0 {0.15f*passive_scale*wire_scale}
ccount div 0 {1f*passive_scale}

xtdc vdd 0 ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc
EOF
    for bit in $(seq 0 15); do echo "cq$bit q$bit 0 {0.59f*passive_scale}"; done
    cat <<EOF

* the tdc bench's settings, but for trtol in the first run
.options method=trap chgtol=1e-17 trtol=$tolerance rshunt=1e10 acct
.control
set num_threads=1
option numdgt=7
save vdd ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xtdc.t5 xtdc.t6 xtdc.t7 xtdc.t8 xtdc.t9 xtdc.t10
stop when time > $(awk -v d=$ref_delay 'BEGIN { print d - 250e-12 }')
tran 1p $(awk -v d=$ref_delay -v p=$period -v c=$max_cycles -v n=$# 'BEGIN { print d + (n + 1) * c * p }') 0 50p
let supply = v(vdd)[0]
let half = supply / 2
let period = $period
let ref_delay = $ref_delay
let div_edge = 30p
let width = period / 2 - div_edge
let resolution = $resolution
let first_step = $first_step
let max_cycles = $max_cycles
let cycle = 0
let start_delta = $start
let found = $found
let total = $total
let centre = $(awk -v n="$found" -v t="$total" -v m="$move" 'BEGIN { print (n > 0 ? t / n : 0) + m }')
let failed = 0
let fitted = 0
let sum_nn = 0
let sum_np = 0
let sum_pp = 0
let sum_ny = 0
let sum_py = 0
EOF
    for chip in "$@"; do
        printf '\n* chip %s\nif failed eq 0\nlet seed = %s\n' "$chip" "$chip"
        if [ "$chip" = 0 ]; then
            printf 'let delta = start_delta\n%s\n' "$search"
            printf 'let start_delta = delta\necho "$&delta" > delta.txt\n'
        else
            lines=$(offsets "$chip")
            printf '%s\n' "$lines"
            awk '$2 == "@n.xrefbuf.nn1[delvtrand]" { print "let rise_n =", $4 }
                 $2 == "@n.xrefbuf.np2[delvtrand]" { print "let rise_p =", $4 }' <<< "$lines"
            printf '%s\n%s\n%s\n' "$guess" "$search" "$learn"
        fi
        printf 'end\n'
    done
    cat <<EOF

if failed eq 0
  echo "finished" > finished.txt
end
rusage all
.endc
.end
EOF
}

# One run normally does the whole list. A search cycle that lands within a small fraction of a
# ps of a sampler's threshold leaves that sampler metastable for tens of ps, and the solver can
# stop there ("timestep too small"). The run then starts again in a new transient from the chip
# it stopped in, whose cycles are dropped, and a fourth stop fails the bench. That chip's first
# lead is moved by 0.5 ps a rerun, since the same start would repeat the same stop.
# The first run uses ngspice's default trtol of 7, which saved 27 to 28 % of a cycle's iterations
# against the tdc bench's 3 and moved the nominal threshold by 0.14 ps at most, but stops about
# six times as often. A rerun goes back to 3.
chips=(0 "${seeds[@]}")
reruns=0
times > cpu.txt
while true; do
    read -r found total < <(awk '{ n++; t += $2 } END { printf "%d %.4f\n", n, t }' completed.txt 2>/dev/null || echo "0 0")
    start=$(cat delta.txt 2>/dev/null || echo "$first_delta")
    rm -f failures.txt finished.txt
    tolerance=7
    [ "$reruns" -eq 0 ] || tolerance=3
    deck "$found" "$total" "$start" "$(awk -v r=$reruns 'BEGIN { print 0.5 * r }')" "$tolerance" "${chips[@]}" > tdc_mismatch_$reruns.sp
    if ! ngspice -b tdc_mismatch_$reruns.sp > tdc_mismatch_$reruns.log 2>&1; then
        echo "tdc_mismatch: ngspice failed, see $dir/tdc_mismatch_$reruns.log" >&2
        exit 1
    fi
    if ! grep -qiE 'timestep too small|simulation aborted' tdc_mismatch_$reruns.log; then
        break
    fi
    stopped=$(head -n 1 failures.txt 2>/dev/null || true)
    if [ "$reruns" -ge "$max_reruns" ] || [ -z "$stopped" ]; then
        echo "tdc_mismatch: the run stopped numerically, see $dir/tdc_mismatch_$reruns.log" >&2
        exit 1
    fi
    echo "tdc_mismatch: the run stopped numerically in seed $stopped (0 is the nominal run); again from there" >&2
    for table in search.txt stages.txt; do
        awk -v chip="$stopped" '$1 != chip' "$table" > "$table.kept" && mv "$table.kept" "$table"
    done
    while [ "${chips[0]}" != "$stopped" ]; do chips=("${chips[@]:1}"); done
    reruns=$((reruns + 1))
done
times >> cpu.txt
log=tdc_mismatch_$reruns.log
if grep -qiE '^error' "$log"; then
    echo "tdc_mismatch: a measurement failed, see $dir/$log" >&2
    exit 1
fi
if [ -s failures.txt ]; then
    echo "tdc_mismatch: the search failed for seed $(head -n 1 failures.txt) (0 is the nominal run), see $dir/search.txt" >&2
    exit 1
fi
[ -f finished.txt ] || { echo "tdc_mismatch: the search did not finish, see $dir/$log" >&2; exit 1; }

"$measure" search.txt stages.txt "${#seeds[@]}" "$resolution"
echo "devices = $(wc -l < devices.txt)"
echo "reruns = $reruns"
awk '/^Transient iterations =/ { sum += $4 } END { print "iterations =", sum }' tdc_mismatch_*.log
awk 'NR == 4 { split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "cpu_s = %.1f\n", 60 * user[1] + user[2] + 60 * kernel[1] + kernel[2] }' cpu.txt
echo "wall_s = $(( $(date +%s) - started ))"
