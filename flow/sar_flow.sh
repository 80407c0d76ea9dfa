#!/usr/bin/env bash
# Stock ORFS flow of mb_sar on sky130hd, with derated slack at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
threads=2

work=$root/build/flow
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/mb_sar/base
reports=$work/reports/sky130hd/mb_sar/base

fail() {
    echo "sar_flow: $*" >&2
    exit 1
}

# Fresh run
rm -rf "$work"/{logs,objects,reports,results}/sky130hd/mb_sar
mkdir -p "$work"

# Flow
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=$threads finish >"$work/make.log" 2>&1; then
    tail -n 30 "$work/make.log" >&2
    fail "flow failed, see $work/make.log"
fi

# Violations after routing, DRC and antenna
route_violations=$(python3 "$root/flow/reports.py" violations "$reports/5_route_drc.rpt" \
    "$work/logs/sky130hd/mb_sar/base/5_2_route.log") || fail "can't read the routing reports"

# Derated slack, one corner at a time
for file in 6_final.odb 6_final.spef; do
    [[ -s $results/$file ]] || fail "missing $results/$file"
done

corner_slack() {
    local corner=$1 lib=$2 log=$work/slack_$1.log
    if ! SLACK_LIBERTY=$lib SLACK_ODB=$results/6_final.odb SLACK_SPEF=$results/6_final.spef \
            SLACK_SDC=$root/flow/constraint.sdc SLACK_THREADS=$threads \
            openroad -no_init -no_splash -exit "$root/flow/slack.tcl" >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "slack at the $corner corner failed, see $log"
    fi
    python3 "$root/flow/reports.py" slack "$log" || fail "can't read the slack in $log"
}

slack_slow=$(corner_slack slow "$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib")
slack_fast=$(corner_slack fast "$liberty/sky130_fd_sc_hd__ff_100C_1v95.lib")
die_area=$(python3 "$root/flow/reports.py" area "$results/6_final.def") || fail "can't read the die area"
elapsed=$(( $(date +%s) - start ))

echo "route_violations = $route_violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "die_area_um2 = $die_area"
echo "sar_flow: flow and timing took ${elapsed} s" >&2
