# suwtof build and test

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export TMPDIR ?= /tmp

.PHONY: all netlist layout layout-png test pixel signoff clean

all: netlist

# Synthesise pixel_logic to kit cells for the transistor benches
netlist: build/logic/pixel_logic.sp

build/logic/pixel_logic.sp: rtl/pixel_logic.sv $(wildcard synth/*)
	bash synth/netlist.sh

# Draw the fine TDC
layout: build/layout/fine_tdc.gds

build/layout/fine_tdc.gds: layout/fine_tdc.py
	$(LAYOUT_PYTHON) layout/fine_tdc.py --output $@

# Picture of the fine TDC layout, committed with its generator
layout-png: build/layout/fine_tdc.gds
	$(LAYOUT_PYTHON) layout/render_png.py build/layout/fine_tdc.gds doc/fine_tdc_layout.png

# Run the unit tests of the measurement code and the RTL
test: netlist
	$(PYTHON) -m pytest -q tests

# Simulate the whole pixel at the typical corner
pixel: netlist
	signoff sim signoff/suwtof.toml pixel --corner tt

# Run the whole sign-off
signoff: netlist
	signoff run signoff/suwtof.toml

clean:
	rm -rf build spec
