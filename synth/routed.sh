#!/usr/bin/env bash
# Routed pixel_logic to kit cells with its extracted wire loads
set -euo pipefail

cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
RESULTS=${FLOW_WORK:-build/flow}/pixel_logic/results/sky130hd/pixel_logic/base
OUT=build/logic
mkdir -p "$OUT"
for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef"; do
  if [ ! -f "$file" ]; then
    echo "routed: missing $file, run make flow first" >&2
    exit 1
  fi
done

# Write the kit pin order
echo "routed: OpenROAD write_cdl" >&2
ROUTED_ODB=$RESULTS/6_final.odb \
CELL_CDL=$KIT/cdl/sky130_fd_sc_hd.cdl \
NETLIST_CDL=$OUT/pixel_logic_routed.cdl \
  openroad -no_init -no_splash -exit synth/write_routed_cdl.tcl > "$OUT/routed_openroad.log" 2>&1 || {
    tail -20 "$OUT/routed_openroad.log" >&2
    exit 1
  }

# Fix the port order, add the supplies and the wire loads
python3 synth/cdl_to_spice.py "$OUT/pixel_logic_routed.cdl" "$OUT/pixel_logic_routed.sp" --spef "$RESULTS/6_final.spef"
