#!/usr/bin/env bash
# ------------------------------------------------------------------------
# run.sh    calibration FSM through the stock ORFS flow on sky130hd
# ------------------------------------------------------------------------

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
limit="${FLOW_TIMEOUT:-1200}"
report_limit="${FLOW_REPORT_TIMEOUT:-300}"

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

for tool in make openroad yosys klayout python3 timeout; do
    command -v "$tool" >/dev/null || fail "$tool not found on PATH"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS Makefile"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
for file in rtl/rimreg_fsm.sv flow/config.mk flow/constraint.sdc flow/report.tcl flow/figures.py; do
    [ -f "$root/$file" ] || fail "$file is missing"
done

work="$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")"
case "$work/" in
    "$(realpath -m "$FLOW_HOME")"/*) fail "the work folder $work lies in FLOW_HOME" ;;
esac
orfs="$work/orfs"
rm -rf "$orfs"
mkdir -p "$orfs"

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp
flow=(make -f "$FLOW_HOME/Makefile" --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2)

# ------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------

start=$SECONDS
status=0
(cd "$orfs" && timeout "$limit" "${flow[@]}" finish) >"$work/flow.log" 2>&1 || status=$?
[ "$status" -ne 124 ] || fail "the flow timed out after $limit s (log: $work/flow.log)"
[ "$status" -eq 0 ] || fail "the flow stopped with status $status: $(grep -m1 -E '\[ERROR|Error' "$work/flow.log" || tail -n1 "$work/flow.log")"
echo "run.sh: flow took $((SECONDS - start)) s, log in $work/flow.log" >&2

# The flow's own paths and libraries, as its Makefile sets them.
flow_var() {
    local printed line
    printed="$(cd "$orfs" && "${flow[@]}" -s "print-$1")" || fail "the flow does not print $1"
    line="$(grep "^$1: " <<<"$printed")" || fail "the flow does not print $1"
    [ "$(wc -l <<<"$line")" -eq 1 ] || fail "the flow prints $1 more than once"
    line="${line#"$1: "}"
    [ -n "$line" ] || fail "the flow's $1 is empty"
    printf '%s' "$line"
}
results="$(flow_var RESULTS_DIR)"
reports="$(flow_var REPORTS_DIR)"
logs="$(flow_var LOG_DIR)"
slow_libs="$(flow_var SLOW_LIB_FILES)"
fast_libs="$(flow_var FAST_LIB_FILES)"

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    [ -f "$file" ] || fail "the flow left no $file"
done

# ------------------------------------------------------------------------
# Timing and antennas of the routed design
# ------------------------------------------------------------------------

report="$work/flow_report.txt"
rm -f "$report"
status=0
REPORT_DB="$results/6_final.odb" REPORT_SPEF="$results/6_final.spef" \
REPORT_SDC="$root/flow/constraint.sdc" REPORT_OUT="$report" \
SLOW_LIB_FILES="$slow_libs" FAST_LIB_FILES="$fast_libs" \
    timeout "$report_limit" openroad -exit -no_init -no_splash -threads 2 "$root/flow/report.tcl" \
    >"$work/report.log" 2>&1 || status=$?
[ "$status" -ne 124 ] || fail "the timing report timed out after $report_limit s"
[ "$status" -eq 0 ] || fail "the timing report stopped with status $status: $(tail -n1 "$work/report.log")"

python3 "$root/flow/figures.py" "$report" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"
