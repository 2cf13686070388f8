#!/usr/bin/env bash
# usage: flow/run.sh [RUN_FOLDER [TARGET]]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(mkdir -p "${1:-$root/build/flow_run}" && cd "${1:-$root/build/flow_run}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

# Yosys's abc can hang without a terminal when TMPDIR is a long path, so the system's own temporary folder is used.
unset TMPDIR

# The stock Makefile runs from the run folder, because OpenROAD writes scratch files into the working folder and
# nothing may land in FLOW_HOME.
cd "$run"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/skovel_ctrl/config.mk" \
  WORK_HOME="$run" FLOW_VARIANT=base NUM_CORES=1 \
  "${2:-finish}"
