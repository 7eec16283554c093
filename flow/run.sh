#!/usr/bin/env bash
# Controller through the stock OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}
work=${work:-$root/build/flow}

# Check the flow and the kit
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
test -f "$FLOW_HOME/Makefile" || { echo "flow: no OpenROAD-flow-scripts in $FLOW_HOME" >&2; exit 1; }
test -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" || { echo "flow: no sky130A in $PDK_ROOT" >&2; exit 1; }
for tool in yosys openroad klayout make; do
  command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
log=$work/flow.log
: > "$log"

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

# Run each stage, stopping at the first that fails
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      "$stage" >> "$log" 2>&1; then
    tail -n 30 "$log"
    echo "flow: $stage failed, see $log" >&2
    exit 1
  fi
done

# Read the figures
cd "$root"
python3 -m lyncet.flow_figures "$work"
