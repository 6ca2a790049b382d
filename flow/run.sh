#!/usr/bin/env bash
# trim_ctrl through the OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=$(cd "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}" && pwd)
openroad=${OPENROAD_EXE:-$flow_home/../tools/install/OpenROAD/bin/openroad}
threads=2

design=trim_ctrl
platform=ihp-sg13g2
variant=base
work=$root/build/flow
results=$work/results/$platform/$design/$variant
logs=$work/logs/$platform/$design/$variant
reports=$work/reports/$platform/$design/$variant
objects=$work/objects/$platform/$design/$variant

# Reports go to the sign-off run folder when there is one
out=$work
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    mkdir -p "$SIGNOFF_DIR"
    out=$(cd "$SIGNOFF_DIR" && pwd)
fi
log=$out/flow.log

say() { echo "flow: $*"; }
fail() { echo "flow: $*" >&2; exit 1; }

started=$(date +%s)
say "trim_ctrl on $platform, work folder $work"

# Start clean so that every figure comes from the present sources
rm -rf "$results" "$logs" "$reports" "$objects"
mkdir -p "$work"
: >"$log"

# Run the stock flow stage by stage
# A calling make's flags would leak into the flow's own make.
unset MAKEFLAGS MFLAGS MAKELEVEL
for stage in synth floorplan place cts route finish; do
    stage_started=$(date +%s)
    say "$stage"
    if ! make -C "$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$flow_home" \
        WORK_HOME="$work" FLOW_VARIANT="$variant" NUM_CORES="$threads" \
        "$stage" >>"$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "$stage failed, see $log"
    fi
    say "$stage finished in $(($(date +%s) - stage_started)) s"
done

# Check the final database, parasitics and GDS
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s $results/$file ]] || fail "the flow left no $file"
done

# Read one metric of the flow, failing when it is missing
metric() {
    local file=$1 key=$2 value
    [[ -s $file ]] || fail "missing metrics file $file"
    value=$(jq -r --arg key "$key" '.[$key] // empty' "$file")
    [[ $value =~ ^[0-9]+$ ]] || fail "no count $key in $file"
    echo "$value"
}

# Count violations
# Routing DRC markers of the final detailed route, and the max slew, max capacitance
# and max fanout violations of the flow's final report.
drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
slew=$(metric "$logs/6_report.json" finish__timing__drv__max_slew)
capacitance=$(metric "$logs/6_report.json" finish__timing__drv__max_cap)
fanout=$(metric "$logs/6_report.json" finish__timing__drv__max_fanout)
violations=$((drc + slew + capacitance + fanout))
say "routing DRC $drc, max slew $slew, max capacitance $capacitance, max fanout $fanout"

# Time each corner on its own
declare -A liberty=(
    [slow]=$flow_home/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$flow_home/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
declare -A slack
for corner in slow fast; do
    say "timing the $corner corner"
    figures=$out/timing_$corner.txt
    rm -f "$figures"
    if ! TIMING_CORNER=$corner \
        TIMING_LIBERTY=${liberty[$corner]} \
        TIMING_ODB=$results/6_final.odb \
        TIMING_SPEF=$results/6_final.spef \
        TIMING_SDC=$root/flow/constraint.sdc \
        TIMING_REPORT=$out/timing_$corner.rpt \
        TIMING_FIGURES=$figures \
        "$openroad" -exit -no_init -threads "$threads" "$root/flow/slack.tcl" \
        >"$out/timing_$corner.log" 2>&1; then
        tail -n 20 "$out/timing_$corner.log" >&2
        fail "timing at $corner failed, see $out/timing_$corner.log"
    fi
    [[ -s $figures ]] || fail "timing at $corner wrote no figures"

    setup=$(awk '$1 == "setup" {print $2}' "$figures")
    hold=$(awk '$1 == "hold" {print $2}' "$figures")
    cells=$(awk '$1 == "cells" {print $2}' "$figures")
    number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
    [[ $setup =~ $number && $hold =~ $number ]] || fail "unreadable slack at $corner"
    slack[$corner]=$(awk -v setup="$setup" -v hold="$hold" \
        'BEGIN {printf "%.4f", (setup < hold) ? setup : hold}')
    say "$corner setup slack $setup ns, hold slack $hold ns, $cells cells without fill"
done

say "finished in $(($(date +%s) - started)) s"

echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "violations = $violations"
