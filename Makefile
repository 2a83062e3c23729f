# shimmer-wake build
PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tools tables ratio enumerate array rtl presets flow datasheet test signoff crossings powerup trim_clkgen macro_offset macro_offset_doc clean

all: deps ratio array rtl presets

# Install the Python packages and check the installed tools
deps: build/.deps tools

build/.deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check numpy scipy gdstk pytest matplotlib
	mkdir -p build && touch $@

tools:
	@for tool in ngspice iverilog vvp sta openroad yosys $(KLAYOUT) $(SIGNOFF); do \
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

# Evaluate every denominator set up to 150 units (about a minute, outside CI)
enumerate:
	$(PYTHON) -m shimmer.enumerate_ratios --guard 0.0 --guard 0.1 --bound 150 --out doc/ratio_enumeration.md

# Draw the unit array: the kit's MIM unit from its PCell, then the array from the chosen set
array: build/array/cap_array.gds build/array/rules.log

build/array/cap_cmim.gds: tools/cmim_unit.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout CMIM_OUT=$@ $(KLAYOUT) -zz -r tools/cmim_unit.py

build/array/cap_array.gds: tools/draw_array.py shimmer/array_plan.py shimmer/cap_netlist.py build/array/cap_cmim.gds build/ratio/cap_array.spice
	$(PYTHON) tools/draw_array.py --chosen build/ratio/chosen.json --unit build/array/cap_cmim.gds --out $@

# Measure LU.b and the wide-metal spacing rules on the drawn array
build/array/rules.log: tools/rule_check.py build/array/cap_array.gds
	$(PYTHON) tools/rule_check.py build/array/cap_array.gds > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@ && tail -1 $@

# Picture of the drawn array for the documentation
doc/cap_array.png: tools/draw_array.py build/array/cap_array.gds
	$(PYTHON) tools/draw_array.py --chosen build/ratio/chosen.json --unit build/array/cap_cmim.gds --out build/array/cap_array.gds --png $@

# Compile the trim controller for d_cosim
rtl:
	bash tools/build_rtl.sh

# Write the steady-state presets of the chain and reject testbenches
presets: build/ratio/cap_array.spice
	$(PYTHON) -m shimmer.preset --netlist cells/cap_array.spice --out build/bench

# Place and route the trim controller with the kit's stock flow and time it
flow:
	bash tools/flow.sh

# Datasheet tables and curves from the last sign-off run of the macro
RUN ?= the last sign-off run
datasheet:
	$(PYTHON) tools/datasheet.py --run "$(RUN)"

test: deps
	$(PYTHON) -m pytest -q -rx tests

signoff: all
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# Each block's shortest testbench at the crossings of the ranges, outside CI
CROSSING_JOBS ?= 4
crossings: all
	$(PYTHON) tools/crossings.py --out build/crossings --doc doc/crossings.md --jobs $(CROSSING_JOBS)

# Filter and references from a dead supply at the sign-off corners, outside CI
POWERUP_CORNERS ?= ss_cold tt ff_hot
POWERUP_JOBS ?= 1
powerup: all
	@mkdir -p build/signoff; status=0; commit=$$($(PYTHON) tools/powerup_doc.py --print-commit); printf '%s\n' $(POWERUP_CORNERS) | xargs -P $(POWERUP_JOBS) -I{} sh -c \
	  'echo "powerup: {}"; $(SIGNOFF) sim -j 1 --out build/signoff/powerup_{} signoff/outside/powerup.toml powerup --corner {} > build/signoff/powerup_{}.log 2>&1' \
	  || status=1; \
	$(PYTHON) tools/powerup_doc.py --runs build/signoff --out doc/powerup.md --commit "$$commit" \
	  --command 'make powerup POWERUP_CORNERS="$(POWERUP_CORNERS)" POWERUP_JOBS=$(POWERUP_JOBS)' $(POWERUP_CORNERS) || status=1; \
	exit $$status

# Slicer trim on clkgen over the ten seeds of CI's trim rows at each corner,
# outside CI. ff_hot runs beside ss_cold and then tt, two samples at a time
# each, so four samples run at once. A sample takes 10 to 25 minutes on a
# loaded machine, and the target about two and a half hours.
TRIM_CLKGEN_CORNERS = tt ss_cold ff_hot
TRIM_CLKGEN_RUNS = $(addprefix trim_clkgen_,$(TRIM_CLKGEN_CORNERS))
TRIM_CLKGEN_JOBS ?= 2
.PHONY: $(TRIM_CLKGEN_RUNS) trim_clkgen_doc

# Go on after a missed row, because the page reports it, and fail at the end
trim_clkgen: all
	@$(MAKE) --no-print-directory trim_clkgen_ff_hot & \
	$(MAKE) --no-print-directory trim_clkgen_ss_cold; \
	$(MAKE) --no-print-directory trim_clkgen_tt; \
	wait
	@$(MAKE) --no-print-directory trim_clkgen_doc
	@! grep -H "^status = [1-9]" $(foreach corner,$(TRIM_CLKGEN_CORNERS),build/signoff/trim_clkgen_$(corner)/run.txt)

# Keep the commit and command beside each run, because signoff sim empties
# its folder when it starts
$(TRIM_CLKGEN_RUNS): trim_clkgen_%:
	@mkdir -p build/signoff
	@commit=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo -dirty); \
	command="$(SIGNOFF) sim -j $(TRIM_CLKGEN_JOBS) --out build/signoff/trim_clkgen_$* signoff/crossings/crossings.toml trim_clkgen --corner $* --samples 10"; \
	echo "$$command"; \
	$$command > build/signoff/trim_clkgen_$*.log 2>&1; status=$$?; \
	mkdir -p build/signoff/trim_clkgen_$*; \
	printf 'commit = %s\ncommand = %s\nstatus = %s\n' "$$commit" "$$command" "$$status" > build/signoff/trim_clkgen_$*/run.txt; \
	echo "trim_clkgen at $*: exit $$status"; exit $$status

trim_clkgen_doc:
	$(PYTHON) tools/trim_clkgen_doc.py --doc doc/trim_clkgen.md $(foreach corner,$(TRIM_CLKGEN_CORNERS),build/signoff/trim_clkgen_$(corner))

# Whole macro from a dead supply with mismatch, two samples at each corner,
# outside CI (one to two hours a corner, the corners side by side)
MACRO_CORNERS ?= tt ss_cold ff_hot
macro_offset: all
	@for corner in $(MACRO_CORNERS); do \
	  ( out=build/signoff/macro_offset_$$corner; \
	    commit=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo -dirty); \
	    command="$(SIGNOFF) sim -j 1 --out $$out signoff/outside/macro.toml macro_offset --corner $$corner --samples 2"; \
	    echo "$$command"; start=$$(date +%s); \
	    $$command > $$out.log 2>&1; status=$$?; \
	    mkdir -p $$out; \
	    printf 'commit = %s\ncommand = %s\nstatus = %s\nminutes = %s\n' "$$commit" "$$command" "$$status" \
	      "$$(( ($$(date +%s) - start + 30) / 60 ))" > $$out/run.txt; \
	    echo "macro_offset at $$corner: exit $$status" ) & \
	done; wait
	$(MAKE) macro_offset_doc

# MACRO_DOC_FLAGS can give why a corner was not run, as --reason CORNER="..."
macro_offset_doc:
	$(PYTHON) tools/macro_offset_doc.py --runs build/signoff --doc doc/macro_offset.md $(MACRO_DOC_FLAGS)

clean:
	rm -rf build
