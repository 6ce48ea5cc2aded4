#!/bin/sh
# usage: sh flow/run.sh [WORK_FOLDER], by default $SIGNOFF_DIR, else build/flow
set -u

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-build/flow}}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
design=sky130hd/search_logic/base

[ -f "$flow_home/Makefile" ] || fail "no ORFS flow in $flow_home (set FLOW_HOME)"
command -v make >/dev/null 2>&1 || fail "make is not on the PATH"
mkdir -p "$work" || fail "cannot make the work folder $work"
work=$(cd "$work" && pwd)
logs=$work/logs/$design
reports=$work/reports/$design
results=$work/results/$design

# flags of a calling make would reach the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

orfs() {
    make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# every run starts clean, because the flow's make does not see a changed configuration
rm -rf "$logs" "$reports" "$results" "$work/objects/$design" "$work"/timing_*.log \
    "$work/search_logic.v" "$work/search_logic.spice" "$work"/*.subckt
if ! orfs >"$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the ORFS flow failed, see $work/flow.log"
fi

# violations: detailed routing, antennas, and the design rule and timing counts of the final report
count() {
    value=$(sed -n "s/$2/\\1/p" "$1" 2>/dev/null | tail -n 1)
    case $value in
        ''|*[!0-9]*) fail "no $3 count in $1" ;;
    esac
    echo "$value"
}
route_log=$logs/5_2_route.log
finish_report=$reports/6_finish.rpt
violations=0
for found in \
    "$(count "$route_log" '^\[INFO DRT-0199\] *Number of violations = \([0-9]*\)\.$' 'routing violation')" \
    "$(count "$route_log" '^\[INFO ANT-0002\] Found \([0-9]*\) net violations\.$' 'antenna violation')" \
    "$(count "$finish_report" '^max slew violation count \([0-9]*\)$' 'max slew')" \
    "$(count "$finish_report" '^max cap violation count \([0-9]*\)$' 'max cap')" \
    "$(count "$finish_report" '^max fanout violation count \([0-9]*\)$' 'max fanout')" \
    "$(count "$finish_report" '^setup violation count \([0-9]*\)$' 'setup violation')" \
    "$(count "$finish_report" '^hold violation count \([0-9]*\)$' 'hold violation')"; do
    [ -n "$found" ] || exit 1
    violations=$((violations + found))
done

# worst slack, one corner loaded at a time; the slow corner's run also writes the netlist with
# every cell, physical ones included
for corner in slow fast; do
    log=$work/timing_$corner.log
    netlist=
    [ $corner = slow ] && netlist=$results/search_logic_cells.v
    CORNER=$corner ROUTED_NETLIST=$netlist
    export CORNER ROUTED_NETLIST
    orfs run RUN_SCRIPT="$root/flow/corner_slack.tcl" RUN_LOG_NAME_STEM=timing_$corner >"$log" 2>&1 \
        || fail "timing at the $corner corner failed, see $log"
    if grep -q -E '^(Error|\[ERROR)|^Warning: There (is|are) [0-9]+ ' "$log"; then
        grep -E '^(Error|\[ERROR)|^Warning: There (is|are) [0-9]+ ' "$log" >&2
        fail "the constraints or the timing at the $corner corner are not clean, see $log"
    fi
done
[ -s "$results/search_logic_cells.v" ] || fail "no routed netlist in $results"

worst() {
    awk -v kind="$1" '
        $1 == "corner" && $3 == kind "_slack_ns" { count++; if (count == 1 || $4 < low) low = $4 }
        END { if (count != 2) exit 1; printf "%.4f\n", low }
    ' "$work/timing_slow.log" "$work/timing_fast.log"
}
setup=$(worst setup) || fail "no setup slack at both corners in $work/timing_*.log"
hold=$(worst hold) || fail "no hold slack at both corners in $work/timing_*.log"

# under signoff, the logic that it simulates must be the one routed here
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    [ -f "$SIGNOFF_NETLIST" ] || fail "no netlist $SIGNOFF_NETLIST"
    library=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    ${PYTHON:-python3} "$root/tools/verilog_to_spice.py" "$results/search_logic_cells.v" "$library" \
        >"$work/search_logic.spice" || fail "cannot make the transistor netlist of the routed logic"
    subcircuit() {
        sed -n '/^\.subckt search_logic /,/^\.ends search_logic/p' "$1"
    }
    subcircuit "$work/search_logic.spice" >"$work/routed.subckt"
    subcircuit "$SIGNOFF_NETLIST" >"$work/simulated.subckt"
    [ -s "$work/simulated.subckt" ] || fail "no subcircuit search_logic in $SIGNOFF_NETLIST"
    cmp -s "$work/routed.subckt" "$work/simulated.subckt" \
        || fail "search_logic in $SIGNOFF_NETLIST is not the netlist routed here (remake build/netlist/search_logic.spice)"
fi

cp "$results/search_logic_cells.v" "$work/search_logic.v" || fail "cannot copy the routed netlist"
echo "violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
