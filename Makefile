# suwtof build and test

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export TMPDIR ?= /tmp

.PHONY: all netlist flow routed layout layout-png extracted test pixel signoff crossings clkc-skew sclk-gate holdoff-sweep plots range-record logic-power clean

all: netlist

# Synthesise pixel_logic to kit cells for the transistor benches
netlist: build/logic/pixel_logic.sp

build/logic/pixel_logic.sp: rtl/pixel_logic.sv $(wildcard synth/*)
	bash synth/netlist.sh

# Place and route pixel_logic and tof_decode with the stock flow, and time them
# at the slow and fast corners
FLOW_RESULTS = build/flow/pixel_logic/results/sky130hd/pixel_logic/base

flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: rtl/pixel_logic.sv rtl/tof_decode.sv $(wildcard flow/*)
	bash flow/run.sh

# Routed pixel_logic with its clock trees, hold cells and extracted wire loads
routed: build/logic/pixel_logic_routed.sp

build/logic/pixel_logic_routed.sp: $(FLOW_RESULTS)/6_final.odb synth/routed.sh synth/write_routed_cdl.tcl synth/cdl_to_spice.py
	bash synth/routed.sh

# Draw the fine TDC
layout: build/layout/fine_tdc.gds

build/layout/fine_tdc.gds: layout/fine_tdc.py
	$(LAYOUT_PYTHON) layout/fine_tdc.py --output $@

# Extract the drawn fine TDC with signoff (Magic, capacitance only), then write each group of
# identical transistor fingers as one instance and move couplings under 0.05 fF to ground,
# which gives the netlist that the benches simulate
extracted: build/merged/fine_tdc.spice

build/extracted/fine_tdc.spice: build/layout/fine_tdc.gds $(wildcard circuit/*.sp) signoff/fine_tdc.toml
	signoff extract -D merged= signoff/fine_tdc.toml fine_tdc

build/merged/fine_tdc.spice: build/extracted/fine_tdc.spice layout/merge_fingers.py layout/ground_couplings.py
	$(PYTHON) layout/merge_fingers.py $< build/merged/fine_tdc.fingers.spice
	$(PYTHON) layout/ground_couplings.py build/merged/fine_tdc.fingers.spice $@

# Picture of the fine TDC layout, committed with its generator
layout-png: build/layout/fine_tdc.gds
	$(LAYOUT_PYTHON) layout/render_png.py build/layout/fine_tdc.gds doc/fine_tdc_layout.png

# Run the unit tests of the measurement code and the RTL
test: netlist
	$(PYTHON) -m pytest -q tests

# Simulate the whole pixel at the typical corner
pixel: netlist extracted
	signoff sim signoff/suwtof.toml pixel --corner tt

# Record the shortest block benches at the crossing corners, outside the sign-off
crossings:
	$(PYTHON) benches/crossings.py

# Record the whole pixel at ff_hot with CLKC 150 ps early and late, outside the sign-off
clkc-skew: netlist
	$(PYTHON) benches/clkc_skew.py

# Record the hold-off against VHOLD at the sign-off corners, outside the sign-off
holdoff-sweep:
	$(PYTHON) benches/holdoff_sweep.py

# Run the datasheet's benches at the sign-off corners and draw its plots, committed with their generator
plots: netlist extracted holdoff-sweep
	$(PYTHON) benches/plots.py

# Record the timed model over the whole 20 us window, outside the sign-off. Set DELAYS to a
# delay include that the model bench wrote to record a corner, instead of the ideal delays.
DELAYS ?= model/pixel_model_delays.svh

range-record:
	$(PYTHON) benches/range_record.py --delays $(DELAYS)
# Record the sampler clock gate at ss_cold with the STOP stepped through its setup window, outside the sign-off
sclk-gate: extracted
	mkdir -p build/sclk_gate
	signoff sim benches/sclk_gate.toml sclk_gate --corner ss_cold --samples 0 > build/sclk_gate/run.txt 2>&1; \
	status=$$?; cat build/sclk_gate/run.txt; \
	cp build/signoff/suwtof-sclk-gate.sim.sclk_gate/spec/sclk_gate/ss_cold/command.log build/sclk_gate/command.log \
	&& grep '^|' build/sclk_gate/command.log > build/sclk_gate/table.md && cat build/sclk_gate/table.md || status=1; \
	exit $$status

# Record the power of pixel_logic alone at tt, armed with both clocks running, its kit cells
# extracted, outside the sign-off. Set LOGIC=routed for the routed netlist.
LOGIC ?= synthesised
LOGIC_NETLIST = $(if $(filter routed,$(LOGIC)),pixel_logic_routed.sp,pixel_logic.sp)

logic-power: build/logic/$(LOGIC_NETLIST)
	mkdir -p build/logic_power
	sed 's#^\.include \.\./build/logic/pixel_logic\.sp$$#.include ../logic/$(LOGIC_NETLIST)#' \
		benches/logic_power.sp > build/logic_power/logic_power.sp
	grep -q '^\.include \.\./logic/$(LOGIC_NETLIST)$$' build/logic_power/logic_power.sp
	signoff sim benches/logic_power.toml logic_power --corner tt --out build/logic_power/$(LOGIC)

# Run the whole sign-off
signoff: netlist extracted
	signoff run signoff/suwtof.toml

clean:
	rm -rf build spec
