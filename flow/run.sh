#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
work=$root/build/flow
results=$work/results/ihp-sg13g2/window_counter/base
reports=$work/reports/ihp-sg13g2/window_counter/base
logs=$work/logs/ihp-sg13g2/window_counter/base

# The stock flow runs from its own folder and writes only under WORK_HOME.
orfs() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# SYNTHESIS
# make rtl synthesises afresh, and the flow bench keeps that result.
mode=${1:-}
if [ "$mode" = netlist ]; then
    [ -n "${2:-}" ] || { echo "usage: flow/run.sh [netlist OUT.v]" >&2; exit 2; }
    orfs clean_synth
fi
orfs synth

# PLACE AND ROUTE
mkdir -p "$results" "$reports" "$logs"
find "$results" "$reports" "$logs" -type f ! -name '1_*' ! -name 'synth_*' \
    ! -name clock_period.txt ! -name 'mem*.json' -delete
rm -f "$work"/sta_*
orfs finish

# ROUTED NETLIST
# make rtl copies every cell of the routed block, clock tree and fill included, out of
# build/flow for the power bench, because the flow bench clears its results there.
if [ "$mode" = netlist ]; then
    orfs 6_final.odb.v
    cp "$results/6_final.odb.v" "$2"
    exit 0
fi
orfs drc

# TIMING, ONE CORNER AT A TIME
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIB=$lib FLOW_SDC=$root/flow/constraint.sdc \
        FLOW_REPORT=$work/sta_$corner.rpt \
        openroad -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1
done

# FIGURES
python3 scripts/flow_figures.py \
    --drt-report "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    --antenna-report "$reports/drt_antennas.log" --klayout "$reports/6_drc.lyrdb" \
    --sta "$work/sta_slow.rpt" --sta "$work/sta_fast.rpt"
