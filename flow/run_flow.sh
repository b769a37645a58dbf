#!/usr/bin/env bash
# sar_cal from RTL to GDS through the OpenROAD flow scripts; results in build/flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/sar_cal/base
reports=$work/reports/ihp-sg13g2/sar_cal/base

# Two threads at most, because the machine is shared with long simulations.
cores=${NUM_CORES:-2}

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# RTL to GDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  PROJECT_ROOT="$root" NUM_CORES="$cores" finish 2>&1 | tee "$work/flow.log"

# The kit's minimal DRC deck is run without its density rules, because those hold for the
# whole chip, whose fill is placed at the top level.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd densityRules=false -rd threads="$cores" \
  -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" 2>&1 | tee "$work/drc.log"

echo "flow time: $(( $(date +%s) - start )) s" | tee "$work/time.txt"
