#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# ctrl_flow.sh  stock ORFS flow and routed figures of ook_ctrl
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/ctrl_flow

for tool in make yosys openroad sta; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
[ -d "${FLOW_HOME:-}/platforms/sky130hd" ] || { echo "no ORFS platform sky130hd under FLOW_HOME"; exit 1; }

export PROJECT_ROOT=$root NUM_CORES=2
orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/bench/ctrl_flow.mk" WORK_HOME="$work" "$@"
}

figure() {
    local value
    value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -n 1)
    [ -n "$value" ] || { echo "no line '$1 = number' in $2" >&2; return 1; }
    echo "$value"
}

# ---------------------------------------------------------------- flow
# Every run starts from an empty folder, because ORFS rebuilds only what make sees as stale.
rm -rf "$work"
mkdir -p "$work"
orfs > "$work/flow.log" 2>&1 || { echo "the ORFS flow stopped; see $work/flow.log"; exit 1; }

export CTRL_RESULTS=$work/results/sky130hd/ook_ctrl/base CTRL_SDC=$root/bench/ctrl_flow.sdc
reports=$work/reports/sky130hd/ook_ctrl/base

# ---------------------------------------------------------------- routing
[ -f "$reports/5_route_drc.rpt" ] || { echo "no DRC report of the detailed router in $reports"; exit 1; }
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)

openroad -no_init -no_splash -threads 1 -exit "$root/bench/ctrl_flow_route.tcl" > "$work/route_check.log" 2>&1 \
    || { echo "the route check stopped; see $work/route_check.log"; exit 1; }
antenna=$(figure antenna_nets "$work/route_check.log")
unrouted=$(figure unrouted_nets "$work/route_check.log")

# ---------------------------------------------------------------- timing
# OpenSTA loads one corner at a time, with the Liberty files that the flow was given.
declare -A slack
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    export CTRL_LIB
    CTRL_LIB=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -f "$CTRL_LIB" ] || { echo "no Liberty file for the $corner corner: '$CTRL_LIB'"; exit 1; }
    sta -no_init -no_splash -exit "$root/bench/ctrl_flow_sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { echo "OpenSTA stopped at the $corner corner; see $work/sta_$corner.log"; exit 1; }
    slack[$corner]=$(figure worst_slack_ns "$work/sta_$corner.log")
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
    cp "$work/route_check.log" "$work"/sta_*.log "$SIGNOFF_DIR"/
fi

echo "drc_violations = $drc"
echo "antenna_nets = $antenna"
echo "unrouted_nets = $unrouted"
echo "violations = $(( drc + antenna + unrouted ))"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
