SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG := signoff/pa.toml
CELL_CONFIGS := signoff/pa_output.toml signoff/bias_dac.toml
export TMPDIR ?= /tmp

.PHONY: all rtl netlist layout test system crossings check clean

all: rtl netlist layout

# calibration logic, compiled for ngspice's d_cosim
rtl: build/pa_cal.vvp

build/pa_cal.vvp: rtl/pa_cal.sv rtl/pa_cal_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/pa_cal_cosim.sv rtl/pa_cal.sv

# the dac's unit array, compared with circuit/bias_dac.spice by the sign-off run
netlist: build/netlist/bias_dac.spice

build/netlist/bias_dac.spice: scripts/bias_dac_netlist.py
	python3 scripts/bias_dac_netlist.py $@

# drawn core, pa_output and bias_dac
layout:
	$(PYTHON_EXE) layout/core.py build/gds

test:
	$(PYTHON_EXE) -m unittest discover -s tests -p 'test_*.py' -v

# block benches at the crossings of the specification's ranges, outside the sign-off run
crossings: rtl netlist layout
	python3 scripts/crossings.py

system: rtl
	$(SIGNOFF) sim $(CONFIG) system --corner tt

check: rtl netlist layout test
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)
	for config in $(CELL_CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
