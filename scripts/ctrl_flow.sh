#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
design=$root/flow/levwake_ctrl
work=${SIGNOFF_DIR:-$root/build/ctrl_flow}
kit_lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
: "${FLOW_HOME:?FLOW_HOME is not set}"

fail() {
    echo "ctrl_flow: $*" >&2
    exit 1
}

value() {
    local found
    found=$(awk -v key="$2" '$1 == "result" && $2 == key { print $3 }' "$1")
    [[ $found =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $2 in $1"
    echo "$found"
}

# clean start
# stale results could hide a failed step
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results} "$work"/flow.{log,time} "$work"/timing_*.{log,rpt}

# stock flow
# make runs in the work folder because extraction writes a file into its working directory
cd "$work"
/usr/bin/time -f "%e %U %S" -o flow.time \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" finish \
    > flow.log 2>&1 \
    || { tail -n 30 flow.log >&2; fail "the flow failed, see $work/flow.log"; }
read -r wall user system < flow.time
awk -v w="$wall" -v u="$user" -v s="$system" 'BEGIN { printf "flow: %.0f s of CPU, %.0f s wall\n", u + s, w }'

results=$work/results/sky130hd/levwake_ctrl/base
reports=$work/reports/sky130hd/levwake_ctrl/base
logs=$work/logs/sky130hd/levwake_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "missing $file"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"

# routing drc
# the report has one entry a violation and is empty when clean, and the router's own count must agree
drc=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
drc_metric=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json") || fail "no drc count in $logs/5_2_route.json"
[ "$drc" = "$drc_metric" ] || fail "the drc report has $drc entries and the router counted $drc_metric"

# corners
# one library a session, so that neither corner's clock latency leaks into the other
declare -A library=([slow]=sky130_fd_sc_hd__ss_100C_1v60 [fast]=sky130_fd_sc_hd__ff_n40C_1v95)
declare -A slack electrical antennas early_setup early_hold code_out
for corner in slow fast; do
    log=$work/timing_$corner.log
    LIB=$kit_lib/${library[$corner]}.lib ODB=$results/6_final.odb SPEF=$results/6_final.spef \
        SDC=$design/constraint.sdc REPORT=$work/timing_$corner.rpt \
        openroad -no_splash -threads 1 -exit "$design/corner_timing.tcl" > "$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "timing failed at the $corner corner"; }

    setup=$(value "$log" setup_ns)
    hold=$(value "$log" hold_ns)
    slack[$corner]=$(awk -v s="$setup" -v h="$hold" 'BEGIN { printf "%.4f", (s < h) ? s : h }')
    early_setup[$corner]=$(value "$log" early_setup_ns)
    early_hold[$corner]=$(value "$log" early_hold_ns)
    code_out[$corner]=$(value "$log" code_clock_to_output_ns)
    electrical[$corner]=$(value "$log" electrical)
    antennas[$corner]=$(value "$log" antennas)
    awk -v c="$corner" -v s="$setup" -v h="$hold" \
        '$2 == "worst_max_end" { setup_end = $3 } $2 == "worst_min_end" { hold_end = $3 }
        END { printf "%s: setup %.3f ns at %s, hold %.3f ns at %s\n", c, s, setup_end, h, hold_end }' "$log"
done

# antennas do not depend on the corner, so the slow session's count serves
violations=$((drc + antennas[slow] + electrical[slow] + electrical[fast]))
echo "routing drc $drc, antennas ${antennas[slow]}, slew, capacitance and fanout ${electrical[slow]} slow and ${electrical[fast]} fast"

echo "violations = $violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"

# the arbiter's decision and the code against the bounds that the constraints take from the macro bench
awk -v s="${early_setup[slow]}" -v h="${early_hold[fast]}" -v c="${code_out[slow]}" 'BEGIN {
    printf "early_setup_slack_slow_ns = %.4f\nearly_hold_slack_fast_ns = %.4f\ncode_clock_to_output_slow_ns = %.4f\n", s, h, c }'
