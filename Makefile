# shimmer-wake build
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tools tables ratio rtl presets test signoff crossings clean

all: deps tables ratio rtl presets

# Install the Python packages and check the installed tools
deps: build/.deps tools

build/.deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check numpy scipy gdstk pytest matplotlib
	mkdir -p build && touch $@

tools:
	@for tool in ngspice iverilog vvp $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# Sweep gm/ID and gate delay tables from the kit models
tables: build/tables/gmid_nmos.csv build/tables/gate_delay.csv

build/tables/gmid_nmos.csv: tools/gmid_sweep.py
	$(PYTHON) tools/gmid_sweep.py build/tables

build/tables/gate_delay.csv: tools/gate_delay_sweep.py
	$(PYTHON) tools/gate_delay_sweep.py build/tables

# Search the capacitor ratios and write the array netlist
ratio: build/ratio/cap_array.spice

build/ratio/cap_array.spice: shimmer/ladder.py shimmer/ratio_search.py shimmer/cap_netlist.py
	$(PYTHON) -m shimmer.ratio_search --out build/ratio

# Compile the trim controller for d_cosim
rtl:
	bash tools/build_rtl.sh

# Write the steady-state presets of the chain and reject testbenches
presets: build/ratio/cap_array.spice
	$(PYTHON) -m shimmer.preset --netlist cells/cap_array.spice --out build/bench

test: deps
	$(PYTHON) -m pytest -q -rx tests

signoff: all
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# Each block's shortest testbench at the crossings of the ranges, outside CI
crossings: all
	$(PYTHON) tools/crossings.py --out build/crossings --doc doc/crossings.md

clean:
	rm -rf build
