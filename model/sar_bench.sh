#!/usr/bin/env bash
# sar_bench: the self-checking bench of mb_sar around the real-number model, in Icarus, at two settle waits.
# WAIT_CYCLES 0 is the smallest wait the logic takes, and the one that once cut the long trials to one cycle.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rtl=$(realpath "${1:-$root/rtl/mb_sar.sv}")
waits=(5 0)

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  run_dir=$SIGNOFF_DIR
  mkdir -p "$run_dir"
else
  run_dir=$(mktemp -d)
  trap 'rm -rf "$run_dir"' EXIT
fi
cd "$run_dir"

sources=("$root/model/sar_bench.sv" "$root/model/maiden_bias_model.sv" "$rtl")
total=0
for wait in "${waits[@]}"; do
  if ! iverilog -g2012 -Wall -I "$root/model" -Psar_bench.WAIT_CYCLES="$wait" -o "sar_bench_$wait.vvp" \
      "${sources[@]}" > "compile_$wait.log" 2>&1; then
    cat "compile_$wait.log"
    echo "error: iverilog failed at WAIT_CYCLES $wait" >&2
    exit 1
  fi

  # Print the bench's output before judging the run, so that a failed run still shows its checks
  status=0
  vvp -n "sar_bench_$wait.vvp" > "sar_bench_$wait.log" 2>&1 || status=$?
  sed -E "s/^failures = /failures at WAIT_CYCLES $wait = /" "sar_bench_$wait.log"
  if ((status != 0)); then
    echo "error: vvp exited with status $status at WAIT_CYCLES $wait" >&2
    exit 1
  fi

  counts=$(grep -E '^failures = [0-9]+$' "sar_bench_$wait.log" || true)
  if [[ $(grep -c . <<< "$counts") != 1 ]]; then
    echo "error: expected one 'failures = N' line from the bench at WAIT_CYCLES $wait" >&2
    exit 1
  fi
  total=$((total + ${counts#failures = }))
done

echo "failures = $total"
