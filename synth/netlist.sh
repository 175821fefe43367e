#!/usr/bin/env bash
# Pixel logic to kit cells
set -euo pipefail

cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
export TMPDIR=/tmp

KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY=$KIT/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
OUT=build/logic
mkdir -p "$OUT"

# Probe cells carry metal on every layer, lpflow cells need a second supply and
# the _0 cells are too weak for 500 MHz edges
DONT_USE="-dont_use *probe* -dont_use *lpflow* -dont_use *dlygate* -dont_use *dlymetal* -dont_use *_0"

# Synthesise
echo "netlist: yosys" >&2
yosys -q -l "$OUT/yosys.log" -p "
  read_liberty -lib $LIBERTY
  read_slang rtl/pixel_logic.sv --top pixel_logic
  hierarchy -check -top pixel_logic
  synth -top pixel_logic -flatten
  dfflibmap -liberty $LIBERTY $DONT_USE
  abc -liberty $LIBERTY $DONT_USE
  opt_clean -purge
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
  insbuf -buf sky130_fd_sc_hd__buf_1 A X
  opt_clean -purge
  check -assert -noinit
  tee -o $OUT/pixel_logic.stat stat -liberty $LIBERTY
  write_verilog -noattr -noexpr -nohex -nodec $OUT/pixel_logic.v
"

# Only kit cells may remain
if grep -q '\$_' "$OUT/pixel_logic.v"; then
  echo "netlist: unmapped yosys cells in $OUT/pixel_logic.v" >&2
  exit 1
fi

# Write the kit pin order
echo "netlist: OpenROAD write_cdl" >&2
TECH_LEF=$KIT/techlef/sky130_fd_sc_hd__nom.tlef \
CELL_LEF=$KIT/lef/sky130_fd_sc_hd.lef \
CELL_CDL=$KIT/cdl/sky130_fd_sc_hd.cdl \
NETLIST_VERILOG=$OUT/pixel_logic.v \
NETLIST_CDL=$OUT/pixel_logic.cdl \
  openroad -no_init -no_splash -exit synth/write_cdl.tcl > "$OUT/openroad.log" 2>&1 || {
    tail -20 "$OUT/openroad.log" >&2
    exit 1
  }

# Fix the port order and add the supplies
python3 synth/cdl_to_spice.py "$OUT/pixel_logic.cdl" "$OUT/pixel_logic.sp"
