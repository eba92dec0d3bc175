#!/bin/bash
# Runs pavdrive_logic through the kit's stock OpenROAD flow into build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
# Two threads on every machine, as in the run that closed timing, so that no machine's thread
# count can move the placement, and a 2-core machine is not oversubscribed
cores=2

rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results "$work"/time.txt
mkdir -p "$work"

export PAVDRIVE_ROOT=$root
export OMP_NUM_THREADS=$cores
/usr/bin/time -v -o "$work/time.txt" \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_HOME="$FLOW_HOME" NUM_CORES="$cores" finish
