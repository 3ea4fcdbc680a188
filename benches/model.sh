#!/usr/bin/env bash
# pll16g loop model bench
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
model="$root/build/bin/pllmodel"
meas="$root/build/bin/pllmeas"
run="${SIGNOFF_DIR:?run under signoff, which sets SIGNOFF_DIR}"
corner="${SIGNOFF_CORNER:?}"
vdd="${SIGNOFF_VDD:?}"
vcca="${SIGNOFF_VCCA:?}"
corner_temp="${SIGNOFF_TEMP:?}"
mode="${MODEL_MODE:-model}"
params="$run/params.txt"

case "$mode" in
  model|loop) ;;
  *) echo "model: unknown MODEL_MODE $mode (model or loop)" >&2; exit 1 ;;
esac
[ -x "$model" ] || { echo "model: $model is missing, run make first" >&2; exit 1; }
[ -x "$meas" ] || { echo "model: $meas is missing, run make first" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "model: ngspice is not installed" >&2; exit 1; }

# stage the decks and their includes in a folder of their own
# The loop run stages its decks in the run folder itself, so these stay apart from its files.
work="$run/blocks"
mkdir -p "$work"
cd "$work"
sed "s|\$PDK_ROOT/\$PDK|$PDK_ROOT/ihp-sg13g2|g" "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" > .spiceinit
cp "${SIGNOFF_HEADER:?}" header.spice
cp "${SIGNOFF_NETLIST:?}" cells.spice
cp "$root/circuits/pll16g.sp" .
cp "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" stdcells.spice
for deck in model_vco model_window model_divider model_pump model_detector; do
  cp "$root/benches/$deck.sp" .
done
bench_start=$SECONDS

# set the priority of the simulations
# In a sign-off the loop bench's settling runs set the end of the spec check and share the cores with
# the model bench, which has time to spare there, so the model bench's runs go at a lower priority.
priority=0
if [ "$mode" = model ]; then
  priority=5
fi

# run one deck and keep its log under a name
# ngspice runs as a background job, so that a signal reaches this shell's traps at once.
simulate() {
  local deck=$1 name=$2
  echo "model: $name run at $corner" >&2
  local start=$SECONDS status=0
  nice -n "$priority" ngspice -b "$deck" > "$name.log" 2>&1 &
  simulation_pid=$!
  wait "$simulation_pid" || status=$?
  simulation_pid=
  if [ "$status" -ne 0 ]; then
    echo "model: ngspice failed in the $name run, see $work/$name.log" >&2
    exit 1
  fi
  if grep -qE "^Error|[Ss]imulation interrupted|[Tt]imestep too small|doAnalyses: " "$name.log"; then
    echo "model: ngspice reported an error in the $name run, see $work/$name.log" >&2
    exit 1
  fi
  echo "model: $name run took $((SECONDS - start)) s" >&2
}

# read one figure that a deck printed as "name = number", and fail when it is missing
figure() {
  local key=$1 file=$2 value
  value=$(awk -v key="$key" '$1 == key && $2 == "=" { value = $3; found = 1 } END { if (!found) exit 1; print value }' "$file") || {
    echo "model: no $key in $work/$file" >&2; exit 1; }
  awk -v x="$value" 'BEGIN { exit !(x == x + 0 && x - x == 0) }' || {
    echo "model: $key in $work/$file is not a number: $value" >&2; exit 1; }
  printf '%s\n' "$value"
}

# report a stage's run time
stage_done() {
  echo "model: stage $1 took $(( SECONDS - $2 )) s" >&2
}

# report the bench's run time and the processor time of the runs it waited for
# times runs in this shell, because in a command substitution it sees only that subshell's children.
bench_done() {
  local cpu
  times > bench_times.txt
  cpu=$(awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, "m"); sum += part[1] * 60 + part[2] } printf "%.0f", sum }' bench_times.txt)
  echo "model: bench took $((SECONDS - bench_start)) s, and its runs $cpu s of processor time" >&2
}

# derive every code from two measured bands, the low bank bits and the ladder foot
# The bank's bias resistors hang from the varactor ladder's foot, which falls by up to 0.42 V as bits
# turn on, so the bits do not add. Codes below 16 are built on code 0 and codes from 16 up on code 16,
# both measured over vtune. Bits 0 to 3 add their share at 1.15 V, scaled with vtune as bit 4 scales.
# A last term stands for the shortfall. Its weight is fitted to code 31 at each of its vtunes, and
# below code 16 it is scaled to fit code 15 at 1.15 V. The remaining direct points check the result.
# The term is the mean of two measures, each 1 at code 31: the part of the foot's fall that the single
# bits' falls do not add up to, and the number of bit pairs that are on. At the fast corner the first
# alone missed code 21 by 28 MHz at 125 C, where the foot flattens near 0.2 V, and the second alone
# missed code 30 by 13 MHz at 27 C. Their mean missed by 8.5 MHz at most.
derive_codes() {
  local temp=$1 log=$2
  awk -v temp="$temp" '
    function fail(message) { print "model: " message " at " temp " C" > "/dev/stderr"; failed = 1; exit 1 }
    function between(count, xs, ys, v,   i) {
      if (v <= xs[1]) return ys[1]
      if (v >= xs[count]) return ys[count]
      for (i = 1; i < count; i++) if (v <= xs[i + 1]) return ys[i] + (ys[i + 1] - ys[i]) * (v - xs[i]) / (xs[i + 1] - xs[i])
    }
    function base(v) { return between(grid_count, grid, grid_x, v) }
    function band_step(v) { return between(upper_count, upper_v, upper_step, v) }
    function fall(code,   b, sum) {
      sum = foot[0] - foot[code]
      for (b = 0; b < 5; b++) if (int(code / 2 ^ b) % 2) sum -= foot[0] - foot[2 ^ b]
      return sum
    }
    function pairs(code,   b, k) {
      k = 0
      for (b = 0; b < 5; b++) if (int(code / 2 ^ b) % 2) k++
      return (fall(code) / fall(31) + k * (k - 1) / 20) / 2
    }
    function low_bits(code,   b, sum) { sum = 0; for (b = 0; b < 4; b++) if (int(code / 2 ^ b) % 2) sum += bit[b]; return sum }
    function bare(code, v,   x) {
      x = base(v) + low_bits(code) * band_step(v) / step_middle
      if (code >= 16) x += band_step(v)
      return x
    }
    function derived(code, v,   q) {
      q = between(full_count, full_v, full_q, v)
      if (code < 16) q *= low_q / between(full_count, full_v, full_q, 1.15)
      return 1 / sqrt(bare(code, v) - pairs(code) * q)
    }
    function sort_points(count, xs, ys,   i, j, t) {
      for (i = 2; i <= count; i++) for (j = i; j > 1 && xs[j - 1] > xs[j]; j--) {
        t = xs[j]; xs[j] = xs[j - 1]; xs[j - 1] = t; t = ys[j]; ys[j] = ys[j - 1]; ys[j - 1] = t }
    }
    $1 == "vco_failed" { print "model: no oscillation at code " $2 ", " $3 " V, " temp " C" > "/dev/stderr"; bad = 1 }
    $1 == "vco_point" { n++; code[n] = $2; tune[n] = $3; freq[n] = $4 }
    $1 == "vco_foot" { foot[$2] = $3; feet++ }
    END {
      if (failed) exit 1
      if (bad || n == 0) exit 1
      if (feet != 32) fail("the ladder foot was read at " feet " of 32 codes")
      if (!(fall(31) > 0)) fail("the ladder foot falls no faster than the single bits add")

      # measured bands over vtune
      for (i = 1; i <= n; i++) if (code[i] == 0) { grid_count++; grid[grid_count] = tune[i]; grid_x[grid_count] = 1 / freq[i] ^ 2; used[i] = 1 }
      if (grid_count < 2) fail("too few code 0 points")
      sort_points(grid_count, grid, grid_x)
      for (i = 1; i <= n; i++) if (code[i] == 16) { upper_count++; upper_v[upper_count] = tune[i]; upper_step[upper_count] = 1 / freq[i] ^ 2 - base(tune[i]); used[i] = 1 }
      sort_points(upper_count, upper_v, upper_step)
      if (upper_count < 2 || upper_v[1] > grid[1] || upper_v[upper_count] < grid[grid_count]) fail("code 16 does not span the tuning range")
      step_middle = band_step(1.15)

      # low bits at 1.15 V
      for (i = 1; i <= n; i++) for (b = 0; b < 4; b++) if (code[i] == 2 ^ b && tune[i] == 1.15) { bit[b] = 1 / freq[i] ^ 2 - base(1.15); found[b] = 1; used[i] = 1 }
      for (b = 0; b < 4; b++) if (!found[b]) fail("bank bit " b " was not measured")

      # pair terms from code 15 and code 31
      for (i = 1; i <= n; i++) if (code[i] == 15 && tune[i] == 1.15) { low_q = (bare(15, 1.15) - 1 / freq[i] ^ 2) / pairs(15); low_found = 1; used[i] = 1 }
      if (!low_found) fail("code 15 was not measured at 1.15 V")
      for (i = 1; i <= n; i++) if (code[i] == 31) { full_count++; full_v[full_count] = tune[i]; full_q[full_count] = (bare(31, tune[i]) - 1 / freq[i] ^ 2) / pairs(31); used[i] = 1 }
      sort_points(full_count, full_v, full_q)
      if (full_count < 2 || full_v[1] > grid[1] || full_v[full_count] < grid[grid_count]) fail("code 31 does not span the tuning range")

      # check the derivation against the direct runs
      worst = 0; checks = 0
      for (i = 1; i <= n; i++) {
        if (used[i]) continue
        estimate = derived(code[i], tune[i])
        error = (estimate - freq[i]) / 1e6
        if (error < 0) error = -error
        printf "model: %s C, code %d at %s V: measured %.1f MHz, derived %.1f MHz\n", temp, code[i], tune[i], freq[i] / 1e6, estimate / 1e6 > "/dev/stderr"
        if (error > worst) worst = error
        checks++
      }
      if (checks == 0) fail("no check points")
      printf "derive_error %s %.3f\n", temp, worst
      for (c = 0; c < 32; c++) for (i = 1; i <= grid_count; i++) printf "vco %s %d %s %.6e\n", temp, c, grid[i], derived(c, grid[i])
    }' "$log"
}

# copy a deck with one of its includes renamed, so that copies can run side by side
deck_copy() {
  local deck=$1 include=$2 renamed=$3 copy=$4
  sed "s/^\.include ${include//./\\.}\$/.include ${renamed}/" "$deck" > "$copy"
  grep -q "^\.include ${renamed//./\\.}\$" "$copy" || { echo "model: $deck has no include of $include" >&2; exit 1; }
}

# Oscillator against code, vtune and temperature
# One process for each temperature, each with its own deck, because a later .temp in a deck overrides
# the header's.
run_oscillator() {
  local temp=$1
  echo ".temp $temp" > "temperature_${temp}.spice"
  deck_copy model_vco.sp temperature.spice "temperature_${temp}.spice" "vco_${temp}.sp"
  simulate "vco_${temp}.sp" "vco_${temp}"
  derive_codes "$temp" "vco_${temp}.log" > "vco_${temp}.part" || {
    echo "model: the oscillator points at $temp C are incomplete, see $work/vco_${temp}.log" >&2; exit 1; }
  mv "vco_${temp}.part" "vco_${temp}.txt"
}

# Runs side by side, at most six at a time, or three beside the loop run
# Each run is a background job under a name. start_job waits for a free place first, and every job
# that ends on the way is checked at once, so a failed run stops the bench without waiting for the rest.
# Six places let the detector's parts start as soon as the divider run ends, which matters when the
# planted faults rerun this bench alone at the end of a sign-off.
# MODEL_JOBS lowers the limit for a machine that is shared.
declare -A job_pid=() job_name=() job_done=()
job_limit=6
if [ "$mode" = loop ]; then
  job_limit=3
fi
job_limit=${MODEL_JOBS:-$job_limit}
[[ "$job_limit" =~ ^[1-9][0-9]*$ ]] || { echo "model: MODEL_JOBS must be a positive count, not $job_limit" >&2; exit 1; }

# wait for any one running job and check how it ended
reap_job() {
  local finished= status=0 name
  wait -n -p finished "${!job_name[@]}" || status=$?
  [ -n "$finished" ] || { echo "model: no job was left to wait for" >&2; exit 1; }
  name=${job_name[$finished]}
  unset "job_name[$finished]" "job_pid[$name]"
  if [ "$status" -ne 0 ]; then
    echo "model: the $name run failed" >&2
    exit 1
  fi
  job_done[$name]=1
}

# start a command as a named job once a place is free
start_job() {
  local name=$1
  shift
  while [ "${#job_name[@]}" -ge "$job_limit" ]; do
    reap_job
  done
  "$@" &
  job_pid[$name]=$!
  job_name[$!]=$name
}

# wait until the named job has ended
wait_job() {
  local name=$1
  [ -n "${job_pid[$name]:-}${job_done[$name]:-}" ] || { echo "model: no $name job was started" >&2; exit 1; }
  while [ -z "${job_done[$name]:-}" ]; do
    reap_job
  done
}

# stop background jobs and their simulations if the bench ends first
stop_jobs() {
  local pid
  for pid in "$@"; do
    if [ -n "$pid" ] && kill -0 "$pid" 2>/dev/null; then
      pkill -P "$pid" 2>/dev/null || true
      kill "$pid" 2>/dev/null || true
    fi
  done
}

# stop the loop run if the bench ends first
# loop.sh stops its own simulations on its way out, so it is signalled and waited for.
stop_loop() {
  if [ -n "${loop_pid:-}" ] && kill -0 "$loop_pid" 2>/dev/null; then
    echo "model: stopping the loop run" >&2
    pkill -TERM -P "$loop_pid" 2>/dev/null || true
    wait "$loop_pid" 2>/dev/null || true
  fi
}

# stop everything that this bench started and that still runs
stop_background() {
  trap '' USR1
  if [ -n "${simulation_pid:-}" ]; then
    kill "$simulation_pid" 2>/dev/null || true
  fi
  stop_jobs "${!job_name[@]}"
  stop_loop
}
trap stop_background EXIT

rm -f vco_*.txt vco_*.part pump_charge*.txt pump_gain*.txt pump_trim*.txt vpreset_charge.txt detector_*figures.txt detector_start_nodes.txt "$run/predicted_offset.txt" "$run/predicted_offset.txt.part"

# Closed-loop runs on transistors, beside the block runs
# loop.sh stages its own decks in the run folder and needs nothing from the runs below, so it starts
# first. Its failure signals this shell, which stops the block runs rather than finish them.
if [ "$mode" = loop ]; then
  loop_start=$SECONDS
  rm -f "$run/fit_points.txt" "$run/step_start.txt" "$run/settle_phase.txt" "$run/predicted_offset.txt" loop_status.txt
  trap 'echo "model: the loop run failed, stopping the bench" >&2; exit 1' USR1
  (
    status=0
    cd "$root"
    bash benches/loop.sh > "$work/loop_figures.txt" || status=$?
    echo "$status" > "$work/loop_status.txt"
    if [ "$status" -ne 0 ]; then
      kill -USR1 $$
    fi
    exit "$status"
  ) &
  loop_pid=$!
  echo "model: loop run started beside the block runs" >&2
fi

# Filter
# Each device of loop_filter is copied from the netlist into a deck of its own nodes, so the kit gives
# its value at this corner. Resistors are read at 10 mV across them and capacitors at 1 MHz, both with
# the non-ground pins at 1.15 V, where vtune sits near lock.
stage_start=$SECONDS

# print the device lines of one subcircuit of the netlist, each joined with its continuations
subckt_devices() {
  awk -v name="$1" '
    $1 == ".subckt" && $2 == name { inside = 1; next }
    inside && /^\.ends/ { inside = 0; next }
    inside { sub(/[ \t]+[$;].*/, "") }
    inside && /^\+/ { line = line " " substr($0, 2); next }
    inside && /^[^*]/ && NF > 0 { if (line != "") print line; line = $0; next }
    END { if (line != "") print line }
  ' cells.spice
}

subckt_devices loop_filter > filter_devices.txt
[ -s filter_devices.txt ] || { echo "model: no loop_filter subcircuit in the netlist" >&2; exit 1; }

# add the pump's sense branch, which hangs on the filter input through the pump's output
subckt_devices pump | awk '($2 == "out_sense" || $3 == "out_sense") && ($2 == "out" || $3 == "out" || $2 == "gnd" || $3 == "gnd")' \
  | sed 's/\bout\b/in/g; s/\bout_sense\b/sense/g' > sense_devices.txt
[ -s sense_devices.txt ] || { echo "model: no sense branch on the pump output in the netlist" >&2; exit 1; }
cat sense_devices.txt >> filter_devices.txt

# name each device's role from its nodes: ports in, vtune, gnd and one inner node
awk '
  function role(kind, a, b,   pair) {
    pair = (a < b) ? a "," b : b "," a
    if (kind == "r" && pair == "in,zero") return "r1"
    if (kind == "r" && pair == "in,vtune") return "r3"
    if (kind == "c" && pair == "gnd,zero") return "c1"
    if (kind == "c" && pair == "gnd,in") return "c2"
    if (kind == "c" && pair == "gnd,vtune") return "c3"
    if (kind == "r" && pair == "in,sense") return "sense_r"
    if (kind == "c" && pair == "gnd,sense") return "sense_c"
    return ""
  }
  {
    name = tolower($1); first = substr(name, 1, 1)
    if (first == "x") {
      model = ""; for (i = 2; i <= NF; i++) if ($i !~ /=/) model = tolower($i)
      if (model ~ /^(rppd|rhigh|rsil)$/) kind = "r"; else if (model ~ /^cap_/) kind = "c"; else kind = ""
      a = $2; b = $3
    } else if (first == "r" || first == "c") { kind = first; a = $2; b = $3 }
    else kind = ""
    if (kind == "") { print "model: loop_filter device " $1 " is neither a resistor nor a capacitor" > "/dev/stderr"; exit 1 }
    r = role(kind, a, b)
    if (r == "") { print "model: loop_filter device " $1 " sits where the filter has no element" > "/dev/stderr"; exit 1 }
    print r, kind, $0
  }' filter_devices.txt > filter_roles.txt

# write a deck with every device between a driven pin and its own return
awk '
  BEGIN {
    print "pll16g filter devices at the corner"
    print ".include header.spice"
  }
  {
    role = $1; kind = $2; $1 = ""; $2 = ""; $0 = $0
    k = NR; drive = ""; back = ""
    for (i = 2; i <= 3; i++) {
      if ($i == "gnd") $i = "0"
      else if (drive == "") { drive = "drive" k; $i = drive }
      else { back = "return" k; $i = back }
    }
    for (i = 4; i <= NF; i++) if ($i == "gnd") $i = "0"
    $1 = $1 "_" k
    print $0
    bias = (back == "") ? 1.15 : 0.01
    print "vdrive" k, drive, (back == "") ? "0" : back, "dc", bias, "ac 1"
    if (back != "") print "vreturn" k, back, "0 1.15"
    devices[k] = role " " kind " " bias
  }
  END {
    print ".control"
    print "set num_threads=1"
    print "op"
    for (k = 1; k <= NR; k++) {
      split(devices[k], part, " ")
      if (part[2] == "r") { print "let value = -" part[3] "/i(vdrive" k ")"; print "echo \"filter_device " part[1] " $&value\"" }
    }
    print "ac lin 1 1meg 1meg"
    for (k = 1; k <= NR; k++) {
      split(devices[k], part, " ")
      if (part[2] == "c") { print "let value = imag(-i(vdrive" k "))/(2*pi*1e6)"; print "echo \"filter_device " part[1] " $&value\"" }
    }
    print ".endc"
    print ".end"
  }' filter_roles.txt > model_filter.sp
simulate model_filter.sp filter

# sum each role of the filter and check that all seven are there
# Resistors in series add and capacitors in parallel add, which is how each role is drawn.
read -r filter_r1 filter_c1 filter_c2 filter_r3 filter_c3 sense_r sense_c < <(awk '
  $1 == "filter_device" { sum[$2] += $3; seen[$2] = 1 }
  END {
    split("r1 c1 c2 r3 c3 sense_r sense_c", roles, " ")
    for (i = 1; i <= 7; i++) if (!seen[roles[i]] || !(sum[roles[i]] > 0)) { print "model: no value for filter element " roles[i] > "/dev/stderr"; exit 1 }
    printf "%.6g %.6g %.6g %.6g %.6g %.6g %.6g\n", sum["r1"], sum["c1"], sum["c2"], sum["r3"], sum["c3"], sum["sense_r"], sum["sense_c"]
  }' filter.log)
echo "model: filter R1 $filter_r1 ohm, C1 $filter_c1 F, C2 $filter_c2 F, R3 $filter_r3 ohm, C3 $filter_c3 F" >&2
echo "model: pump sense branch $sense_r ohm, $sense_c F" >&2
stage_done filter "$stage_start"

# Window, preset and tuning load
# A first run without the triangle gives the preset and the load within seconds, so that the runs that
# need the preset can start. The triangle run then goes beside them.
stage_start=$SECONDS
printf '.param triangle_run=0\n.csparam triangle=0\n' > window_params.spice
simulate model_window.sp window_preset
vpreset=$(figure vpreset_v window_preset.log)
tune_load=$(figure tune_load_f window_preset.log)
printf '.param triangle_run=1\n.csparam triangle=1\n' > window_params.spice
echo "model: vpreset $vpreset V, tuning load $tune_load F" >&2
stage_done preset "$stage_start"

# Divider chain delay at the loop's starting band
# The band is the one that the loop run starts in at this corner, so this run needs no oscillator rows.
# From code 12 to 16 at typical, 23 to 16 at fast and 4 to 16 at slow the fb delay moved by 0.15,
# 0.18 and 0.98 ps and the converter's by 0.2 ps at most.
case "$corner" in
  tt) divider_code=12 ;;
  slow) divider_code=3 ;;
  fast) divider_code=23 ;;
  *) echo "model: unknown corner $corner" >&2; exit 1 ;;
esac
divider_code=${LOOP_CODE:-$divider_code}

# write the bank bits, the tuning voltage and a start with every divider latch set
# A symmetric start lets each latch resolve on numerical noise. The converter's coupling capacitors
# start at the charge of the set state, because they settle with a 13 ns time constant.
{ for bit in 0 1 2 3 4; do echo ".param bit$bit=$(( (divider_code >> bit) & 1 ))"; done
  echo ".param tune=$vpreset"
  awk -v v="$vcca" -v low="$vdd" 'BEGIN {
    printf ".ic v(xoscillator.tank_p)=%.4f v(xoscillator.tank_n)=%.4f\n", v + 0.04, v - 0.04
    split("xdiv16.master xdiv8.master xdiv32.xfirst.master xdiv32.xsecond.master xdiv32.xthird.master", masters, " ")
    split("div8 div4 xdiv32.half xdiv32.quarter", outputs, " ")
    for (stage = 1; stage <= 5; stage++)
      printf ".ic v(xoscillator.%s_p)=%.4f v(xoscillator.%s_n)=%.4f\n", masters[stage], v, masters[stage], v - 0.3
    for (stage = 1; stage <= 4; stage++)
      printf ".ic v(xoscillator.%s_p)=%.4f v(xoscillator.%s_n)=%.4f\n", outputs[stage], v, outputs[stage], v - 0.3
    printf ".ic v(div32_p)=%.4f v(div32_n)=%.4f\n", v, v - 0.3
    printf ".ic v(xc2c.gate_p)=%.4f v(xc2c.gate_n)=%.4f\n", 0.8 * low + 0.15, 0.8 * low - 0.15
  }'
} > divider_params.spice

# write the pump deck's settings
printf '.csparam supply=%s\n.csparam preset=%s\n' "$vdd" "$vpreset" > pump_params.spice

# choose the block runs of the mode
# The rows take the oscillator at -40 and 125 C and the window thresholds. The phase step of the loop
# mode reads the oscillator at the corner's own temperature alone, so at slow (125 C) and fast (-40 C)
# it runs that temperature only. It needs no window thresholds, because pll_ctrl reads the window flags
# only outside a manual band, and the model refuses a file without them anywhere else.
oscillator_temperatures="-40 125"
window_run=1
if [ "$mode" = loop ]; then
  window_run=0
  for temp in -40 125; do
    if awk -v a="$corner_temp" -v b="$temp" 'BEGIN { exit !(a == b) }'; then
      oscillator_temperatures=$temp
    fi
  done
fi
echo "model: oscillator runs at $oscillator_temperatures C, window triangle $( [ "$window_run" = 1 ] && echo run || echo left out)" >&2

# Block runs
# The divider goes first, because the detector runs wait for its edge, and the detector's parts take
# the places that free up after it. In this bench every block run starts at once. Beside the loop run
# the pump currents take another place, and the oscillator runs follow the detector parts that give
# the predicted phase.
block_start=$SECONDS
start_job divider simulate model_divider.sp divider
if [ "$window_run" = 1 ]; then
  start_job window simulate model_window.sp window
fi
if [ "$mode" = model ]; then
  start_job vco_-40 run_oscillator -40
fi
start_job pump_currents simulate model_pump.sp pump_currents
if [ "$mode" = model ]; then
  start_job vco_125 run_oscillator 125
fi

# Divider edge
wait_job divider
div32_high=$(figure div32_high_v divider.log)
div32_low=$(figure div32_low_v divider.log)

# trace the last fb edge back to the tank edge that started it
# Every stage toggles on a falling edge of its input, so each step back takes the last falling crossing
# of the stage before. The divider output's plateaus and its slope at the crossing shape the drive
# of the detector run.
read -r divider_delay c2c_delay div_half sharpness < <(awk '
  NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
  {
    t = $1; samples++; sample_t[samples] = t; sample_d[samples] = $(column["divided"])
    for (s = 1; s <= 7; s++) {
      name = (s == 1) ? "tank" : (s == 2) ? "div8" : (s == 3) ? "div4" : (s == 4) ? "half" : (s == 5) ? "quarter" : (s == 6) ? "divided" : "fb_centred"
      x = $(column[name])
      if (samples > 1) {
        if (previous[s] < 0 && x >= 0) { rises[s]++; rise_at[s, rises[s]] = last_t + (t - last_t) * previous[s] / (previous[s] - x) }
        if (previous[s] >= 0 && x < 0) { falls[s]++; fall_at[s, falls[s]] = last_t + (t - last_t) * previous[s] / (previous[s] - x) }
      }
      previous[s] = x
    }
    last_t = t
  }
  function last_before(kind, s, limit,   k, found) {
    found = -1
    if (kind == "rise") { for (k = 1; k <= rises[s]; k++) if (rise_at[s, k] < limit) found = rise_at[s, k] }
    else { for (k = 1; k <= falls[s]; k++) if (fall_at[s, k] < limit) found = fall_at[s, k] }
    return found
  }
  END {
    if (rises[7] < 1) exit 1
    fb = rise_at[7, rises[7]]
    edge = last_before("rise", 6, fb)
    if (edge < 0 || fb - edge > 1e-9) exit 1
    divided = edge
    for (s = 5; s >= 1; s--) { edge = last_before("fall", s, edge); if (edge < 0) exit 1 }

    # plateaus 0.3 to 0.8 ns either side of the divider crossing, and the slope 8 ps either side
    for (k = 1; k <= samples; k++) {
      offset = sample_t[k] - divided
      if (offset > 0.3e-9 && offset < 0.8e-9) { high_sum += sample_d[k]; high_count++ }
      if (offset < -0.3e-9 && offset > -0.8e-9) { low_sum += sample_d[k]; low_count++ }
      if (offset <= -8e-12) before = k
      if (offset >= 8e-12 && !after) after = k
    }
    if (!high_count || !low_count || !before || !after) exit 1
    half = (high_sum / high_count - low_sum / low_count) / 4
    slope = (sample_d[after] - sample_d[before]) / (sample_t[after] - sample_t[before])
    sharp = slope / (2 * half * 2 * 3.14159265 * 500e6)
    if (!(half > 0) || sharp < 1) exit 1
    printf "%.6e %.6e %.5f %.4f\n", fb - edge, fb - divided, half, sharp
  }' divider.data) || { echo "model: the fb edge could not be traced back to the tank, see $work/divider.data" >&2; exit 1; }
echo "model: code $divider_code, divider delay $divider_delay s, converter $c2c_delay s" >&2
stage_done divider "$block_start"

# Detector and pump near lock
# fb comes through the real converter from a drive with the divider's measured levels and edge. Each
# part settles and then dwells at each of its points. Parts 0 and 1 sweep 12 points into the output
# held at vpreset, from the ends to 40 ps about the nulls, part 3 finds the blind time and part 6
# writes an operating point. Parts 2, 4 and 5 then read four points near the null into the loop filter
# with its zero node at vpreset, 0.555 and 1.745 V, centred on the null of the held sweep. The parts of
# each group run side by side.
div_centre=$(awk -v h="$div32_high" -v l="$div32_low" 'BEGIN { printf "%.5f", (h + l) / 2 }')
outer_low=0.555
outer_high=1.745

# write one part's deck, at a voltage, with its shifts about a centre, and into the filter or not
# A point into the held output dwells 12 ns, since these points lie 40 ps or more from the null and
# only shape the curve. The held points after the longest steps drifted by up to 1.8 fC a cycle at fast,
# against 2 fC allowed. A part into the filter settles 120 ns and then takes six steps of 36 ns, of
# which it reads the last four, because the pump's sense node follows out's mean with about 45 ns at
# slow and its servos follow over about 100 ns. At slow its slopes lay within 2.5% of a copy that
# settled 200 ns and held each point 150 ns.
detector_part() {
  local part=$1 hold=$2 centre=$3 filter_load=$4 settle=20 dwell=12
  if [ "$filter_load" = 1 ]; then
    settle=120
    dwell=36
  fi
  { echo ".param div_centre=$div_centre div_half=$div_half sharp=$sharpness c2c_delay=$c2c_delay hold=$hold settle=${settle}n dwell=${dwell}n"
    echo ".param part=$part centre=$centre filter_load=$filter_load tune_load=$tune_load"
    echo ".csparam supply=$vdd"
    echo ".csparam settle=${settle}e-9"
    echo ".csparam dwell=${dwell}e-9"
    echo ".csparam c2c_delay=$c2c_delay"
    echo ".csparam part=$part"
    echo ".csparam filter_load=$filter_load"
    echo ".csparam stored_zero=$filter_c1"
    echo ".csparam stored_in=$stored_in"
    echo ".csparam stored_tune=$stored_tune"
    if [ "$part" != 6 ]; then
      cat detector_nodeset.spice
    fi
  } > "detector_${part}_params.spice"
  deck_copy model_detector.sp detector_params.spice "detector_${part}_params.spice" "detector_$part.sp"
}

# capacitance on the filter input and on vtune, with their wires, for the charge stored there
stored_in=$(awk -v c2="$filter_c2" 'BEGIN { printf "%.6g", c2 + 10e-15 }')
stored_tune=$(awk -v c3="$filter_c3" -v load="$tune_load" 'BEGIN { printf "%.6g", c3 + load + 15e-15 }')

# write the operating point first, since every other part starts its solution from it
# Parts 0, 1 and 3 have the same circuit and sources at time 0 as part 6. From its operating point the
# nine trials of the blind-time search gave the same outcomes in 26 s in place of 40 at typical.
detector_part 6 "$vpreset" 0 0
start_job detector_6 simulate detector_6.sp detector_6
wait_job detector_6
[ -s detector_start_nodes.txt ] || { echo "model: the detector's start run wrote no operating point, see $work/detector_6.log" >&2; exit 1; }
awk '$1 == ".ic" { if ($0 ~ /nan/) bad = 1; sub(/^\.ic/, ".nodeset"); print; n++ } END { exit bad || n == 0 }' \
  detector_start_nodes.txt > detector_nodeset.spice || {
  echo "model: the detector's start operating point is incomplete, see $work/detector_start_nodes.txt" >&2; exit 1; }
for part in 0 1 3; do
  detector_part "$part" "$vpreset" 0 0
done
for part in 0 1; do
  start_job "detector_$part" simulate "detector_$part.sp" "detector_$part"
done
start_job detector_3 simulate detector_3.sp detector_3

# read the charge against phase over the points of one voltage, and find the null
# Every point must have been read. The points are sorted by phase and the charge must rise with phase.
# With fit set, a line through the points within 20 ps of the zero crossing gives the gain and the
# null. Without it, the held sweep's pair of points about the zero crossing gives the null by a straight
# line, which on the earlier 18-point sweeps lay within 2.1 ps of the fitted null. The mean of out must
# lie within 0.2 V of the voltage, which a filter whose zero node is not held would leave.
charge_curve() {
  local volts=$1 expected=$2 fit=$3
  shift 3
  cat "$@" | awk -v volts="$volts" -v expected="$expected" -v fit="$fit" '
  function fail(message) { print "model: " message " at " volts " V" > "/dev/stderr"; failed = 1 }
  $1 == "detector_point" && NF == 7 {
    for (i = 2; i <= 7; i++) if ($i != $i + 0) bad = 1
    if ($6 > 1e-9 || $6 < -1e-9) bad = 1
    n++; phase[n] = $2; charge[n] = $3; drift[n] = $4; overlap[n] = $5; shift[n] = $6
    d = $7 - volts; if (d < 0) d = -d
    if (d > worst_level) worst_level = d
  }
  END {
    if (bad) { fail("a detector point holds a field that is not a number, or a shift that was not read"); exit 1 }
    if (n != expected) { fail("the detector runs gave " n " of " expected " points"); exit 1 }
    if (worst_level > 0.2) { fail(sprintf("the mean of out lay %.1f mV from the voltage", worst_level * 1e3)); exit 1 }
    for (i = 2; i <= n; i++) for (j = i; j > 1 && phase[j - 1] > phase[j]; j--) {
      t = phase[j]; phase[j] = phase[j - 1]; phase[j - 1] = t
      t = charge[j]; charge[j] = charge[j - 1]; charge[j - 1] = t
      t = drift[j]; drift[j] = drift[j - 1]; drift[j - 1] = t
      t = overlap[j]; overlap[j] = overlap[j - 1]; overlap[j - 1] = t
      t = shift[j]; shift[j] = shift[j - 1]; shift[j - 1] = t
    }

    # rise with phase, and the pair that brackets zero charge
    pair = 0
    for (k = 1; k < n; k++) {
      if (charge[k + 1] <= charge[k]) fail(sprintf("the net charge does not rise with a later fb at %.2f ps", phase[k + 1] * 1e12))
      if (charge[k] < 0 && charge[k + 1] >= 0) pair = k
    }
    if (!pair) { fail("no pair of detector points brackets zero net charge"); exit 1 }
    estimate = phase[pair] - charge[pair] * (phase[pair + 1] - phase[pair]) / (charge[pair + 1] - charge[pair])
    near_overlap = overlap[pair]
    if ((charge[pair + 1] < 0 ? -charge[pair + 1] : charge[pair + 1]) < (charge[pair] < 0 ? -charge[pair] : charge[pair])) near_overlap = overlap[pair + 1]

    worst_drift = 0
    for (k = 1; k <= n; k++) { d = drift[k] < 0 ? -drift[k] : drift[k]; if (d > worst_drift) worst_drift = d }
    if (!fit) {
      if (failed) exit 1
      lead = (phase[pair] - shift[pair] + phase[pair + 1] - shift[pair + 1]) / 2
      printf "model: at %s V, null %.3f ps between the held points, largest drift %.3f fC, mean of out within %.1f mV\n", volts, estimate * 1e12, worst_drift * 1e15, worst_level * 1e3 > "/dev/stderr"
      for (k = 1; k <= n; k++) printf "pump_charge %s %.6e %.6e\n", volts, phase[k], charge[k]
      printf "pump_offset_s = %.6e\npump_drift_c = %.6e\nnull_shift_s = %.6e\n", estimate, worst_drift, estimate - lead
      exit 0
    }

    # line through the points near the null
    used = 0; sum_phase = 0; sum_charge = 0; sum_lead = 0
    for (k = 1; k <= n; k++) {
      d = phase[k] - estimate
      near[k] = (d <= 20e-12 && d >= -20e-12)
      if (near[k]) { used++; sum_phase += phase[k]; sum_charge += charge[k]; sum_lead += phase[k] - shift[k] }
    }
    if (used < 3) { fail("fewer than three detector points lie near the null"); exit 1 }
    mean_phase = sum_phase / used; mean_charge = sum_charge / used
    spread = 0; covariance = 0
    for (k = 1; k <= n; k++) if (near[k]) {
      spread += (phase[k] - mean_phase) ^ 2; covariance += (phase[k] - mean_phase) * (charge[k] - mean_charge) }
    slope = (spread > 0) ? covariance / spread : 0
    if (!(slope > 0)) { fail("the net charge does not rise with a later fb near the null"); exit 1 }
    null = mean_phase - mean_charge / slope
    residual = 0
    for (k = 1; k <= n; k++) {
      r = charge[k] - mean_charge - slope * (phase[k] - mean_phase); if (r < 0) r = -r
      if (near[k] && r > residual) residual = r
    }
    if (failed) exit 1
    printf "model: at %s V, %d detector points near the null, slope %.3f uA, null %.3f ps, largest residual %.3f fC\n", volts, used, slope * 1e6, null * 1e12, residual * 1e15 > "/dev/stderr"
    printf "model: at %s V, largest drift %.3f fC a cycle from the first half of a window to the second\n", volts, worst_drift * 1e15 > "/dev/stderr"
    printf "model: at %s V, the mean of out within %.1f mV of the voltage\n", volts, worst_level * 1e3 > "/dev/stderr"
    for (k = 1; k <= n; k++) printf "pump_charge %s %.6e %.6e\n", volts, phase[k], charge[k]
    printf "pump_gain_a = %.6e\npump_offset_s = %.6e\npump_drift_c = %.6e\npfd_overlap_s = %.6e\n", slope, null, worst_drift, near_overlap
    printf "null_shift_s = %.6e\n", null - sum_lead / used
  }'
}

# hold the points to a settled pump: 2 fC a cycle from the first half of each window to the second
# The per-cycle charge alternates by about 0.4 fC near the null with the time steps, which the halves of
# two cycles each average out.
check_drift() {
  local drift=$1 volts=$2
  if awk -v d="$drift" 'BEGIN { exit !(d > 2e-15 || d < -2e-15) }'; then
    echo "model: the net charge of a point at $volts V still moved by $drift C a cycle at the end of its dwell" >&2
    exit 1
  fi
}

# merge the held sweep's rows with the filter part's rows at the same voltage
# The held rows within 5 ps of the filter rows' span are left out, and the merged curve must still rise.
merge_curve() {
  local held=$1 filtered=$2
  awk 'FNR == NR { if ($1 == "pump_charge") { held_phase[++held_count] = $3; held_line[held_count] = $0 }; next }
    $1 == "pump_charge" {
      rows[++count] = $0
      if (first == "" || $3 < first) first = $3
      if (last == "" || $3 > last) last = $3
    }
    END {
      if (held_count == 0 || count == 0) { print "model: a curve to merge has no rows" > "/dev/stderr"; exit 1 }
      for (k = 1; k <= held_count; k++) if (held_phase[k] < first - 5e-12 || held_phase[k] > last + 5e-12) print held_line[k]
      for (k = 1; k <= count; k++) print rows[k]
    }' "$held" "$filtered" | sort -k3,3g | awk '
    { if (NR > 1 && !($4 > charge)) { printf "model: the merged curve at %s V does not rise at %.2f ps\n", $2, $3 * 1e12 > "/dev/stderr"; bad = 1 }
      charge = $4; print }
    END { exit bad }'
}

# Held sweep at vpreset
for part in 0 1; do
  wait_job "detector_$part"
done
charge_curve "$vpreset" 12 0 detector_0.log detector_1.log > detector_held_figures.txt || {
  echo "model: the held detector points do not give a charge curve, see $work/detector_[01].log" >&2; exit 1; }
check_drift "$(figure pump_drift_c detector_held_figures.txt)" "$vpreset"
null_shift=$(figure null_shift_s detector_held_figures.txt)

# Near the null into the loop filter
# At slow the operating point into 1.745 V did not converge on its own, so these parts start their
# solution from part 6's at vpreset. The null into the filter lay within 7.2 ps of the held null at
# each corner and voltage, and four points 10 ps apart keep three within 20 ps of a null up to 14 ps away.
detector_part 2 "$vpreset" "$null_shift" 1
detector_part 4 "$outer_low" "$null_shift" 1
detector_part 5 "$outer_high" "$null_shift" 1
for part in 2 4 5; do
  start_job "detector_$part" simulate "detector_$part.sp" "detector_$part"
done

# the oscillator runs of the loop mode follow, so that the filter part at vpreset starts first
if [ "$mode" = loop ]; then
  for temp in $oscillator_temperatures; do
    start_job "vco_$temp" run_oscillator "$temp"
  done
fi

wait_job detector_2
charge_curve "$vpreset" 4 1 detector_2.log > detector_figures.txt || {
  echo "model: the detector points into the filter at $vpreset V do not give a charge curve, see $work/detector_2.log" >&2; exit 1; }
pump_gain=$(figure pump_gain_a detector_figures.txt)
pump_offset=$(figure pump_offset_s detector_figures.txt)
pump_drift=$(figure pump_drift_c detector_figures.txt)
pfd_overlap=$(figure pfd_overlap_s detector_figures.txt)
check_drift "$pump_drift" "$vpreset"

# hand the predicted settled phase to the loop run at once
# loop.sh places its ten-cycle runs at this phase while its settling run goes, so the file is written
# whole under another name and then renamed.
if [ "$mode" = loop ]; then
  awk -v offset="$pump_offset" 'BEGIN { printf "pump_offset_ps = %.4f\n", offset * 1e12 }' > "$run/predicted_offset.txt.part"
  mv "$run/predicted_offset.txt.part" "$run/predicted_offset.txt"
  echo "model: wrote $run/predicted_offset.txt" >&2
fi

# keep the charge curve after the prediction
# loop.sh takes a curve that comes without a prediction as a failed detector stage. The rows far from
# the null come from the held sweep and the rows near it from the filter part. The model blends the
# curves by the voltage of its own filter input and adds R1 times the mean current there itself, so a
# row far from the null is read with out's mean at vpreset. Into the filter with its zero node held,
# out's mean would stand up to 0.5 V away at the ends of the sweep.
merge_curve detector_held_figures.txt detector_figures.txt > vpreset_charge.txt || {
  echo "model: the held and filter curves at $vpreset V do not join, see $work/detector_held_figures.txt and detector_figures.txt" >&2; exit 1; }
cp vpreset_charge.txt pump_charge.txt

: > pump_gain.txt
echo "pump_gain $vpreset $pump_gain" >> pump_gain.txt
for part in 4 5; do
  wait_job "detector_$part"
  volts=$( [ "$part" = 4 ] && echo "$outer_low" || echo "$outer_high" )
  charge_curve "$volts" 4 1 "detector_$part.log" > "detector_${part}_figures.txt" || {
    echo "model: the detector points at $volts V do not give a charge curve, see $work/detector_$part.log" >&2; exit 1; }
  check_drift "$(figure pump_drift_c "detector_${part}_figures.txt")" "$volts"
  grep '^pump_charge ' "detector_${part}_figures.txt" >> pump_charge.txt
  echo "pump_gain $volts $(figure pump_gain_a "detector_${part}_figures.txt")" >> pump_gain.txt
  echo "model: null at $volts V $(figure pump_offset_s "detector_${part}_figures.txt") s" >&2
done

# order the curves by voltage, each curve's rows kept together
sort -k2,2g -k3,3g pump_charge.txt > pump_charge_sorted.txt
sort -k2,2g pump_gain.txt > pump_gain_sorted.txt

# blind time
wait_job detector_3
if ! grep -q '^pfd_blind_s = ' detector_3.log; then
  grep '^detector: ' detector_3.log >&2 || true
  echo "model: the blind-time search gave no bracketed edge, see $work/detector_3.log" >&2
  exit 1
fi
pfd_blind=$(figure pfd_blind_s detector_3.log)
echo "model: pump gain $pump_gain A, offset $pump_offset s, overlap $pfd_overlap s, blind $pfd_blind s" >&2
stage_done detector "$block_start"

# Window thresholds
if [ "$window_run" = 1 ]; then
  wait_job window
  window_high=$(figure window_high_v window.log)
  window_high_release=$(figure window_high_release_v window.log)
  window_low=$(figure window_low_v window.log)
  window_low_release=$(figure window_low_release_v window.log)
  window_hysteresis=$(awk -v hs="$window_high" -v hc="$window_high_release" -v ls="$window_low" -v lc="$window_low_release" \
    'BEGIN { printf "%.6g", ((hs - hc) + (lc - ls)) / 2 }')
  echo "model: window $window_low to $window_high V, hysteresis $window_hysteresis V" >&2
fi

# Pump currents
# The pump's settling near lock is held by the detector points' drift check above. The duty points are
# not run, because the model does not use them and the pump_duty bench measures them at every corner.
wait_job pump_currents
grep '^pump_current ' pump_currents.log > pump_current.txt || true
[ "$(wc -l < pump_current.txt)" -eq 18 ] || { echo "model: the pump run gave $(wc -l < pump_current.txt) of 18 current points" >&2; exit 1; }
awk -v v="$vpreset" '
  { d = $2 - v; if (d < 0) d = -d; if (best == "" || d < best) { best = d; up = $3; down = $4 } }
  END { if (!(up > 30e-6 && down > 30e-6)) { print "model: the pump gives " up " A up and " down " A down with static inputs near " v " V" > "/dev/stderr"; exit 1 } }' pump_current.txt

# Trim ratios
# Each code's current is the mean of the up current alone and the down current, read as the up current
# less the net current with both sources on, at vpreset. The model scales its pump by the ratio to code 0.
grep '^pump_trim_current ' pump_currents.log > pump_trim_current.txt || true
awk '
  function fail(message) { print "model: " message > "/dev/stderr"; failed = 1; exit 1 }
  NF != 4 || $2 != $2 + 0 || $3 != $3 + 0 || $4 != $4 + 0 { fail("a trim current line is garbled: " $0) }
  { if (($2 in current) || $2 < 0 || $2 > 3 || $2 != int($2)) fail("trim code " $2 " is out of range or repeated")
    if (!($3 > 30e-6 && $4 > 30e-6)) fail("trim code " $2 " gives " $3 " A up and " $4 " A down at vpreset")
    current[$2] = ($3 + $4) / 2; up[$2] = $3; down[$2] = $4 }
  END {
    if (failed) exit 1
    for (code = 0; code < 4; code++) if (!(code in current)) fail("the pump run gave no current for trim code " code)
    for (code = 0; code < 4; code++) {
      printf "model: trim code %d, up %.2f uA, down %.2f uA, ratio %.4f\n", code, up[code] * 1e6, down[code] * 1e6, current[code] / current[0] > "/dev/stderr"
      printf "pump_trim %d %.6f\n", code, (code == 0) ? 1 : current[code] / current[0]
    }
  }' pump_trim_current.txt > pump_trim.txt || { echo "model: the trim currents are incomplete, see $work/pump_currents.log" >&2; exit 1; }

# Collect the oscillator rows
# The rows at -40 and 125 C are all that the model takes, a straight line in temperature between them.
# At 27 C that line missed the direct rows by 6.1, 4.2 and 8.1 MHz at typical, slow and fast. The
# phase step of the loop mode runs on these rows too, so that it checks the oscillator of the rows.
: > vco_rows.txt
vco_files=()
for temp in $oscillator_temperatures; do
  wait_job "vco_$temp"
  grep '^vco ' "vco_${temp}.txt" >> vco_rows.txt
  vco_files+=("vco_${temp}.txt")
done
derive_error=$(awk '$1 == "derive_error" && $3 > worst { worst = $3 } END { printf "%.3f", worst }' "${vco_files[@]}")
echo "model: worst derivation error $derive_error MHz" >&2
if awk -v e="$derive_error" 'BEGIN { exit !(e > 15) }'; then
  echo "model: the derived codes miss the direct runs by $derive_error MHz, more than 15" >&2
  exit 1
fi
[ "${#job_name[@]}" -eq 0 ] || { echo "model: ${#job_name[@]} block runs still going" >&2; exit 1; }
stage_done blocks "$block_start"

# Wait for the loop run
if [ "$mode" = loop ]; then
  echo "model: block runs done after $((SECONDS - bench_start)) s, waiting for the loop run" >&2
  loop_status=0
  wait "$loop_pid" || loop_status=$?
  loop_pid=
  if [ "$loop_status" -ne 0 ] || [ "$(cat loop_status.txt 2>/dev/null)" != 0 ]; then
    echo "model: the loop run failed, see its messages above" >&2
    exit 1
  fi
  cat "$work/loop_figures.txt"
  [ -s "$run/fit_points.txt" ] || { echo "model: the loop run left no fit_points.txt" >&2; exit 1; }
  [ -s "$run/step_start.txt" ] || { echo "model: the loop run left no step_start.txt" >&2; exit 1; }

  # check the fits, which chose the step's band, though the step runs on the rows' oscillator
  awk 'NF == 0 || /^#/ { next } $1 == "vco" && NF == 5 && $4 == $4 + 0 && $5 > 0 { next } { bad = 1 } END { exit bad }' \
    "$run/fit_points.txt" || { echo "model: fit_points.txt holds a line that is not a vco row" >&2; exit 1; }
  stage_done loop "$loop_start"
fi

# Parameter file
{ echo "# pll16g loop model parameters at corner $corner, written by benches/model.sh ($mode run)"
  echo "corner $corner"
  echo "temperature_c $corner_temp"
  echo "filter_r1_ohm $filter_r1"
  echo "filter_c1_f $filter_c1"
  echo "filter_c2_f $filter_c2"
  echo "filter_r3_ohm $filter_r3"
  echo "filter_c3_f $filter_c3"
  echo "pump_sense_r_ohm $sense_r"
  echo "pump_sense_c_f $sense_c"
  echo "tune_load_f $tune_load"
  cat vco_rows.txt
  awk '{ print "pump_current", $2, $3, $4 }' pump_current.txt
  cat pump_charge_sorted.txt
  cat pump_gain_sorted.txt
  cat pump_trim.txt
  echo "pump_gain_a $pump_gain"
  echo "pump_offset_s $pump_offset"
  echo "pfd_overlap_s $pfd_overlap"
  echo "pfd_blind_s $pfd_blind"
  echo "divider_delay_s $divider_delay"
  echo "vpreset_v $vpreset"
  if [ "$window_run" = 1 ]; then
    echo "window_low_v $window_low"
    echo "window_high_v $window_high"
    echo "window_hysteresis_v $window_hysteresis"
  fi
  echo "vtune_min_v 0.3"
  echo "vtune_max_v 2.0"
} > "$params"
echo "model: wrote $params" >&2

# Block figures
awk -v r1="$filter_r1" -v c1="$filter_c1" -v c2="$filter_c2" -v r3="$filter_r3" -v c3="$filter_c3" -v load="$tune_load" \
  -v sense_r="$sense_r" -v sense_c="$sense_c" \
  -v gain="$pump_gain" -v offset="$pump_offset" -v drift="$pump_drift" 'BEGIN {
  printf "filter_r1_kohm = %.4f\nfilter_c1_pf = %.4f\nfilter_c2_pf = %.4f\nfilter_r3_kohm = %.4f\nfilter_c3_pf = %.4f\n", r1 / 1e3, c1 * 1e12, c2 * 1e12, r3 / 1e3, c3 * 1e12
  printf "pump_sense_r_kohm = %.4f\npump_sense_c_pf = %.4f\n", sense_r / 1e3, sense_c * 1e12
  printf "tune_load_pf = %.4f\n", load * 1e12
  printf "pump_gain_ua = %.2f\npump_offset_ps = %.2f\npump_drift_fc = %.3f\n", gain * 1e6, offset * 1e12, drift * 1e15
}'
awk -v low="$outer_low" -v high="$outer_high" '{ name = ($2 == low) ? "low" : ($2 == high) ? "high" : "" }
  name != "" { printf "pump_gain_%s_ua = %.2f\n", name, $3 * 1e6 }' pump_gain_sorted.txt
awk '$2 > 0 { printf "pump_trim_%d_ratio = %.4f\n", $2, $3 }' pump_trim.txt
awk -v overlap="$pfd_overlap" -v blind="$pfd_blind" -v divider="$divider_delay" -v c2c="$c2c_delay" -v preset="$vpreset" 'BEGIN {
  printf "pfd_overlap_ps = %.1f\npfd_blind_ps = %.1f\ndivider_delay_ps = %.1f\nc2c_delay_ps = %.1f\n", overlap * 1e12, blind * 1e12, divider * 1e12, c2c * 1e12
  printf "vpreset_v = %.4f\n", preset
}'
if [ "$window_run" = 1 ]; then
  awk -v low="$window_low" -v high="$window_high" -v hysteresis="$window_hysteresis" 'BEGIN {
    printf "window_low_v = %.4f\nwindow_high_v = %.4f\nwindow_hysteresis_mv = %.2f\n", low, high, hysteresis * 1e3
  }'
fi

# Loop model rows
echo "derive_error_mhz = $derive_error"
if [ "$mode" = model ]; then
  echo "divider_code = $divider_code"
  stage_start=$SECONDS
  "$model" "$params" rows > model_rows.txt || { echo "model: pllmodel rows failed on $params" >&2; exit 1; }
  grep -E '^[A-Za-z0-9_]+ = ' model_rows.txt || { echo "model: pllmodel rows printed no figures" >&2; exit 1; }
  stage_done rows "$stage_start"
  bench_done
  exit 0
fi

# Phase step on the model against the settling run
# step_start.txt holds one "name value" line for each item of the settling run's start. The model
# runs as long after its first reference edge as the settling run's comparisons do, and pllmeas
# takes the same figures from both tables. The model starts as far above its own 16.0 GHz point as
# the settling run starts above the fit's, so that a few MHz between the rows and the fit, which
# would add a frequency step of their own, leave the comparison to the loop's response.
stage_start=$SECONDS
[ -s "$run/settle_phase.txt" ] || { echo "model: the loop run left no settle_phase.txt" >&2; exit 1; }
read -r step_code step_vtune step_lock step_lag < <(awk '
  /^#/ || NF == 0 { next }
  { value[$1] = $2 }
  END {
    split("code vtune_v lock_vtune_v lag_ps", keys, " ")
    for (i = 1; i <= 4; i++) {
      if (!(keys[i] in value) || value[keys[i]] != value[keys[i]] + 0) { print "model: step_start.txt has no number for " keys[i] > "/dev/stderr"; exit 1 }
      printf "%s%s", value[keys[i]], (i < 4 ? " " : "\n")
    }
  }' "$run/step_start.txt")
step_above=$(awk -v v="$step_vtune" -v lock="$step_lock" 'BEGIN { printf "%.5f", v - lock }')
awk -v code="$step_code" '$3 == code { n++ } END { exit !(n >= 2) }' "$run/fit_points.txt" || {
  echo "model: the loop run's fits hold fewer than two points of code $step_code" >&2; exit 1; }
awk -v code="$step_code" '$3 == code { n++ } END { exit !(n >= 2) }' vco_rows.txt || {
  echo "model: the oscillator rows hold fewer than two points of code $step_code" >&2; exit 1; }
step_stop=$(awk '!/^#/ && $1 != "time_ns" { last = $1 } END { if (last == "") exit 1; printf "%.4f", last + 1 }' "$run/settle_phase.txt") || {
  echo "model: settle_phase.txt holds no comparisons" >&2; exit 1; }
"$model" "$params" step --code "$step_code" --above-lock "$step_above" --lag-ps "$step_lag" --stop-ns "$step_stop" \
  --out step_model.txt > step_run.txt || { echo "model: pllmodel step failed on $params" >&2; exit 1; }
model_lock=$(figure lock_vtune_v step_run.txt)
echo "model: code $step_code reaches 16.0 GHz at $model_lock V on the rows and at $step_lock V on the fit" >&2
awk -v rows="$model_lock" -v fit="$step_lock" 'BEGIN { printf "lock_vtune_rows_v = %.4f\nlock_vtune_fit_v = %.4f\n", rows, fit }'
"$meas" compare "$run/settle_phase.txt" step_model.txt > step_compare.txt || {
  echo "model: the step responses could not be compared, see the pllmeas message above" >&2; exit 1; }
grep -E '^step_error_pct = ' step_compare.txt > /dev/null || { echo "model: pllmeas compare printed no step_error_pct" >&2; exit 1; }
cat step_compare.txt
stage_done step "$stage_start"
bench_done
