#!/usr/bin/env bash
# pll16g closed-loop run
set -euo pipefail

root=$(pwd)
meas="$root/build/bin/pllmeas"
run="${SIGNOFF_DIR:?run under signoff, which sets SIGNOFF_DIR}"
vdd="${SIGNOFF_VDD:?}"
corner="${SIGNOFF_CORNER:?}"
threshold=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')

[ -x "$meas" ] || { echo "loop: $meas is missing, run make first" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "loop: ngspice is not installed" >&2; exit 1; }

# stage the deck and its includes in the run folder
cd "$run"
sed "s|\$PDK_ROOT/\$PDK|$PDK_ROOT/ihp-sg13g2|g" "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" > .spiceinit
cp "${SIGNOFF_HEADER:?}" header.spice
cp "${SIGNOFF_NETLIST:?}" cells.spice
cp "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" stdcells.spice
cp "$root/circuits/pll16g.sp" "$root/benches/loop.sp" .

# starting band for each corner, refined by counting below
case "$corner" in
  tt) code=${LOOP_CODE:-16} ;;
  slow) code=${LOOP_CODE:-16} ;;
  fast) code=${LOOP_CODE:-16} ;;
  *) echo "loop: unknown corner $corner" >&2; exit 1 ;;
esac

enable_ns=40
kvco_nominal=0.16

# write the run parameters: code, start code after step_time, vtune, reference delay, times
write_params() {
  local code=$1 step_code=$2 vtune=$3 ref_delay_ns=$4 stop_ns=$5 step_ns=$6
  {
    echo "* written by benches/loop.sh"
    for bit in 0 1 2 3 4; do
      echo ".param bit$bit=$(( (code >> bit) & 1 )) step$bit=$(( (step_code >> bit) & 1 ))"
    done
    echo ".param ref_delay=${ref_delay_ns}n enable_time=${enable_ns}n stop_time=${stop_ns}n step_time=${step_ns}n"
    echo ".ic v(xpll.vtune)=$vtune v(xpll.pump_out)=$vtune"
    awk -v v="$SIGNOFF_VCCA" 'BEGIN { printf ".ic v(xpll.tank_p)=%.4f v(xpll.tank_n)=%.4f\n", v + 0.05, v - 0.05 }'
  } > loop_params.spice
}

# run one transient and keep its data under a name
simulate() {
  local name=$1
  echo "loop: $name run at $corner" >&2
  local start=$SECONDS
  if ! ngspice -b loop.sp > "$name.log" 2>&1; then
    echo "loop: ngspice failed in the $name run, see $run/$name.log" >&2
    exit 1
  fi
  grep -q "rror" "$name.log" && { echo "loop: ngspice reported an error in the $name run, see $run/$name.log" >&2; exit 1; }
  [ -s loop.data ] || { echo "loop: the $name run wrote no data" >&2; exit 1; }
  mv loop.data "$name.data"
  echo "loop: $name run took $((SECONDS - start)) s" >&2
}

# read one figure that pllmeas printed
figure() {
  awk -v key="$1" '$1 == key && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }'
}

# measure the free-running feedback frequency in GHz at the output (32 times fb)
free_running() {
  local code=$1 vtune=$2 name=$3
  write_params "$code" "$code" "$vtune" 0 $((enable_ns + 30)) 100000
  simulate "$name"
  "$meas" freq "$name.data" --signal "v(fb)" --threshold "$threshold" --from $((enable_ns - 10)) --to $((enable_ns + 30)) | figure freq_ghz | awk '{ printf "%.6f", $1 * 32 }'
}

# find a band whose 16.0 GHz point lies near the middle of vtune
vtune_a=1.15
for attempt in 1 2 3 4; do
  f_a=$(free_running "$code" "$vtune_a" "band$attempt")
  offset=$(awk -v f="$f_a" 'BEGIN { printf "%d", (f - 16.0) / 0.08 + ((f > 16.0) ? 0.5 : -0.5) }')
  echo "loop: code $code gives $f_a GHz at $vtune_a V" >&2
  v_b=$(awk -v f="$f_a" -v v="$vtune_a" -v k="$kvco_nominal" 'BEGIN { printf "%.4f", v + (16.0 - f) / k }')
  if awk -v v="$v_b" 'BEGIN { exit !(v > 0.6 && v < 1.7) }'; then break; fi
  [ "$attempt" -lt 4 ] || { echo "loop: no band holds 16.0 GHz near mid-range" >&2; exit 1; }
  code=$(( code + offset ))
  (( code >= 0 && code <= 31 )) || { echo "loop: band search left the bank at code $code" >&2; exit 1; }
done

# estimate the locked tuning voltage from two points
f_b=$(free_running "$code" "$v_b" "slope")
v_lock=$(awk -v fa="$f_a" -v fb="$f_b" -v va="$vtune_a" -v vb="$v_b" -v k="$kvco_nominal" 'BEGIN {
  slope = (vb - va) > 0.02 || (va - vb) > 0.02 ? (fb - fa) / (vb - va) : k
  printf "%.4f", vb + (16.0 - fb) / slope }')
v_start=$(awk -v v="$v_lock" 'BEGIN { printf "%.4f", v + 0.04 }')
echo "loop: code $code, locked vtune about $v_lock V, start at $v_start V" >&2

# place the reference 200 ps ahead of the feedback edge at enable
write_params "$code" "$code" "$v_start" 0 $((enable_ns + 4)) 100000
simulate align
fb_edge=$("$meas" edge align.data --signal "v(fb)" --threshold "$threshold" --after "$enable_ns" | figure edge_ns)
ref_delay=$(awk -v e="$fb_edge" 'BEGIN { d = e - 0.2; while (d > 2) d -= 2; while (d < 0) d += 2; printf "%.4f", d - 0.015 }')

# settle from the preset, optionally step the bank by one code
if [ "${LOOP_BANK_STEP:-0}" = 1 ]; then
  step_code=$(awk -v v="$v_lock" -v c="$code" 'BEGIN { print (v > 1.15) ? c - 1 : c + 1 }')
  step_ns=$((enable_ns + 900))
  stop_ns=$((step_ns + 1100))
else
  step_code=$code
  step_ns=100000
  stop_ns=$((enable_ns + 1300))
fi
write_params "$code" "$step_code" "$v_start" "$ref_delay" "$stop_ns" "$step_ns"
simulate settle

# figures
"$meas" lock settle.data --ref "v(ref)" --fb "v(fb)" --threshold "$threshold" --start "$enable_ns" \
  --vtune "v(vtune)" --supply "i(vvcca):$SIGNOFF_VCCA" --supply "i(vvdd):$vdd" > lock.txt
if [ "${LOOP_BANK_STEP:-0}" = 1 ]; then
  "$meas" step settle.data --ref "v(ref)" --fb "v(fb)" --threshold "$threshold" --at "$step_ns" --vtune "v(vtune)" > step.txt
  echo "bank_step_from = $code"
  echo "bank_step_to = $step_code"
  sed 's/^/step_/' step.txt
fi
echo "lock_code = $code"
echo "start_vtune_v = $v_start"
cat lock.txt
