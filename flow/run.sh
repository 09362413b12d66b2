#!/bin/bash
# The stock OpenROAD flow for roatix_ctrl on ihp-sg13g2, then the timing of
# 6_final.odb at each corner and its routing checks; prints the figures.
#   bash flow/run.sh [WORK]    (WORK: $SIGNOFF_DIR under signoff, else build/flow)
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
cores=${NUM_CORES:-2}
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
final=$work/results/ihp-sg13g2/roatix_ctrl/base/6_final.odb
checks=$work/checks

run() {
    local log=$1
    shift
    if ! "$@" > "$log" 2>&1; then
        tail -n 20 "$log"
        echo "flow: failed, see $log" >&2
        exit 1
    fi
}

# a fresh run every time, since make does not see edits to the configuration
rm -rf "$work"/{logs,objects,reports,results} "$checks"
mkdir -p "$checks"
run "$work/flow.log" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" finish

# one corner loaded in each session
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    ROATIX_CORNER=$corner ROATIX_LIB=$liberty ROATIX_ODB=$final ROATIX_SDC=$root/flow/roatix_ctrl.sdc \
        ROATIX_OUT=$checks run "$checks/timing_$corner.log" \
        openroad -no_init -exit -threads "$cores" "$root/flow/timing.tcl"
done
ROATIX_LIB=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ROATIX_ODB=$final ROATIX_OUT=$checks \
    run "$checks/routed.log" openroad -no_init -exit -threads "$cores" "$root/flow/routed.tcl"

python3 "$root/flow/report.py" "$checks"
