#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh    trim_ctrl through the stock flow, with readout
# ------------------------------------------------------------------------------

set -u -o pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run_flow.sh OUT_DIR" >&2
    exit 2
fi

start=$SECONDS
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1" || exit 1
out=$(cd "$1" && pwd)

fail() {
    echo "run_flow.sh: $*" >&2
    exit 1
}

for tool in make openroad yosys timeout; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "PDK_ROOT does not hold sky130A"

cores=$(nproc)
if [ "$cores" -gt 4 ]; then
    cores=4
fi

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# The whole script stays under 20 minutes: 16 for the flow, 90 s per corner.
work=$out/orfs
rm -rf "$work"
mkdir -p "$work"

(
    cd "$work" &&
    env WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$cores" OR_SEED=7 \
        timeout -k 10 960 make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" finish
) > "$out/flow.log" 2>&1 || fail "the flow stopped; see $out/flow.log"

results=$work/results/sky130hd/trim_ctrl/base
reports=$work/reports/sky130hd/trim_ctrl/base
logs=$work/logs/sky130hd/trim_ctrl/base

# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

# Read: the detailed router's DRC report (5_route_drc.rpt, one 'violation type'
# entry per marker, empty when clean), check_antennas after routing
# (drt_antennas.log, empty when clean) and the route stage's metrics
# (5_2_route.json), whose final DRC count must agree with the report.
drc_report=$reports/5_route_drc.rpt
antenna_report=$reports/drt_antennas.log
route_metrics=$logs/5_2_route.json

for file in "$drc_report" "$antenna_report" "$route_metrics"; do
    [ -r "$file" ] || fail "cannot read $file"
done

drc=$(grep -c '^ *violation type' "$drc_report")
counts=$(python3 - "$route_metrics" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
keys = ["detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__nets",
        "detailedroute__antenna__violating__pins"]
print(*(int(metrics[key]) for key in keys))
PY
) || fail "$route_metrics lacks the route's violation counts"
read -r router net_antennas pin_antennas <<< "$counts"

[ "$drc" -eq "$router" ] || fail "$drc_report lists $drc violations, the router counted $router"

violations=$((drc + net_antennas))

# ------------------------------------------------------------------------------
# Timing, one corner per session
# ------------------------------------------------------------------------------

# The flow platform holds one set of wire and via RC (its setRC.tcl), which the
# flow's own repair uses at both corners. The kit's tech LEF comes in min, nom
# and max versions, and each corner here takes its cut resistances from one.
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
tlef_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef
rules_dir=$PDK_ROOT/sky130A/libs.tech/openlane
odb=$results/6_final.odb
[ -r "$odb" ] || fail "cannot read $odb"

slacks=()
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib; rules=$rules_dir/rules.openrcx.sky130A.max.calibre
              tlef=$tlef_dir/sky130_fd_sc_hd__max.tlef ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib; rules=$rules_dir/rules.openrcx.sky130A.min.calibre
              tlef=$tlef_dir/sky130_fd_sc_hd__min.tlef ;;
    esac
    for file in "$lib" "$rules" "$tlef"; do
        [ -r "$file" ] || fail "cannot read $file"
    done
    log=$out/sta_$corner.log

    env TSURU_LIB="$lib" TSURU_ODB="$odb" TSURU_RULES="$rules" TSURU_TLEF="$tlef" TSURU_SDC="$root/flow/constraint.sdc" \
        TSURU_SPEF="$out/final_$corner.spef" TSURU_REPORT="$out/timing_$corner" \
        timeout -k 5 90 openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta_corner.tcl" \
        > "$log" 2>&1 || fail "timing at the $corner corner did not run; see $log"

    cuts=$(grep -c '^CUT ' "$log")
    [ "$cuts" -eq 5 ] || fail "$log sets $cuts cut resistances, expected 5"
    echo "run_flow.sh: $corner cut ohms $(grep '^CUT ' "$log" | awk '{printf "%s %s, ", $2, $3}')" >&2

    for check in setup hold; do
        value=$(grep -E "^SLACK $check -?[0-9.]+$" "$log" | tail -n 1 | awk '{print $3}')
        [ -n "$value" ] || fail "$log gives no $check slack"
        slacks+=("$value")
        echo "run_flow.sh: $corner $check slack $value ns" >&2
    done
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

echo "run_flow.sh: $drc routing, $net_antennas net antenna and $pin_antennas pin antenna violations" >&2
echo "violations = $violations"
for value in "${slacks[@]}"; do
    echo "slack_ns = $value"
done
echo "runtime_s = $((SECONDS - start))"
