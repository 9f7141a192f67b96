#!/usr/bin/env bash
# Runs the kit's stock OpenROAD flow on ttd_ctrl and prints its routing and slack figures.
set -euo pipefail

root=$(pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/ctrl_flow}")
mkdir -p "$out"

# FLOW
# Every result stays under $out, and the flow's own folder is only read.
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
        CTRL_ROOT="$root" NUM_CORES=2 > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log"
    echo "ctrl_flow: the OpenROAD flow failed, see $out/flow.log" >&2
    exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

# FIGURES
# Detailed-route DRC and antenna counts, and the finish stage's worst slacks, which
# OpenSTA takes over both corners with the derate of the SDC.
logs="$out/logs/sky130hd/ttd_ctrl/base"
python3 -m khudel.flow_figures "$logs/5_2_route.json" "$logs/6_report.json"
