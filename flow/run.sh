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
# Each corner is timed with its own Liberty alone, as sign-off does. The bench passes the
# Liberty that config.mk names, and an old report is removed first so that it is never read.
results="$work/results/sky130hd/pll_logic/base"
reports="$work/reports/sky130hd/pll_logic/base"
for corner in slow fast; do
    case $corner in
        slow) liberty="${SLOW_LIBERTY:?no slow Liberty given}" ;;
        fast) liberty="${FAST_LIBERTY:?no fast Liberty given}" ;;
    esac
    rm -f "$reports/corner_$corner.rpt"
    CORNER_LIBERTY="$liberty" RESULTS="$results" CONSTRAINTS="$root/flow/pll_logic.sdc" \
        REPORT="$reports/corner_$corner.rpt" \
        openroad -no_init -exit "$root/flow/corner_timing.tcl" > "$work/corner_$corner.log" 2>&1
done
