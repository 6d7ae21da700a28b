#!/usr/bin/env bash
# rx_logic through the kit's stock OpenROAD-flow-scripts on asap7: synthesis (Yosys, read_slang),
# floorplan, placement, clock tree, routing and the final GDS, then the platform's KLayout DRC.
# Everything is the stock flow ($FLOW_HOME/Makefile) driven by flow/config.mk and the SDC
# flow/rx_logic.sdc; this script only chooses the output folder and the thread count.
#
#   flow/run.sh [WORK]    WORK: output folder, default build/work/flow/run (emptied first)
#   NUM_CORES=N           threads for Yosys and OpenROAD, default 2
#   KOMRIX_RTL=DIR        the SystemVerilog to read, default rtl/
#
# The outputs stay under WORK: results/, reports/, logs/ and objects/ of asap7/komrix/base.
# flow/bench.py runs this script and reads the figures from those reports and logs.
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${1:-$root/build/work/flow/run}"
: "${FLOW_HOME:?FLOW_HOME is not set: OpenROAD-flow-scripts is needed}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: no $FLOW_HOME/Makefile" >&2; exit 2; }

rm -rf "$work"
mkdir -p "$work"
# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  finish drc
