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

if ! RESULTS_DIR="$work/results" REPORTS_DIR="$work/reports" FLOW_SDC="$root/flow/kengro_ctrl.sdc" \
     PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
     openroad -no_init -threads 2 -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1; then
    tail -n 30 "$work/report.log" >&2
    echo "report failed, see build/flow/report.log" >&2
    exit 1
fi

cd "$root"
python3 -m measure.flow_report "$work"
