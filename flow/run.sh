#!/usr/bin/env bash
# stock ORFS flow of kengro_ctrl in build/flow, then its figures
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

rm -rf "$work"
mkdir -p "$work"

# MAKEFLAGS of the calling make would leak -s and its jobserver into ORFS
orfs=(env -u MAKEFLAGS -u MAKELEVEL make -C "$FLOW_HOME"
      DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2
      WORK_HOME="$work" RESULTS_DIR="$work/results" LOG_DIR="$work/logs"
      REPORTS_DIR="$work/reports" OBJECTS_DIR="$work/objects")

if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed, see build/flow/flow.log" >&2
    exit 1
fi

# gate-level activity of the routed netlist around the model at typical
platform="$FLOW_HOME/platforms/ihp-sg13g2"
cd "$root"
if ! iverilog -g2012 -o "$work/activity.vvp" -s rtl_activity "$platform/verilog/sg13g2_stdcell.v" \
       "$work/results/6_final.v" model/kengro_model.sv benches/rtl_activity.sv > "$work/activity_build.log" 2>&1 \
   || ! vvp -n "$work/activity.vvp" +params=tests/cases/rtl_tt.txt +vcd="$work/activity.vcd" > "$work/activity.log" 2>&1; then
    tail -n 30 "$work/activity_build.log" "$work/activity.log" >&2
    echo "activity run failed, see build/flow/activity.log" >&2
    exit 1
fi

if ! RESULTS_DIR="$work/results" REPORTS_DIR="$work/reports" FLOW_SDC="$root/flow/kengro_ctrl.sdc" \
     PLATFORM_DIR="$platform" ACTIVITY_VCD="$work/activity.vcd" \
     openroad -no_init -threads 2 -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1; then
    tail -n 30 "$work/report.log" >&2
    echo "report failed, see build/flow/report.log" >&2
    exit 1
fi

python3 -m measure.flow_report "$work"
