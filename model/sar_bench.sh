#!/usr/bin/env bash
# sar_bench: the self-checking bench of mb_sar around the real-number model, in Icarus.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rtl=$(realpath "${1:-$root/rtl/mb_sar.sv}")

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  run_dir=$SIGNOFF_DIR
  mkdir -p "$run_dir"
else
  run_dir=$(mktemp -d)
  trap 'rm -rf "$run_dir"' EXIT
fi
cd "$run_dir"

sources=("$root/model/sar_bench.sv" "$root/model/maiden_bias_model.sv" "$rtl")
if ! iverilog -g2012 -Wall -I "$root/model" -o sar_bench.vvp "${sources[@]}" > compile.log 2>&1; then
  cat compile.log
  echo "error: iverilog failed" >&2
  exit 1
fi

# Print the bench's output before judging the run, so that a failed run still shows its checks
status=0
vvp -n sar_bench.vvp > sar_bench.log 2>&1 || status=$?
cat sar_bench.log
if ((status != 0)); then
  echo "error: vvp exited with status $status" >&2
  exit 1
fi

count=$(grep -c -E '^failures = [0-9]+$' sar_bench.log || true)
if [[ "$count" != 1 ]]; then
  echo "error: expected one 'failures = N' line from the bench, found $count" >&2
  exit 1
fi
