#!/usr/bin/env bash
# pll_ctrl reset test
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/work/reset}
mkdir -p "$work"
start=$SECONDS

# Compile
# pll_ctrl carries no timescale because it holds no delays, so Icarus's warning about it is off.
echo "reset: compiling with iverilog -g2012" >&2
iverilog -g2012 -Wall -Wno-timescale -s pll_ctrl_reset_tb -o "$work/reset.vvp" \
    "$root/rtl/pll_ctrl.sv" "$root/rtl/pll_ctrl_reset_tb.sv"

# Simulate
echo "reset: running" >&2
vvp -n "$work/reset.vvp" | tee "$work/reset.log"

# Check the figure
count=$(awk '$1 == "unknown_outputs" && $2 == "=" { print $3 }' "$work/reset.log")
echo "reset: finished in $((SECONDS - start)) s" >&2
if [[ -z $count ]]; then
    echo "reset: error: the test printed no unknown_outputs" >&2
    exit 1
fi
if (( count != 0 )); then
    echo "reset: error: $count output bits were X or Z after reset" >&2
    exit 1
fi
