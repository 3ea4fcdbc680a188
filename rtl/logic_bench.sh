#!/usr/bin/env bash
# pll_ctrl logic bench
set -euo pipefail

cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/work/logic}
mkdir -p "$work"
start=$SECONDS

# Build against the Verilated pll_ctrl
# The build log stays out of the bench output, where its NAME=VALUE lines would read as figures.
echo "logic: building build/bin/logic_bench, log in $work/build.log" >&2
if ! make --no-print-directory build/bin/logic_bench > "$work/build.log" 2>&1; then
    tail -n 20 "$work/build.log" >&2
    echo "logic: error: the build failed" >&2
    exit 1
fi

# Run the cases
echo "logic: running the cases on the nominal parameters" >&2
build/bin/logic_bench
echo "logic: finished in $((SECONDS - start)) s" >&2
