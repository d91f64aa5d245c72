#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh : trim sequencer through the stock ORFS flow
# ==============================================================================
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
RUN_DIR=$(mkdir -p "${SIGNOFF_DIR:-$ROOT/build/flow}" && cd "${SIGNOFF_DIR:-$ROOT/build/flow}" && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2
RESULTS=$RUN_DIR/results/ihp-sg13g2/trim_ctrl/base

# ------------------------------------------------------------------------------
# Place and route
# ------------------------------------------------------------------------------

# Every run starts from an empty folder, so nothing is taken from an earlier one.
rm -rf "$RUN_DIR"/{logs,objects,reports,results}

cd "$RUN_DIR"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$ROOT/flow/config.mk" \
    HUIRET_ROOT="$ROOT" \
    WORK_HOME="$RUN_DIR" \
    NUM_CORES="$(nproc)" \
    > "$RUN_DIR/orfs.log" 2>&1 || { tail -30 "$RUN_DIR/orfs.log" >&2; echo "flow: ORFS failed" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Sign-off figures
# ------------------------------------------------------------------------------

# Each corner gets a session of its own, with one Liberty loaded, so that the
# clock latency of one corner is never mixed into the other.
report() {
  local corner=$1 liberty=$2
  FLOW_RESULTS=$RESULTS FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
  FLOW_SDC=$ROOT/flow/trim_ctrl.sdc FLOW_REPORTS=$RUN_DIR \
      openroad -no_init -no_splash -exit "$ROOT/flow/report.tcl" \
      > "$RUN_DIR/report_$corner.log" 2>&1 \
      || { tail -20 "$RUN_DIR/report_$corner.log" >&2; echo "flow: report at $corner failed" >&2; exit 1; }
}

report slow "$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
report fast "$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
report typ  "$PLATFORM_DIR/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

figure() {
  local value
  value=$(sed -n "s/^$1 = \(-\?[0-9.eE+-]*\)$/\1/p" "$2" | tail -1)
  [[ -n $value ]] || { echo "flow: no $1 in $2" >&2; exit 1; }
  echo "$value"
}

# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
      "$RUN_DIR/logs/ihp-sg13g2/trim_ctrl/base/5_2_route.json")
[[ $drc =~ ^[0-9]+$ ]] || { echo "flow: no routing DRC count" >&2; exit 1; }

violations=$drc
for corner in slow fast; do
  for kind in antenna slew capacitance fanout; do
    count=$(figure "${kind}_violations" "$RUN_DIR/report_$corner.log")
    violations=$((violations + count))
  done
done

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

setup_slow=$(figure setup_slack_ns "$RUN_DIR/report_slow.log")
hold_slow=$(figure hold_slack_ns "$RUN_DIR/report_slow.log")
setup_fast=$(figure setup_slack_ns "$RUN_DIR/report_fast.log")
hold_fast=$(figure hold_slack_ns "$RUN_DIR/report_fast.log")
power=$(figure total_power_uw "$RUN_DIR/report_typ.log")

echo "violations = $violations"
echo "route_drc_errors = $drc"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "controller_power_uw = $power"
