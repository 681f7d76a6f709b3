#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# run.sh  Stock OpenROAD flow and routed timing of the logic
#-------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
results=$work/results/sky130hd/thadrz_ctrl/base
logs=$work/logs/sky130hd/thadrz_ctrl/base
reports=$work/reports/sky130hd/thadrz_ctrl/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

number() {
    [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$1 is not a number: '$2'"
}

figure() {
    local value
    value=$(sed -n "s/^figure $1 $2 = \(.*\)$/\1/p" "$work/sta_$1.log")
    [[ $(wc -l <<< "$value") -eq 1 && -n $value ]] || fail "no single $2 in build/flow/sta_$1.log"
    number "$2 at $1" "$value"
    echo "$value"
}

worst() {
    awk 'BEGIN { low = ARGV[1]; for (i = 2; i < ARGC; i++) if (ARGV[i] + 0 < low + 0) low = ARGV[i]; printf "%.3f\n", low }' "$@"
}

# Tools and kit
for tool in make openroad yosys python3; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[[ -f $flow_home/Makefile ]] || fail "no OpenROAD-flow-scripts at $flow_home"
for corner in ss_n40C_1v60 ff_n40C_1v95 tt_025C_1v80; do
    [[ -f ${liberty}__$corner.lib ]] || fail "no Liberty view ${liberty}__$corner.lib"
done

# Fresh run folder
# The tools get a home and a runtime folder of their own, because the bench
# may run with an empty HOME and the flow's GUI library writes to both.
rm -rf "$work"
mkdir -p "$work/home" "$work/runtime"
chmod 700 "$work/runtime"
export HOME=$work/home
export XDG_RUNTIME_DIR=$work/runtime
export QT_QPA_PLATFORM=offscreen
unset DISPLAY

# Synthesis to detailed route and extraction
if ! make --no-print-directory -C "$work" --file="$flow_home/Makefile" \
        FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        "$logs/6_report.log" > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the ORFS run stopped; its log is build/flow/flow.log"
fi
for file in 6_final.odb 6_final.spef; do
    [[ -s $results/$file ]] || fail "the flow wrote no $file"
done

# Detailed route violations
# The last count in the router's log is the final one. The router's report
# lists each remaining violation, so the two must agree.
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
[[ -f $route_log ]] || fail "no detailed route log $route_log"
[[ -f $drc_report ]] || fail "no detailed route report $drc_report"
grep -q 'DRT-0198\] Complete detail routing' "$route_log" || fail "detailed routing did not complete"
violations=$(sed -n 's/.*DRT-0199\]  *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)
[[ -n $violations ]] || fail "no violation count in $route_log"
number route_violations "$violations"
listed=$(grep -c '^ *violation type:' "$drc_report" || true)
[[ $listed -eq $violations ]] || fail "the router's log gives $violations violations and its report $listed"

# Routed timing, one corner for each session
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
    name=${corner%%:*}
    if ! FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc TIMING_CORNER=$name \
            TIMING_LIBERTY=${liberty}__${corner#*:}.lib \
            openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" \
            > "$work/sta_$name.log" 2>&1; then
        tail -n 20 "$work/sta_$name.log" >&2
        fail "timing at the $name corner stopped; its log is build/flow/sta_$name.log"
    fi
    # OpenSTA takes a bad SDC line as a warning, so any warning stops the run.
    if grep -E '^\[(WARNING|ERROR)' "$work/sta_$name.log" >&2; then
        fail "timing at the $name corner gave the warnings above"
    fi
done

# Figures
slow_setup=$(figure slow setup_slack_ns)
fast_setup=$(figure fast setup_slack_ns)
slow_hold=$(figure slow hold_slack_ns)
fast_hold=$(figure fast hold_slack_ns)
cells=$(figure typical cells)
area=$(figure typical area_um2)
power=$(figure typical power_mw)

echo "route_violations = $violations"
echo "setup_slack_ns = $(worst "$slow_setup" "$fast_setup")"
echo "hold_slack_ns = $(worst "$slow_hold" "$fast_hold")"
echo "cells = $cells"
echo "area_um2 = $area"
echo "power_mw = $power"
