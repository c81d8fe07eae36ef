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
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" NUM_CORES=2)
if [ "$target" != grt ]; then
  exec "${flow[@]}" "$target"
fi

# run to global routing with yosys by make, then the stock stage scripts in two OpenROAD sessions; the second
# starts from floorplan's database, since floorplan's state in memory moves global placement
"${flow[@]}" do-yosys-canonicalize do-yosys
session() {
  JORVANE_STAGES="$2" "${flow[@]}" RUN_SCRIPT="$here/stages.tcl" RUN_LOG_NAME_STEM="$1" run
}
session 2_floorplan_session "1_synth 2_1_floorplan"
session 5_grt_session "2_2_floorplan_macro 2_3_floorplan_tapcell 2_4_floorplan_pdn 3_1_place_gp_skip_io \
  3_2_place_iop 3_3_place_gp 3_4_place_resized 3_5_place_dp 4_1_cts 5_1_grt"
