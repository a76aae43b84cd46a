#!/usr/bin/env bash
set -euo pipefail

run=$(realpath -m "${1:?usage: flow/run.sh RUN_FOLDER}")
here=$(dirname "$(realpath "$0")")
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$run/results/sky130hd/catsy_ctrl/base

# FLOW
# Every step runs afresh in the run folder, two cores at most.
mkdir -p "$run"
cd "$run"
rm -rf logs objects reports results
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$run" NUM_CORES=2 finish \
    > flow.log 2>&1; then
  tail -20 flow.log >&2
  echo "flow: the flow failed; see $run/flow.log" >&2
  exit 1
fi

# TIMING
# One corner a session, on the routed block with its extracted parasitics
for corner in slow fast; do
  case $corner in
    slow) lib=$kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) lib=$kit_lib/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
  esac
  CATSY_CORNER=$corner CATSY_LIB=$lib CATSY_ODB=$results/6_final.odb CATSY_SPEF=$results/6_final.spef \
    CATSY_SDC=$here/catsy_ctrl.sdc openroad -no_init -no_splash -threads 2 -exit "$here/report.tcl" \
    > "timing_$corner.log" 2>&1 || { cat "timing_$corner.log" >&2; exit 1; }
  grep -E "^$corner [a-z_]+ = " "timing_$corner.log"
done

# ROUTING
# Detailed routing writes one "violation type" line for each violation, and an empty report when clean.
drc=$run/reports/sky130hd/catsy_ctrl/base/5_route_drc.rpt
test -f "$drc" || { echo "flow: no detailed-route report at $drc" >&2; exit 1; }
echo "drc_violations = $(grep -c '^ *violation type' "$drc" || true)"
