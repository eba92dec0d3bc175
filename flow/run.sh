#!/bin/bash
# Runs pavdrive_logic through the kit's stock OpenROAD flow into build/flow, one stage at a time:
# 'run.sh floorplan' starts afresh and stops after the floorplan, 'run.sh finish' goes on from it
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/asap7/pavdrive_logic/base
stage=${1:-}

# the flow from $FLOW_HOME alone, checked before anything in build/flow is cleared
if [ -z "${FLOW_HOME:-}" ]; then
  echo "FLOW_HOME is not set. Point it at the folder that holds OpenROAD-flow-scripts (its Makefile and platforms/)." >&2
  exit 2
fi
if [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "FLOW_HOME ($FLOW_HOME) holds no Makefile. Point it at the folder that holds OpenROAD-flow-scripts (its Makefile and platforms/)." >&2
  exit 2
fi

# Two threads on every machine, as in the run that closed timing, so that no machine's thread
# count can move the placement, and a 2-core machine is not oversubscribed
cores=2

case $stage in
  floorplan)
    rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results "$work"/time_*.txt
    ;;
  finish)
    # Continue only from a floorplan of this run, so no stale layout is routed
    if [ ! -f "$results/2_floorplan.odb" ] || [ ! -f "$work/time_floorplan.txt" ]; then
      echo "no floorplan in $work: run $0 floorplan first" >&2
      exit 2
    fi
    rm -f "$work/time_finish.txt"
    ;;
  *)
    echo "usage: $0 floorplan|finish" >&2
    exit 2
    ;;
esac
mkdir -p "$work"

export PAVDRIVE_ROOT=$root
export OMP_NUM_THREADS=$cores
/usr/bin/time -v -o "$work/time_$stage.txt" \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_HOME="$FLOW_HOME" NUM_CORES="$cores" "$stage"
