#!/usr/bin/env bash
# Sequencer through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys runs abc in TMPDIR
export TMPDIR=/tmp

echo "flow: sequencer into $work"
make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
echo "flow: routed, results in $work/results"
