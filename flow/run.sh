#!/usr/bin/env bash
# =============================================================================
# run.sh   Stock ORFS flow of freq_counter and its figures
# =============================================================================
set -uo pipefail

cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
config=$root/flow/config.mk

fail() {
    echo "flow: $*" >&2
    exit 1
}

# =============================================================================
# Tools
# =============================================================================

for tool in make openroad yosys klayout tclsh; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
    || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] \
    || fail "PDK_ROOT does not hold sky130A"

# The flow's make must not inherit the variables or job server of a make
# that called this script.
orfs() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$config" WORK_HOME="$work" "$@"
}

orfs_var() {
    local line
    line=$(orfs -s "print-$1" 2>/dev/null | grep "^$1: ") || fail "ORFS does not define $1"
    echo "${line#"$1: "}"
}

# =============================================================================
# Flow
# =============================================================================

# Every run starts afresh, since the stock flow does not track the SDC or
# the configuration.
rm -rf "$work"
mkdir -p "$work"

echo "flow: ORFS to the routed design, log in build/flow/flow.log" >&2
start=$SECONDS
orfs finish >"$work/flow.log" 2>&1 || fail "ORFS failed, see build/flow/flow.log"
echo "flow: ORFS took $((SECONDS - start)) s" >&2

results=$(orfs_var RESULTS_DIR)
slow=$(orfs_var SLOW_LIB_FILES)
fast=$(orfs_var FAST_LIB_FILES)

# =============================================================================
# Measurement
# =============================================================================

measure() {
    local part=$1 libs=$2
    FLOW_PART=$part FLOW_LIBS=$libs FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
        openroad -no_init -exit -threads 2 "$root/flow/measure.tcl" \
        >"$work/measure_$part.log" 2>&1 \
        || fail "measurement of $part failed, see build/flow/measure_$part.log"
}

measure slow   "$slow"
measure fast   "$fast"
measure layout ""

if [ -n "${SIGNOFF_DIR:-}" ] && [ -d "$SIGNOFF_DIR" ]; then
    cp "$work"/measure_*.log "$SIGNOFF_DIR"/
fi

tclsh "$root/flow/figures.tcl" \
    "$work/measure_slow.log" "$work/measure_fast.log" "$work/measure_layout.log"
