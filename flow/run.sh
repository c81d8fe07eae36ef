#!/usr/bin/env bash
# Jorvane logic flow
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME is not set}"
out=$(realpath -m "${1:?usage: flow/run.sh OUT [TARGET]}")
target=${2:-finish}
here=$(cd "$(dirname "$0")" && pwd)

# run the stock flow in OUT, two OpenROAD threads
mkdir -p "$out"
cd "$out"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" NUM_CORES=2 "$target"
