#!/usr/bin/env bash
# pll16g closed-loop run
set -euo pipefail
shopt -s inherit_errexit

bench_start=$SECONDS
root=$(pwd)
meas="$root/build/bin/pllmeas"
run="${SIGNOFF_DIR:?run under signoff, which sets SIGNOFF_DIR}"
vdd="${SIGNOFF_VDD:?}"
vcca="${SIGNOFF_VCCA:?}"
corner="${SIGNOFF_CORNER:?}"
temperature="${SIGNOFF_TEMP:?}"
mode="${LOOP_MODE:-signoff}"
jobs="${LOOP_JOBS:-3}"
threshold=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')

[ -x "$meas" ] || { echo "loop: $meas is missing, run make first" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "loop: ngspice is not installed" >&2; exit 1; }
case "$mode" in
  signoff|step|full) ;;
  *) echo "loop: unknown LOOP_MODE $mode (signoff, step or full)" >&2; exit 1 ;;
esac
case "$jobs" in
  1|2|3) ;;
  *) echo "loop: LOOP_JOBS $jobs is not 1, 2 or 3" >&2; exit 1 ;;
esac

# stage the decks and their includes in the run folder
cd "$run"
sed "s|\$PDK_ROOT/\$PDK|$PDK_ROOT/ihp-sg13g2|g" "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" > .spiceinit
[ "${SIGNOFF_HEADER:?}" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice
[ "${SIGNOFF_NETLIST:?}" -ef cells.spice ] || cp "$SIGNOFF_NETLIST" cells.spice
cp "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" stdcells.spice
cp "$root/circuits/pll16g.sp" "$root/benches/loop.sp" "$root/benches/loop_fit.sp" "$root/benches/loop_settle.sp" .
rm -f fit_points.txt step_start.txt settle_phase.txt ./*.pid

# stop every simulation that this script started and that still runs
stop_simulations() {
  local file pid
  for file in ./*.pid; do
    pid=$(cat "$file" 2>/dev/null) || continue
    kill "$pid" 2>/dev/null || true
    rm -f "$file"
  done
}
# stop the simulations and print the bench's time on the way out
# times runs in this shell and not in a pipe, because a subshell sees only its own children.
finish() {
  local pid cpu
  for pid in $(jobs -p); do
    kill "$pid" 2>/dev/null || true
  done
  stop_simulations
  times > loop_times.txt
  cpu=$(awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, "m"); sum += part[1] * 60 + part[2] } printf "%.0f", sum }' loop_times.txt)
  echo "loop: bench took $((SECONDS - bench_start)) s, and its runs $cpu s of processor time" >&2
}
trap finish EXIT

# starting band and a vtune about 20 mV under its 16.0 GHz point for each corner, from the last fits
# The first round's outer points are kept only if the low one lies 0.19 V under the estimate from the
# middle point, so a guess above the lock point costs a second round and a second settled run.
case "$corner" in
  tt) code=12; v_guess=1.0250 ;;
  slow) code=3; v_guess=0.9150 ;;
  fast) code=23; v_guess=0.9400 ;;
  *) echo "loop: unknown corner $corner" >&2; exit 1 ;;
esac
if [ -n "${LOOP_CODE:-}" ]; then
  code=$LOOP_CODE
  v_guess=1.15
fi

kvco_nominal=0.16

# write the bank bits of the code before and after the step
bank_params() {
  local code=$1 step_code=$2
  for bit in 0 1 2 3 4; do
    echo ".param bit$bit=$(( (code >> bit) & 1 )) step$bit=$(( (step_code >> bit) & 1 ))"
  done
}

# start the tank with a kick and every divider latch in a set state
# A symmetric start lets each latch resolve on numerical noise, so two runs that differ only in the
# reference could start fb 1 ns apart. The converter's coupling capacitors start at the charge that
# the set output state gives in steady state, because they settle with a 13 ns time constant.
oscillator_ic() {
  local oscillator=$1 output=$2 converter=$3
  awk -v v="$vcca" -v low="$vdd" -v p="$oscillator" -v out="$output" -v c2c="$converter" 'BEGIN {
    printf ".ic v(%s.tank_p)=%.4f v(%s.tank_n)=%.4f\n", p, v + 0.04, p, v - 0.04
    split("xdiv16.master xdiv8.master xdiv32.xfirst.master xdiv32.xsecond.master xdiv32.xthird.master", masters, " ")
    split("div8 div4 xdiv32.half xdiv32.quarter", outputs, " ")
    for (stage = 1; stage <= 5; stage++)
      printf ".ic v(%s.%s_p)=%.4f v(%s.%s_n)=%.4f\n", p, masters[stage], v, p, masters[stage], v - 0.3
    for (stage = 1; stage <= 4; stage++)
      printf ".ic v(%s.%s_p)=%.4f v(%s.%s_n)=%.4f\n", p, outputs[stage], v, p, outputs[stage], v - 0.3
    printf ".ic v(%s_p)=%.4f v(%s_n)=%.4f\n", out, v, out, v - 0.3
    printf ".ic v(%s.gate_p)=%.4f v(%s.gate_n)=%.4f\n", c2c, 0.8 * low + 0.15, c2c, 0.8 * low - 0.15
  }'
}

# start the detector as just after a reset, with both outputs low
# Its hold nodes float while the clocks are low, so the operating point may leave one of them in the
# fired state. Holding only the outputs low let up rise again as soon as the transient started, which
# gave a 2.7 ns up pulse before the first fb edge. Both hold nodes start high and both arm nodes low,
# and each arm precharges once its clock is low.
detector_ic() {
  local block=$1
  echo ".ic v($block.up)=0 v($block.dn)=0 v($block.up_n)=$vdd v($block.dn_n)=$vdd"
  echo ".ic v($block.xpfd.ref_hold)=$vdd v($block.xpfd.fb_hold)=$vdd v($block.xpfd.ref_arm)=0 v($block.xpfd.fb_arm)=0"
}

# run one deck and keep its log, and its data if it writes any, under a name
# A deck run in a folder of its own can run beside another, since every deck writes loop.data.
simulate() {
  local deck=$1 name=$2 folder=${3:-.}
  echo "loop: $name run at $corner" >&2
  local start=$SECONDS status=0
  rm -f "$folder/loop.data"
  (cd "$folder" && exec ngspice -b "$deck") > "$name.log" 2>&1 &
  echo $! > "$name.pid"
  wait $! || status=$?
  rm -f "$name.pid"
  if [ "$status" -ne 0 ]; then
    echo "loop: ngspice failed in the $name run, see $run/$name.log" >&2
    exit 1
  fi

  if grep -qE "^Error|[Tt]imestep too small|simulation\(s\) aborted|^(settle|fit): .*failed" "$name.log"; then
    echo "loop: ngspice reported an error in the $name run, see $run/$name.log" >&2
    exit 1
  fi

  # allow one interruption for each pause that the deck reports
  local interruptions pauses
  interruptions=$(grep -c "[Ss]imulation interrupted" "$name.log" || true)
  pauses=$(grep -cE "^(settle|fit): paused at" "$name.log" || true)
  if [ "$interruptions" -gt "$pauses" ]; then
    echo "loop: ngspice interrupted the $name run, see $run/$name.log" >&2
    exit 1
  fi
  [ ! -e "$folder/loop.data" ] || mv "$folder/loop.data" "$name.data"

  # report the run's time points and Newton iterations
  local counts
  counts=$(awk '$1 == "Transient" && $3 == "=" && $2 == "timepoints" { points = $4 }
    $1 == "Transient" && $3 == "=" && $2 == "iterations" { iterations = $4 }
    END { if (points != "" && iterations != "") printf ", %d time points and %d iterations", points, iterations }' "$name.log")
  echo "loop: $name run took $((SECONDS - start)) s$counts" >&2
}

# run decks side by side, at most together_jobs at once, and stop all of them at the first failure
# Each run is given as deck:name or deck:name:folder, and runs in the folder of its name by default.
together_jobs=$jobs
simulate_together() {
  local item deck name folder running=0 finished
  wait_one() {
    if ! wait -n; then
      echo "loop: stopping the other runs after a failure" >&2
      stop_simulations
      wait || true
      exit 1
    fi
  }
  for item in "$@"; do
    if [ "$running" -ge "$together_jobs" ]; then
      wait_one
      running=$((running - 1))
    fi
    IFS=: read -r deck name folder <<< "$item"
    simulate "$deck" "$name" "${folder:-$name}" &
    running=$((running + 1))
  done
  for ((finished = 0; finished < running; finished++)); do
    wait_one
  done
}

# stage the transistor decks in folders of their own
stage_folder() {
  local folder file
  for folder in "$@"; do
    mkdir -p "$folder"
    for file in .spiceinit header.spice cells.spice stdcells.spice pll16g.sp loop.sp loop_fit.sp; do
      ln -sf "../$file" "$folder/$file"
    done
  done
}

# read one figure that ngspice or pllmeas printed as "name = number"
figure() {
  awk -v key="$1" '$1 == key && $2 == "=" { value = $3; found = 1 } END { if (!found) exit 1; print value }'
}

# write the parameters of an oscillator fit at one code and tuning voltage into a folder
fit_params() {
  local code=$1 vtune=$2 folder=$3
  { bank_params "$code" "$code"; echo ".param fit_vtune=$vtune fit_stop=5.7n settle_from=0 snapshot_lead=0"
    oscillator_ic xoscillator div32 xc2c
  } > "$folder/fit_params.spice"
}

# write the parameters of the settled run, which runs for settled_ns and then stops ahead of an fb edge
# The converter's coupling capacitors settle with a 13 ns time constant and slow the fb edges by 1 to
# 13 ps a cycle in the first cycles of a kicked start. From 16 ns the drift is under 0.45 ps a cycle.
# The snapshot leads the fb edge by more than the converter's delay (330 ps at slow), so that the
# cycle table finds the divider crossing of the first fb edge inside the run.
settled_ns=16
snapshot_lead_ns=0.55
settled_params() {
  local code=$1 vtune=$2 folder=$3
  { bank_params "$code" "$code"
    echo ".param fit_vtune=$vtune fit_stop=$((settled_ns + 5))n settle_from=${settled_ns}n snapshot_lead=${snapshot_lead_ns}n"
    oscillator_ic xoscillator div32 xc2c
  } > "$folder/fit_params.spice"
}

# note a fit run's point in fit_early.txt and print its frequency in GHz
# The points are read from 1.5 to 5.7 ns of a kicked start and go to fit_points.txt only once the
# settled run has given the correction for the oscillator's slower settled frequency.
fit_record() {
  local code=$1 vtune=$2 name=$3 frequency
  frequency=$(figure freq_ghz < "$name.log") || { echo "loop: no oscillator frequency in the $name run" >&2; exit 1; }
  echo "$code $vtune $frequency" >> fit_early.txt
  echo "$frequency"
}

# print a frequency in GHz moved by the settled run's correction
settled_ghz() {
  awk -v f="$1" -v d="$settle_offset" 'BEGIN { printf "%.6f", f + d }'
}

# write every fit point so far to fit_points.txt with the correction
write_fit_points() {
  local point_code point_vtune point_freq
  while read -r point_code point_vtune point_freq; do
    awk -v t="$temperature" -v c="$point_code" -v v="$point_vtune" -v f="$(settled_ghz "$point_freq")" \
      'BEGIN { printf "vco %s %d %s %.6e\n", t, c, v, f * 1e9 }'
  done < fit_early.txt > fit_points.txt
}

# measure the oscillator at one code and tuning voltage
fit_point() {
  local code=$1 vtune=$2 name=$3
  fit_params "$code" "$vtune" .
  simulate loop_fit.sp "$name"
  fit_record "$code" "$vtune" "$name"
}

# estimate the 16.0 GHz point from one middle point and the nominal Kvco
vtune_estimate() {
  awk -v f="$1" -v v="$v_middle" -v k="$kvco_nominal" 'BEGIN { printf "%.4f", v + (16.0 - f) / k }'
}

# print the outer points that span both an estimate and the middle, each 0.2 V beyond them
outer_points() {
  awk -v low="$1" -v high="$2" -v m="$v_middle" \
    'BEGIN { printf "%.4f %.4f\n", (low < m ? low : m) - 0.2, (high > m ? high : m) + 0.2 }'
}

# band check of one middle point
near_middle() {
  awk -v v="$1" 'BEGIN { exit !(v > 0.8 && v < 1.5) }'
}

# run the middle and both outer points of the starting band side by side
# The outer points are placed for the estimate of the last fits. They are kept if the middle point
# confirms the band and they still lie 0.19 V or more beyond its estimate, so that an estimate a few mV
# off the last one does not cost a second round. Otherwise the middle point is the first step of the
# search below, and the outer points are run again.
# The settled run goes beside them at the estimate, and first, because it is the longest.
v_middle=1.15
read -r v_low v_high < <(outer_points "$v_guess" "$v_guess")
rm -f fit_early.txt
stage_folder fit_band1 fit_low fit_high fit_settled
fit_params "$code" "$v_middle" fit_band1
fit_params "$code" "$v_low" fit_low
fit_params "$code" "$v_high" fit_high
settled_params "$code" "$v_guess" fit_settled
settled_code=$code
settled_vtune=$v_guess
echo "loop: code $code at $v_low, $v_middle and $v_high V side by side, and settled at $v_guess V" >&2
simulate_together loop_fit.sp:fit_settled loop_fit.sp:fit_band1 loop_fit.sp:fit_low loop_fit.sp:fit_high
f_middle=$(fit_record "$code" "$v_middle" fit_band1)
echo "loop: code $code gives $f_middle GHz at $v_middle V" >&2
v_estimate=$(vtune_estimate "$f_middle")
outer_kept=0
if near_middle "$v_estimate" && awk -v e="$v_estimate" -v m="$v_middle" -v low="$v_low" -v high="$v_high" \
  'BEGIN { exit !(low <= (e < m ? e : m) - 0.19 && high >= (e > m ? e : m) + 0.19) }'; then
  outer_kept=1
fi

# find a band whose 16.0 GHz point lies near the middle of vtune
# A code that was tried before means the search is circling, so it stops there.
tried=" $code "
attempt=1
while ! near_middle "$v_estimate"; do
  [ "$attempt" -lt 4 ] || { echo "loop: no band holds 16.0 GHz near mid-range after codes$tried" >&2; exit 1; }
  code=$(awk -v f="$f_middle" -v c="$code" 'BEGIN { d = (f - 16.0) / 0.08; printf "%d", c + (d > 0 ? int(d + 0.5) : -int(0.5 - d)) }')
  (( code >= 0 && code <= 31 )) || { echo "loop: band search left the bank at code $code" >&2; exit 1; }
  case "$tried" in
    *" $code "*) echo "loop: band search came back to code $code, no band holds 16.0 GHz near mid-range" >&2; exit 1 ;;
  esac
  attempt=$((attempt + 1))
  f_middle=$(fit_point "$code" "$v_middle" "fit_band$attempt")
  tried="$tried$code "
  echo "loop: code $code gives $f_middle GHz at $v_middle V" >&2
  v_estimate=$(vtune_estimate "$f_middle")
done
fit_log=fit_band$attempt.log
c2c_delay_ps=$(figure c2c_delay_ps < "$fit_log") || { echo "loop: no converter delay in $fit_log" >&2; exit 1; }
div_high=$(figure div32_high_v < "$fit_log") || { echo "loop: no divider level in $fit_log" >&2; exit 1; }
div_low=$(figure div32_low_v < "$fit_log") || { echo "loop: no divider level in $fit_log" >&2; exit 1; }

# fit a quadratic through three points that span the estimate, each 0.2 V or more apart
# The outer points of the first round are run again only if the search moved the band or the
# estimate fell outside their span.
if [ "$outer_kept" = 1 ]; then
  echo "loop: the first round's outer points span the estimate $v_estimate V" >&2
else
  read -r v_low v_high < <(outer_points "$v_estimate" "$v_estimate")
  fit_params "$code" "$v_low" fit_low
  fit_params "$code" "$v_high" fit_high
  simulate_together loop_fit.sp:fit_low loop_fit.sp:fit_high
fi
f_low=$(fit_record "$code" "$v_low" fit_low)
f_high=$(fit_record "$code" "$v_high" fit_high)

# fit the quadratic and print its slope and curvature at the middle and its 16.0 GHz point
fit_quadratic() {
  awk -v vc="$v_middle" -v fc="$1" -v v1="$v_low" -v f1="$2" -v v3="$v_high" -v f3="$3" 'BEGIN {
  d1 = v1 - vc; d3 = v3 - vc; g1 = f1 - fc; g3 = f3 - fc
  q = (g1 * d3 - g3 * d1) / (d1 * d1 * d3 - d3 * d3 * d1)
  s = (g1 - q * d1 * d1) / d1
  if (q * q < 1e-12) x = (16.0 - fc) / s
  else {
    disc = s * s - 4 * q * (fc - 16.0)
    if (disc < 0) exit 1
    r1 = (-s + sqrt(disc)) / (2 * q); r2 = (-s - sqrt(disc)) / (2 * q)
    x = (r1 * r1 < r2 * r2) ? r1 : r2
  }
  printf "%.6f %.6f %.4f\n", s, q, vc + x }' || { echo "loop: the fitted curve does not reach 16.0 GHz" >&2; exit 1; }
}
read -r f_slope f_curve v_lock < <(fit_quadratic "$f_middle" "$f_low" "$f_high")

# run the settled run again if the band moved or the locked vtune lies over 50 mV from it
if [ "$code" != "$settled_code" ] || ! awk -v a="$v_lock" -v b="$settled_vtune" 'BEGIN { exit !((a - b) ^ 2 <= 0.05 ^ 2) }'; then
  echo "loop: the settled run at code $settled_code and $settled_vtune V is run again at code $code and $v_lock V" >&2
  settled_params "$code" "$v_lock" fit_settled
  settled_code=$code
  settled_vtune=$v_lock
  simulate loop_fit.sp fit_settled fit_settled
fi

# correct every fit point by the difference between the settled frequency and the early one
# The early window reads the tank while its amplitude and bias still settle. The difference is taken
# at the settled run's own vtune and applied to every point of the band.
settled_freq=$(figure settled_freq_ghz < fit_settled.log) || { echo "loop: no settled frequency in the fit_settled run" >&2; exit 1; }
early_freq=$(figure freq_ghz < fit_settled.log) || { echo "loop: no early frequency in the fit_settled run" >&2; exit 1; }
first_fb_ns=$(figure first_fb_ns < fit_settled.log) || { echo "loop: no fb edge after the snapshot in the fit_settled run" >&2; exit 1; }
[ -s fit_settled/settled.ic ] || { echo "loop: the fit_settled run wrote no settled state" >&2; exit 1; }
settle_offset=$(awk -v s="$settled_freq" -v e="$early_freq" 'BEGIN { printf "%.6f", s - e }')
echo "loop: settled at $settled_vtune V, $settled_freq GHz after ${settled_ns} ns against $early_freq GHz early, so every fit point moves by $settle_offset GHz" >&2
write_fit_points
f_middle=$(settled_ghz "$f_middle")
f_low=$(settled_ghz "$f_low")
f_high=$(settled_ghz "$f_high")
read -r f_slope f_curve v_lock < <(fit_quadratic "$f_middle" "$f_low" "$f_high")
echo "loop: code $code, Kvco $f_slope GHz/V at $v_middle V, locked vtune about $v_lock V" >&2

# evaluate the fitted frequency in GHz at one tuning voltage
fitted_ghz() {
  awk -v fc="$f_middle" -v s="$f_slope" -v q="$f_curve" -v x="$1" -v vc="$v_middle" \
    'BEGIN { d = x - vc; printf "%.6f", fc + s * d + q * d * d }'
}

# one band step for the step run
step_code=$code
f_band=0
if [ "$mode" = step ]; then
  step_code=$(awk -v v="$v_lock" -v c="$code" 'BEGIN { print (v > 1.15) ? c - 1 : c + 1 }')
  f_step=$(fit_point "$step_code" "$v_lock" fit_step)
  f_step=$(settled_ghz "$f_step")
  write_fit_points
  f_lock=$(fitted_ghz "$v_lock")
  f_band=$(awk -v a="$f_lock" -v b="$f_step" -v c="$code" -v n="$step_code" 'BEGIN { printf "%.6f", (a - b) / (n - c) }')
  echo "loop: one band step from code $code to $step_code moves $f_band GHz at the locked vtune" >&2
fi

v_start=$(awk -v v="$v_lock" 'BEGIN { printf "%.4f", v + 0.04 }')

# write a transistor run's parameters: reference delay, stop time and starting vtune
transistor_params() {
  local ref_delay=$1 stop=$2 vtune=$3
  bank_params "$code" "$code"
  echo ".param ref_delay=$ref_delay stop_time=$stop step_time=1"
  echo ".ic v(vtune)=$vtune v(xpll.xloop.pump_out)=$vtune v(xpll.xloop.xfilter.zero)=$vtune"
  detector_ic xpll.xloop
  oscillator_ic xpll.xoscillator xpll.div32 xpll.xloop.xc2c
}

# print the settled run's end state as .ic lines of the synthesizer's hierarchy
# The tank nodes take the voltage of the coil's series nodes, which holds each half's current at the
# operating point, and the series nodes are left free. The tank then starts with the coil current and
# swing of the snapshot: its fb edges came within 0.11 ps of the uninterrupted run at typical. The
# tuning nodes are left to the run's own vtune, and the pump and window inputs to their receivers. Both
# decks drive the bank bits through the same buffers, so their nodes carry over.
settled_ic() {
  awk -v source="$1" '
    $1 != ".ic" { next }
    {
      node = $2; sub(/^v\(/, "", node); sub(/\)$/, "", node); value = $NF
      if (node ~ /^xoscillator\.xcoil\.mid_[pn]$/) { sub(/xcoil\.mid_/, "tank_", node); coil["xpll." node] = value; next }
      if (node ~ /^(vcca|vdd|vtune|tune_source|tank_difference|icp|iwin|b[0-4]_source)$/) next
      if (node ~ /^xoscillator\.xvco\.(tune_|xtune_|xfollow)/) next
      if (node ~ /^xoscillator\./) node = "xpll." node
      else if (node ~ /^(xc2c|xbias)\./) node = "xpll.xloop." node
      else if (node ~ /^(ivco|idiv16|idiv8|idiv32|ibuf|div32_p|div32_n)$/) node = "xpll." node
      else if (node ~ /^(ic2c|vref_lo|vref_hi|vpreset)$/) node = "xpll.xloop." node
      else if (node !~ /^(fb|out_p|out_n|b[0-4])$/ && node !~ /^xbuf_b[0-4]\./) { print "loop: no place in the synthesizer for node " node " of " source > "/dev/stderr"; failed = 1; exit 1 }
      names[++count] = node; values[node] = value
    }
    END {
      if (failed) exit 1
      if (!("xpll.xoscillator.tank_p" in coil) || !("xpll.xoscillator.tank_n" in coil) || count < 100) {
        print "loop: " source " holds no whole settled state" > "/dev/stderr"; exit 1 }
      for (i = 1; i <= count; i++) {
        node = names[i]
        printf ".ic v(%s)=%s\n", node, (node in coil) ? coil[node] : values[node]
      }
    }' "$1"
}

# write a ten-cycle run's parameters: reference delay, stop time and starting vtune, from the settled state
ten_cycle_params() {
  local ref_delay=$1 stop=$2 vtune=$3
  bank_params "$code" "$code"
  echo ".param ref_delay=$ref_delay stop_time=$stop step_time=1"
  echo ".ic v(vtune)=$vtune v(xpll.xloop.pump_out)=$vtune v(xpll.xloop.xfilter.zero)=$vtune"
  detector_ic xpll.xloop
  settled_ic fit_settled/settled.ic
}

# write the parameters of a run that finds the first fb edge, with the reference held low
# The pump is on from the start, so nothing before that edge can move it, and the runs are deterministic.
# The edge came at 2.52 to 2.97 ns over the corners, so the run stops at 3.5 ns.
align_params() {
  local vtune=$1 folder=$2
  transistor_params 100n 3.5n "$vtune" > "$folder/loop_params.spice"
}

# read the first fb edge in ns from such a run
fb_edge() {
  local name=$1 edge
  edge=$("$meas" edge "$name.data" --signal "v(fb)" --threshold "$threshold" --after 0 | figure edge_ns) || {
    echo "loop: no fb edge in the $name run" >&2; exit 1; }
  echo "$edge"
}

# find the first fb edge in ns at one vtune
first_fb_edge() {
  local vtune=$1 name=$2
  align_params "$vtune" .
  simulate loop.sp "$name"
  fb_edge "$name"
}

# place the reference so that fb is a given time behind it at the first edge
reference_delay() {
  local edge=$1 lag_ps=$2
  awk -v e="$edge" -v lag="$lag_ps" 'BEGIN {
    d = e - lag / 1000 - 0.015
    if (d < 0.05) { print "loop: the first fb edge at " e " ns leaves no room for the reference" > "/dev/stderr"; exit 1 }
    printf "%.4fn", d }'
}

# print the detector, tank and converter of each cycle of a transistor run
cycle_table() {
  local name=$1
  "$meas" cycles "$name.data" --ref "v(ref)" --fb "v(fb)" --threshold "$threshold" --start 0 \
    --tank "v(xpll.xoscillator.tank_p)" --tank-minus "v(xpll.xoscillator.tank_n)" \
    --divider "v(xpll.div32_p)" --divider-minus "v(xpll.div32_n)" \
    --up "v(xpll.xloop.up)" --dn "v(xpll.xloop.dn)" --node "v(xpll.xloop.xfilter.zero)" > "cycles_$name.txt"
  echo "loop: cycles of the $name run" >&2
  sed 's/^/loop:   /' "cycles_$name.txt" >&2
}

# full-length run with every block on transistors
if [ "$mode" = full ]; then
  edge=$(first_fb_edge "$v_start" full_align)
  ref_delay=$(reference_delay "$edge" 200)
  transistor_params "$ref_delay" 1300n "$v_start" > loop_params.spice
  simulate loop.sp full
  "$meas" lock full.data --ref "v(ref)" --fb "v(fb)" --threshold "$threshold" --start 0 \
    --vtune "v(vtune)" --supply "i(vvcca):$vcca" --supply "i(vvdd):$vdd"
  echo "lock_code = $code"
  exit 0
fi

# settling run: model oscillator, every other block on transistors
# The loop is closed from the start, and the reference is placed so that fb lags it by 200 ps at the
# first reference edge. The run ends at 800 ns if the phase error has held by then, and otherwise
# at the first check 50 ns apart that finds it held, or at 1000 ns, which leaves the 300 ns that
# the lock figure needs after a settling time of up to 700 ns. The deck samples the phase error
# every 10 ns over the last 320 ns and calls it held within 8 ps of its mean over the last 100 ns.
# It does not check before 800 ns, because the phase error still creeps by about 1 ps in 50 ns
# there, so the settling time found would shrink with an earlier end.
settle_lag_ps=200
settle_stop_ns=1000
settle_check="check_from=800n check_every=50n hold_time=320n hold_band=8p"
step_ns=100000
if [ "$mode" = step ]; then
  step_ns=900
  settle_stop_ns=$((step_ns + 1100))
  settle_check="check_from=${settle_stop_ns}n check_every=50n hold_time=320n hold_band=8p"
fi
f_start=$(fitted_ghz "$v_start")
ref_delay=$(awk -v f="$f_start" -v d="$c2c_delay_ps" -v lag="$settle_lag_ps" \
  'BEGIN { printf "%.5fn", 16 / f + d / 1000 - lag / 1000 - 0.015 }')
{ bank_params "$code" "$step_code"
  echo ".param ref_delay=$ref_delay stop_time=${settle_stop_ns}n step_time=${step_ns}n"
  echo ".param $settle_check"
  echo ".param f_centre=$f_middle f_slope=$f_slope f_curve=$f_curve v_centre=$v_middle"
  echo ".param f_band=$f_band code_fitted=$code"
  awk -v h="$div_high" -v l="$div_low" 'BEGIN { printf ".param div_centre=%.4f div_half_swing=%.4f\n", (h + l) / 2, (h - l) / 2 }'
  echo ".ic v(vtune)=$v_start v(xloop.pump_out)=$v_start v(xloop.xfilter.zero)=$v_start v(vtune_model)=$v_start"
  echo ".ic v(phase)=-3.14159265"
  detector_ic xloop
} > settle_params.spice

# run the two ten-cycle runs on transistors from one start, fb 50 ps behind and 50 ps ahead of a phase
# Both runs stop 18.5 ns after the later first reference edge, so each holds ten reference edges. The
# start is given as vtune, fb phase in ps and the first fb edge in ns at that vtune.
ten_cycle_runs() {
  local vtune=$1 phase=$2 edge=$3 lagging_delay leading_delay stop
  lagging_delay=$(reference_delay "$edge" "$(awk -v p="$phase" 'BEGIN { printf "%.3f", p + 50 }')")
  leading_delay=$(reference_delay "$edge" "$(awk -v p="$phase" 'BEGIN { printf "%.3f", p - 50 }')")
  stop=$(awk -v d="${leading_delay%n}" 'BEGIN { printf "%.2fn", d + 18.5 }')
  stage_folder lagging leading
  ten_cycle_params "$lagging_delay" "$stop" "$vtune" > lagging/loop_params.spice
  ten_cycle_params "$leading_delay" "$stop" "$vtune" > leading/loop_params.spice
  simulate_together loop.sp:lagging loop.sp:leading
}

prediction="$run/predicted_offset.txt"
prediction_polls=900

# wait for the settled phase that the loop model predicts, and set predicted_ps to it
# model.sh writes it once its detector stage ends and before that stage's charge curve, so a charge
# curve without it means that the stage ended without one. The detector stage took up to 1060 s in
# CI, and the count of polls allows over four times that. The polls run in the job's own shell and
# not in a command substitution, so that stopping the job stops them.
predicted_phase() {
  local poll value
  [ -d "$run/blocks" ] || { echo "loop: no model.sh block runs beside this run, which the predicted phase comes from" >&2; exit 1; }
  for ((poll = 0; poll < prediction_polls; poll++)); do
    if [ -e "$run/blocks/pump_charge.txt" ] && [ ! -s "$prediction" ]; then
      echo "loop: model.sh's detector stage ended without writing $prediction" >&2
      exit 1
    fi
    if [ -s "$prediction" ]; then
      value=$(figure pump_offset_ps < "$prediction") && awk -v x="$value" 'BEGIN { exit !(x == x + 0) }' || {
        echo "loop: $prediction holds no number for pump_offset_ps" >&2; exit 1; }
      predicted_ps=$value
      return
    fi
    sleep 5
  done
  echo "loop: no $prediction after $prediction_polls polls 5 s apart" >&2
  exit 1
}

# ten-cycle runs beside the settling run
# They start from the settled run's end state at the fitted locked vtune and the predicted settled
# phase, and their first fb edge is the one that the settled run gave after its snapshot. Their start
# is noted for the check against the settling run.
early_ten_cycle_runs() {
  predicted_phase
  echo "loop: ten-cycle runs from the settled state at $v_lock V and the predicted phase $predicted_ps ps, first fb edge at $first_fb_ns ns" >&2
  ten_cycle_runs "$v_lock" "$predicted_ps" "$first_fb_ns"
  echo "$v_lock $predicted_ps $first_fb_ns" > ten_cycle_start.txt
}

# settling run, and the ten-cycle runs beside it when LOOP_JOBS allows
# The ten-cycle runs take the slots that the settling run leaves. A failure of either job stops both.
rm -f ten_cycle_start.txt
if [ "$mode" = step ] || [ "$jobs" = 1 ]; then
  simulate loop_settle.sp settle
else
  simulate loop_settle.sp settle . &
  settle_job=$!
  ( together_jobs=$((jobs - 1)); early_ten_cycle_runs ) &
  ten_cycle_job=$!
  running_jobs=("$settle_job" "$ten_cycle_job")
  while [ "${#running_jobs[@]}" -gt 0 ]; do
    finished_job=
    if ! wait -n -p finished_job "${running_jobs[@]}"; then
      echo "loop: stopping the other runs after a failure" >&2
      kill "${running_jobs[@]}" 2>/dev/null || true
      stop_simulations
      wait || true
      exit 1
    fi
    left=()
    for job in "${running_jobs[@]}"; do
      [ "$job" = "$finished_job" ] || left+=("$job")
    done
    running_jobs=("${left[@]}")
  done
fi

if [ "$mode" = step ]; then
  awk -v t="$step_ns" 'NR == 1 || $1 < t * 1e-9' settle.data > before_step.data
  "$meas" lock before_step.data --ref "v(ref)" --fb "v(fb)" --threshold "$threshold" --start 0 \
    --vtune "v(vtune)" > lock.txt
  "$meas" step settle.data --ref "v(ref)" --fb "v(fb)" --threshold "$threshold" --at "$step_ns" --vtune "v(vtune)" > step.txt
  echo "bank_step_from = $code"
  echo "bank_step_to = $step_code"
  echo "band_step_mhz = $(awk -v f="$f_band" 'BEGIN { printf "%.2f", f * 1000 }')"
  sed 's/^/before_step_/' lock.txt
  sed 's/^/step_/' step.txt
  exit 0
fi

settle_end_ns=$(awk 'NR > 1 { last = $1 } END { printf "%.1f", last * 1e9 }' settle.data)
echo "loop: the settling run ended at $settle_end_ns ns after $(grep -c "^settle: paused at" settle.log || true) checks" >&2
if ! "$meas" lock settle.data --ref "v(ref)" --fb "v(fb)" --threshold "$threshold" --start 0 \
  --vtune "v(vtune)" > lock.txt; then
  echo "loop: the settling run at $corner did not hold its phase error for 300 ns before its end at $settle_end_ns ns" >&2
  exit 1
fi
v_settled=$(figure vtune_v < lock.txt)
phase_settled=$(figure phase_error_ps < lock.txt)

# list the settling run's phase error by cycle and note its start, for the model comparison
# The model starts from the lag measured at the first reference edge, because the placement of the
# reference rests on a fitted frequency and misses the aimed lag by tens of ps.
"$meas" phase settle.data --ref "v(ref)" --fb "v(fb)" --threshold "$threshold" --start 0 > settle_phase.txt
lag_measured=$(awk '!/^#/ && $1 != "time_ns" { print $2; exit }' settle_phase.txt)
[ -n "$lag_measured" ] || { echo "loop: no phase error at the first reference edge of the settling run" >&2; exit 1; }
echo "loop: fb lags the first reference edge by $lag_measured ps, $settle_lag_ps ps were aimed at" >&2
{ echo "code $code"
  echo "vtune_v $v_start"
  echo "lock_vtune_v $v_lock"
  echo "lag_ps $lag_measured"
  echo "target_lag_ps $settle_lag_ps"
  awk -v d="${ref_delay%n}" 'BEGIN { printf "ref_delay_s %.6e\n", d * 1e-9 }'
} > step_start.txt

# check the ten-cycle runs' start against the settled vtune and phase, and run them again on a miss
# A vtune 10 mV off moves the oscillator by 1.6 MHz, which moves fb by 2 ps over the ten cycles and the
# count by 0.003. A phase 10 ps off shifts both runs alike, and the charge curve of the detector sweep
# at typical then changes the difference of their charges by under 2%, so the correction sign holds.
vtune_bound=0.010
phase_bound_ps=10
if [ -s ten_cycle_start.txt ]; then
  read -r v_ten phase_ten edge < ten_cycle_start.txt
  echo "loop: ten-cycle runs started at $v_ten V and $phase_ten ps, the settling run settled at $v_settled V and $phase_settled ps" >&2
  if awk -v a="$v_ten" -v s="$v_settled" -v b="$vtune_bound" -v p="$phase_ten" -v q="$phase_settled" -v c="$phase_bound_ps" \
    'BEGIN { exit !((a - s) ^ 2 <= b ^ 2 && (p - q) ^ 2 <= c ^ 2) }'; then
    echo "loop: the ten-cycle runs are kept" >&2
  else
    echo "loop: the ten-cycle runs missed the settled vtune by over $vtune_bound V or its phase by over $phase_bound_ps ps, running them again" >&2
    ten_cycle_runs "$v_settled" "$phase_settled" "$first_fb_ns"
  fi
else
  ten_cycle_runs "$v_settled" "$phase_settled" "$first_fb_ns"
fi
cycle_table lagging
cycle_table leading
"$meas" inlock lagging.data --ref "v(ref)" --fb "v(fb)" --threshold "$threshold" --start 0 \
  --tank "v(xpll.xoscillator.tank_p)" --tank-minus "v(xpll.xoscillator.tank_n)" \
  --supply "i(vvcca):$vcca" --supply "i(vvdd):$vdd" > inlock.txt
"$meas" correction lagging.data leading.data --ref "v(ref)" --fb "v(fb)" --threshold "$threshold" --start 0 \
  --node "v(xpll.xloop.xfilter.zero)" > correction.txt

# figures: settling from the model run, count and power from the lagging run, sign from both
echo "lock_code = $code"
echo "start_vtune_v = $v_start"
echo "kvco_mhz_v = $(awk -v s="$f_slope" -v q="$f_curve" -v x="$v_lock" -v vc="$v_middle" 'BEGIN { printf "%.1f", (s + 2 * q * (x - vc)) * 1000 }')"
cat lock.txt
grep -E "^(count|initial_phase_ps|final_phase_ps|power_mw) =" inlock.txt
cat correction.txt
