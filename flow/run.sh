#!/usr/bin/env bash
# taffrail_ctrl through ORFS
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${FLOW_WORK:-$ROOT/build/flow}
FLOW_HOME=${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}
PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2
RESULTS=$WORK/results/ihp-sg13g2/taffrail_ctrl/base
TIMING=$WORK/timing

# Start from an empty work folder, so that no step's result survives from an earlier run
echo "flow: cleaning $WORK"
rm -rf "$WORK"
mkdir -p "$WORK" "$TIMING"

# Run the stock flow to the final layout and its extraction
echo "flow: ORFS from synthesis to the final layout ($WORK)"
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" > "$WORK/flow.log" 2>&1 || {
    tail -40 "$WORK/flow.log" >&2
    echo "flow: ORFS failed, see $WORK/flow.log" >&2
    exit 1
}

# Time the routed block at each library corner in a session of its own; typical only for power
for corner in slow fast typ; do
    case $corner in
        slow) liberty=$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
        typ) liberty=$PLATFORM_DIR/lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
    esac
    echo "flow: timing at $corner"
    FLOW_RESULTS=$RESULTS FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_REPORT=$TIMING/$corner.rpt \
        TAFFRAIL_SDC=$ROOT/flow/taffrail_ctrl.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/corner_timing.tcl" > "$TIMING/$corner.log" 2>&1 || {
        tail -20 "$TIMING/$corner.log" >&2
        echo "flow: timing at $corner failed, see $TIMING/$corner.log" >&2
        exit 1
    }
done
echo "flow: done"
