#!/bin/bash
# Takes pll_logic through the stock OpenROAD flow and times the result one corner at a time.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

# STOCK FLOW
make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" \
    NUM_CORES=2 finish

# CORNER TIMING
# Each corner is timed with its own Liberty alone, as sign-off does.
results="$work/results/sky130hd/pll_logic/base"
reports="$work/reports/sky130hd/pll_logic/base"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for corner in slow fast; do
    case $corner in
        slow) liberty="$lib/sky130_fd_sc_hd__ss_100C_1v60.lib" ;;
        fast) liberty="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
    esac
    CORNER_LIBERTY="$liberty" RESULTS="$results" CONSTRAINTS="$root/flow/pll_logic.sdc" \
        REPORT="$reports/corner_$corner.rpt" \
        openroad -no_init -exit "$root/flow/corner_timing.tcl" > "$work/corner_$corner.log" 2>&1
done
