#!/bin/bash
# flow/run.sh WORK: the stock flow on rtl/ in WORK, then the slack, area and power of the routed block
set -euo pipefail
flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

flow_home=${FLOW_HOME:-/opt/orfs/flow}

orfs() {
  make --no-print-directory -C "$work" -f "$flow_home/Makefile" DESIGN_CONFIG="$flow/config.mk" "$@"
}

orfs NUM_CORES="${NUM_CORES:-4}" finish

# 550 MHz is the 2.2 GHz reference over four, 600 MHz its 2.4 GHz stretch
for period in 1818 1667; do
  CLK4_PERIOD_PS=$period FLOW_SDC="$flow/constraint.sdc" \
    orfs run RUN_SCRIPT="$flow/report.tcl" RUN_LOG_NAME_STEM="report_$period"
done
