#!/bin/bash
# Runs pavdrive_logic through the kit's stock OpenROAD flow into build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
# Two threads on every machine, so that each one builds the layout that closed timing (placement
# and repair are only repeatable at one thread count), and a 2-core machine is not oversubscribed
cores=2

rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results "$work"/time.txt
mkdir -p "$work"

export PAVDRIVE_ROOT=$root
/usr/bin/time -v -o "$work/time.txt" \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_HOME="$FLOW_HOME" NUM_CORES="$cores" finish
