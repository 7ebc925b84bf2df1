#!/usr/bin/env bash
# Decoder flow bench
set -euo pipefail

# Work in the run folder when signoff gives one
root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# Start afresh, since make would keep the results of an older source
rm -rf "$work/orfs"

# Run the stock flow from synthesis to the final report on two cores, then the kit's minimal DRC deck
echo "flow bench: ORFS ihp-sg13g2 on rtl/decoder.sv, log in $work/orfs.log"
start=$(date +%s)
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" \
    NUM_CORES=2 finish drc > "$work/orfs.log" 2>&1; then
  tail -30 "$work/orfs.log" >&2
  echo "flow bench: the flow failed" >&2
  exit 1
fi
echo "flow bench: flow done in $(( $(date +%s) - start )) s"

# Print the figures from the flow's own reports
python3 -m tauquad.flow "$work/orfs"
