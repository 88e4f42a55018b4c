#!/usr/bin/env bash
# ristrim_cal through the stock OpenROAD flow on sky130hd (flow/config.mk), then the flow bench's
# figures from its reports. Everything is written under build/flow/.
#   flow/run.sh            FLOW_CORES (default 2) sets the flow's threads
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${FLOW_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME, the folder of the OpenROAD flow Makefile, is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

start=$(date +%s)
rm -rf "$work"
mkdir -p "$work"
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES="$cores")

# synthesis to the final report, then the flow's DRC (KLayout) on the final GDS
for target in finish drc; do
  if ! "${orfs[@]}" "$target" >> "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: 'make $target' failed (build/flow/flow.log)" >&2
    exit 1
  fi
done

base=sky130hd/ristrim_cal/base
python3 "$root/flow/flow_figures.py" --reports "$work/reports/$base" --logs "$work/logs/$base"
echo "flow: wall time $(( $(date +%s) - start )) s on $cores threads"
