SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG := signoff/pa.toml
export TMPDIR ?= /tmp

.PHONY: all rtl netlist layout extracted test logic flow system crossings gate-resistance two-tone predistortion datasheet check clean

all: rtl netlist layout extracted

# calibration logic, compiled for ngspice's d_cosim
rtl: build/pa_cal.vvp

build/pa_cal.vvp: rtl/pa_cal.sv rtl/pa_cal_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/pa_cal_cosim.sv rtl/pa_cal.sv

# the dac's unit array, compared with circuit/bias_dac.spice by the sign-off run
netlist: build/netlist/bias_dac.spice

build/netlist/bias_dac.spice: scripts/bias_dac_netlist.py
	python3 scripts/bias_dac_netlist.py $@

# drawn cells, one klayout script and one configuration each; those with fingers are merged for the amplifier
DRAWN := pa_output bias_dac sense_pair comparator pa_driver pa_match bias_ref
MERGED := pa_output bias_dac comparator pa_driver bias_ref
CELL_CONFIGS := $(DRAWN:%=signoff/%.toml)

layout:
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/$$cell.py build/gds || exit 1; done

# magic's per-finger extraction of the drawn cells, merged into multi-finger devices for the amplifier's benches
extracted: layout
	for cell in $(DRAWN); do $(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; done
	for cell in $(MERGED); do \
		python3 scripts/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

# one cell drawn, extracted and merged again, for a planted fault that changes its layout script
redraw-%:
	$(PYTHON_EXE) layout/$*.py build/gds
	$(SIGNOFF) extract signoff/$*.toml $*
	python3 scripts/merge_fingers.py build/extracted/$*.spice build/merged/$*.spice

test:
	$(PYTHON_EXE) -m unittest discover -s tests -p 'test_*.py' -v

# the logic's self-checking bench and reset test in Icarus
logic:
	python3 scripts/logic_bench.py build/logic

# the stock OpenROAD flow of the logic on sky130hd, timed alone at each library with a 5% derate
flow:
	rm -rf build/flow
	python3 flow/run.py build/flow

# block benches at the crossings of the specification's ranges, outside the sign-off run
crossings: rtl netlist extracted
	python3 scripts/crossings.py

# ac at ff_cold with the printed poly gate resistances in series at the gates, which the extraction leaves out,
# in a copy of the project whose drawn cells are their extractions; recorded, outside the sign-off run
GATE_CELLS := pa_output pa_driver
gate-resistance: rtl netlist extracted
	rm -rf build/gate_resistance && mkdir -p build/gate_resistance/build
	git ls-files | rsync -a --files-from=- . build/gate_resistance/
	cp -r build/pa_cal.vvp build/netlist build/gate_resistance/build/
	for cell in $(DRAWN); do \
		case " $(MERGED) " in *" $$cell "*) netlist=build/merged/$$cell.spice;; *) netlist=build/extracted/$$cell.spice;; esac; \
		cp $$netlist build/gate_resistance/circuit/$$cell.spice || exit 1; done
	cd build/gate_resistance && $(SIGNOFF) sim signoff/pa.toml ac --corner ff_cold --schematic --out build/without
	for cell in $(GATE_CELLS); do \
		python3 scripts/gate_resistance.py $$cell build/gds/$${cell}_gate_resistance.txt build/merged/$$cell.spice \
			build/gate_resistance/circuit/$$cell.spice || exit 1; done
	cd build/gate_resistance && $(SIGNOFF) sim signoff/pa.toml ac --corner ff_cold --schematic --out build/with

# transistor two-tone at tt beside the envelope model's at the same back-off, recorded in doc/two_tone.csv,
# outside the sign-off run
two-tone: extracted
	rm -rf build/two_tone
	$(SIGNOFF) sim model/two_tone.toml two_tone --corner tt --out build/two_tone
	cp build/two_tone/spec/two_tone/tt/two_tone_record.csv doc/two_tone.csv

# predistortion tables of tt and ss_cold, each the one that its own predistortion run made, outside the sign-off run.
# the tables are kept whatever the run's row says, and a run that left no table stops the loop.
predistortion: rtl netlist extracted
	rm -rf build/predistortion
	-$(SIGNOFF) sim $(CONFIG) predistortion --corner tt,ss_cold -j 2 --out build/predistortion/runs
	for corner in tt ss_cold; do \
		cp build/predistortion/runs/spec/predistortion/$$corner/predistortion.txt build/predistortion/$$corner.txt \
			|| exit 1; done

# the datasheet's runs at every corner with the core extracted, outside the sign-off run, then its figures in doc/.
# power sweeps 8 dB past its sign-off range in both modes to find the input at which a stress row first breaks.
# signoff refuses --at for a deck that never uses the parameter, so the power sweeps run on their own.
DATASHEET_JOBS ?= 6
datasheet: rtl extracted
	$(SIGNOFF) sim $(CONFIG) ac cal -j $(DATASHEET_JOBS) --out build/datasheet/ac_cal
	$(SIGNOFF) sim $(CONFIG) power power_lp --at extend_db=8 -j $(DATASHEET_JOBS) --out build/datasheet/power
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/datasheet/model
	$(SIGNOFF) sim $(CONFIG) predistortion --corner tt,ss_cold -j 2 --out build/datasheet/predistortion
	$(PYTHON_EXE) scripts/plots.py power sparameters iq waveform model modes predistortion pa_output bias_dac cells

system: rtl extracted
	$(SIGNOFF) sim $(CONFIG) system --corner tt

check: rtl netlist extracted test
	@echo "pending rows (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi
	$(SIGNOFF) run $(CONFIG)
	for config in $(CELL_CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
