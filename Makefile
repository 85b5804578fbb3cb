# Baseband low-pass filter

CONFIG := signoff/bblpf.toml
CONFIGS := signoff/bblpf.toml signoff/range.toml
BENCH ?= filter_ac
CORNER ?= tt
PYTHON ?= python3

.PHONY: all build test signoff ci sim crossings characterize clean

all: build

# parse every cell with the kit's models, so a broken netlist stops here
build:
	$(PYTHON) scripts/check_netlists.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the project's tests, then the open items
ci: build test
	@echo "== open items (signoff/pending)"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending || echo "(none)"

# the range's crossings, outside CI
crossings:
	signoff run characterization/crossings.toml

# the plots need matplotlib, which a fresh machine lacks
characterize:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) characterization/characterize.py

clean:
	rm -rf build
