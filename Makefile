SIGNOFF ?= signoff
CONFIG := signoff/pa.toml
export TMPDIR ?= /tmp

.PHONY: all rtl netlist system check clean

all: rtl netlist

# calibration logic, compiled for ngspice's d_cosim
rtl: build/pa_cal.vvp

build/pa_cal.vvp: rtl/pa_cal.sv rtl/pa_cal_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/pa_cal_cosim.sv rtl/pa_cal.sv

# the dac's unit array, compared with circuit/bias_dac.spice by the sign-off run
netlist: build/netlist/bias_dac.spice

build/netlist/bias_dac.spice: scripts/bias_dac_netlist.py
	python3 scripts/bias_dac_netlist.py $@

system: rtl
	$(SIGNOFF) sim $(CONFIG) system --corner tt

check: rtl netlist
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
