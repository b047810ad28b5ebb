#!/bin/sh
# =============================================================================
# decimator.sh : sinc3 decimator through the stock OpenROAD flow
# =============================================================================

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/decimator_flow}

: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"

mkdir -p "$work"
cd "$work"

# Yosys's ABC can hang when TMPDIR is long and no terminal is set.
export TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/decimator/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT=base \
  NUM_CORES=2 \
  finish drc
