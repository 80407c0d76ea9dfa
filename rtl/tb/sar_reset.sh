#!/usr/bin/env bash
# Reset test of mb_sar in Icarus; prints unknown_outputs
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
folder=${SIGNOFF_DIR:-$(mktemp -d)}
rtl=${1:-$root/rtl/mb_sar.sv}

iverilog -g2012 -Wall -o "$folder/sar_reset.vvp" "$root/rtl/tb/sar_reset_tb.sv" "$rtl"
vvp -n "$folder/sar_reset.vvp" | tee "$folder/sar_reset.log"

# A run that ended early printed no count, and must not pass
[[ $(grep -c '^unknown_outputs = [0-9]\+$' "$folder/sar_reset.log") == 1 ]] || {
    echo "sar_reset: the test printed no single unknown_outputs line" >&2
    exit 1
}
