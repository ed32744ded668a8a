#!/usr/bin/env bash
# Stock ORFS flow of the sequencer on sky130hd, then sign-off timing of the routed design
set -euo pipefail

root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK folder}"
threads=${FLOW_THREADS:-2}
hd_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
work=$out/orfs
results=$work/results/sky130hd/sequencer/base

mkdir -p "$out"
rm -rf "$work"

# synthesis to detailed route
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$threads" route > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    echo "flow: ORFS stopped, see $out/flow.log" >&2
    exit 1
fi

# one session for each corner
for corner in slow fast typical; do
    case $corner in
        slow) lib=$hd_lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$hd_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
        typical) lib=$hd_lib/sky130_fd_sc_hd__tt_025C_1v80.lib ;;
    esac
    if ! FLOW_CORNER=$corner FLOW_LIB=$lib FLOW_OUT=$out FLOW_ODB=$results/5_route.odb \
            FLOW_SDC=$root/flow/sequencer.sdc FLOW_RCX=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
            openroad -no_init -threads "$threads" -exit "$root/flow/report.tcl" \
            > "$out/report_$corner.log" 2>&1; then
        tail -n 20 "$out/report_$corner.log" >&2
        echo "flow: reports at $corner stopped, see $out/report_$corner.log" >&2
        exit 1
    fi
done

python3 "$root/flow/figures.py" "$out" "$work/logs/sky130hd/sequencer/base/5_2_route.json"
