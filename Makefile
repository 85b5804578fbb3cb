# Baseband low-pass filter

CONFIG := signoff/bblpf.toml
CONFIGS := signoff/bblpf.toml signoff/cascade.toml signoff/range.toml signoff/extremes.toml signoff/ota.toml signoff/ctrl.toml
BENCH ?= filter_ac
CORNER ?= tt
PYTHON ?= python3

.PHONY: all build test signoff ci sim rtl crossings characterize clean layout layout-png extract uniform plots linearity \
	logic flow ctrl-cases biquad-study biquad-net

all: build

# parse every cell with the kit's models, so a broken netlist stops here
build:
	$(PYTHON) scripts/check_netlists.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

sim: extract rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the control logic for ngspice's d_cosim, with the timescale first because Icarus leaves a
# module without one at outputs of 0 under the shim
rtl: build/ctrl/ctrl.vvp

build/ctrl/ctrl.vvp: rtl/timescale.v rtl/ctrl.sv
	mkdir -p build/ctrl
	iverilog -g2012 -o $@ rtl/timescale.v rtl/ctrl.sv

# the project's tests, then the open items
ci: build extract rtl test
	@echo "== open items (signoff/pending)"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending || echo "(none)"

# the range's crossings, outside CI, at most five points a configuration
crossings: extract
	for config in characterization/crossings_*.toml; do signoff run $$config || exit 1; done

# the second stage's topology and OTA size study on transistors, outside CI
biquad-study:
	$(PYTHON) characterization/biquad_study.py

# the second stage's network, written by its generator
biquad-net:
	$(PYTHON) cells/biquad_net.py

# the model's distortion over level and frequency at tt, outside CI
linearity: extract
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) scripts/linearity.py build/signoff/bblpf.sim.model/spec/model/tt/model.params characterization/linearity.txt

# the plots need matplotlib, which a fresh machine lacks
characterize:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) characterization/characterize.py

# the uniform device of equal gm and gds to the input pair's composite, at the bench's operating point
uniform: extract
	$(PYTHON) characterization/uniform_equivalent.py

# the datasheet's curves from the filter's benches, which need matplotlib
plots: extract
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/datasheet_plots.py

# draw the OTA core from the kit's PCells, then measure LU.b and the wide-metal spacing on it
layout:
	$(PYTHON) layout/ota.py
	$(PYTHON) scripts/rule_check.py build/gds/ota.gds --top ota

# extract the drawn OTA, then merge its parallel fingers so that the filter's benches run in seconds
extract: layout
	signoff extract layout/extract.toml ota --to build/extracted/magic
	$(PYTHON) scripts/merge_fingers.py build/extracted/magic/ota.spice build/extracted/ota_merged.spice

# the control logic's testbench around the model and its reset test, in Icarus
logic:
	$(PYTHON) scripts/ctrl_sim.py

# the control logic through the kit's stock OpenROAD flow, into build/flow/ctrl
flow:
	$(PYTHON) scripts/ctrl_flow.py

# the control testbench's model parameters and expected gains, from the model bench at tt
ctrl-cases: extract
	$(PYTHON) scripts/ctrl_cases.py

# picture of the drawn OTA core
layout-png: layout
	$(PYTHON) layout/render.py

clean:
	rm -rf build
