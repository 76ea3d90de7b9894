#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rtl=$(realpath -m "${1:-$root/rtl/rxfe_ctrl.sv}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform_lib=$flow_home/platforms/ihp-sg13g2/lib
threads=4

fail() {
    echo "ctrl_flow: $*" >&2
    exit 1
}

for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[[ -f $flow_home/Makefile ]] || fail "no ORFS flow in $flow_home"
[[ -f $rtl ]] || fail "no RTL file $rtl"

# a fresh work area each run, so the flow always takes the RTL as it is now
work=${SIGNOFF_DIR:-$root/build/ctrl_flow}
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}
results=$work/results/ihp-sg13g2/rxfe_ctrl/base
logs=$work/logs/ihp-sg13g2/rxfe_ctrl/base

# stock flow
if ! make -C "$flow_home" --no-print-directory finish \
        DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$flow_home" \
        WORK_HOME="$work" NUM_CORES=$threads CTRL_RTL="$rtl" \
        >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
for file in 6_final.odb 6_final.spef; do
    [[ -f $results/$file ]] || fail "the flow left no $file"
done

# each corner alone: setup at slow, hold at fast
slack() {
    CTRL_LIBERTY=$platform_lib/$1 CTRL_RESULTS=$results CTRL_SDC=$root/flow/rxfe_ctrl.sdc \
        CTRL_CHECK=$2 openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" \
        >"$work/$3" 2>&1 || fail "timing at $1 failed, see $work/$3"
}
slack sg13g2_stdcell_slow_1p35V_125C.lib max slack_slow.log
slack sg13g2_stdcell_fast_1p65V_m40C.lib min slack_fast.log

python3 "$root/benches/ctrl_flow.py" "$logs/5_2_route.log" "$work/slack_slow.log" "$work/slack_fast.log"
