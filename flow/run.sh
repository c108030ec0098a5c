#!/bin/sh
# ============================================================================
# run.sh                Trim logic through the stock flow, and its timing
# ============================================================================

set -u

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd) || fail "cannot find the project root"
cd "$root" || fail "cannot enter $root"

# ----------------------------------------------------------------------------
# Tools and inputs
# ----------------------------------------------------------------------------

for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on PATH"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME holds no flow Makefile"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
for file in "$slow_lib" "$fast_lib" flow/config.mk flow/constraint.sdc flow/sta.tcl; do
    [ -r "$file" ] || fail "cannot read $file"
done
ls rtl/*.sv >/dev/null 2>&1 || fail "no RTL in rtl/"

# ----------------------------------------------------------------------------
# Work folder
# ----------------------------------------------------------------------------
# Every run starts clean, because the flow's make does not see a changed
# setting and would pass on an old result.

work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work" || fail "cannot make $work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

results=$work/results/sky130hd/trim_search/base
reports=$work/reports/sky130hd/trim_search/base
logs=$work/logs/sky130hd/trim_search/base

# Yosys's abc hangs on a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-3}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi
seconds=$(( $(date +%s) - start ))

for file in "$results/6_final.odb" "$results/6_final.spef" \
        "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    [ -f "$file" ] || fail "the flow left no $file"
done

# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------
# The router's report lists each violation left, and its log ends with the
# count. Both must agree.

listed=$(grep -c '^violation type:' "$reports/5_route_drc.rpt")
logged=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$logged" ] || fail "no violation count in $logs/5_2_route.log"
[ "$listed" -eq "$logged" ] || fail "the router reports $listed violations and logs $logged"

# ----------------------------------------------------------------------------
# Timing, one corner at a time
# ----------------------------------------------------------------------------

for corner in slow fast; do
    if [ "$corner" = slow ]; then lib=$slow_lib; else lib=$fast_lib; fi
    STA_CORNER=$corner STA_LIBERTY=$lib STA_ODB=$results/6_final.odb \
        STA_SPEF=$results/6_final.spef STA_SDC=$root/flow/constraint.sdc \
        STA_REPORTS=$reports \
        openroad -no_init -threads 1 -exit flow/sta.tcl >"$work/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$work/sta_$corner.log" >&2; fail "timing at $corner failed"; }
done

number='-\{0,1\}[0-9][0-9]*\(\.[0-9]*\)\{0,1\}'
figure() {
    value=$(sed -n "s/^$1 = \($number\)\$/\1/p" "$2" | tail -n 1)
    [ -n "$value" ] || fail "no $1 in $2"
    echo "$value"
}

setup_slow=$(figure setup_slack_slow_ns "$work/sta_slow.log") || exit 1
hold_slow=$(figure hold_slack_slow_ns "$work/sta_slow.log") || exit 1
setup_fast=$(figure setup_slack_fast_ns "$work/sta_fast.log") || exit 1
hold_fast=$(figure hold_slack_fast_ns "$work/sta_fast.log") || exit 1
cells=$(figure cell_count "$work/sta_slow.log") || exit 1
area=$(figure area_um2 "$work/sta_slow.log") || exit 1
[ "$cells" = "$(figure cell_count "$work/sta_fast.log")" ] || fail "the corners see different cell counts"

echo "route_violations = $logged"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "cell_count = $cells"
echo "area_um2 = $area"
echo "flow_seconds = $seconds"
