#!/usr/bin/env bash
# Bench run times of a sign-off run
set -euo pipefail

folder=${1:?usage: benches/times.sh build/signoff/NAME}
[ -d "$folder" ] || { echo "times: no folder $folder" >&2; exit 1; }

# List each run folder's wall time from its command file to its log's last write
echo "bench run times in $folder (from each run's command file to its log's last write)"
printf '%-48s %8s\n' "run" "seconds"
found=0
while IFS= read -r command_file; do
  log=${command_file%.cmd}
  [ -e "$log" ] || { printf '%-48s %8s\n' "${log#"$folder"/}" "no log"; continue; }
  start=$(stat -c %Y "$command_file")
  end=$(stat -c %Y "$log")
  run=${log#"$folder"/}
  run=${run%/run.log}
  run=${run%/command.log}
  printf '%-48s %8d\n' "$run" $((end - start))
  found=$((found + 1))
done < <(find "$folder" -name '*.log.cmd' | sort)
[ "$found" -gt 0 ] || { echo "times: no run logs under $folder" >&2; exit 1; }
