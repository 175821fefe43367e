# suwtof build and test

PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all netlist test pixel signoff clean

all: netlist

# Synthesise pixel_logic to kit cells for the transistor benches
netlist: build/logic/pixel_logic.sp

build/logic/pixel_logic.sp: rtl/pixel_logic.sv $(wildcard synth/*)
	bash synth/netlist.sh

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
