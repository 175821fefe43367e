# suwtof build and test

PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all netlist test pixel signoff crossings clkc-skew clean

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

# Record the shortest block benches at the crossing corners, outside the sign-off
crossings:
	$(PYTHON) benches/crossings.py

# Record the whole pixel at ff_hot with CLKC 150 ps early and late, outside the sign-off
clkc-skew: netlist
	$(PYTHON) benches/clkc_skew.py

# Run the whole sign-off
signoff: netlist
	signoff run signoff/suwtof.toml

clean:
	rm -rf build spec
