# jonpzdrv
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/jonpzdrv.toml
CONFIGS := signoff/ladder.toml $(CONFIG)
PDK_ROOT ?= /opt/pdk

.PHONY: all function logic model flow test unit signoff runs clean layout layout_png crossed curves supply_matrix

# Run the channel's function testbench at the typical corner
all: function

function:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# Run the register interface's testbench and its reset test
logic:
	$(SIGNOFF) sim $(CONFIG) logic_bench --corner tt
	$(SIGNOFF) sim $(CONFIG) logic_reset --corner tt

# Measure the model's parameters on the blocks, run the model and compare it with the transistors,
# in its transfer and in its wake-up and dip recovery
model:
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	$(SIGNOFF) sim $(CONFIG) model_dynamics --corner tt

# Take the register interface through the stock flow and print its violations and slacks
flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt

# Run the project's tests and every sign-off configuration whole, and print the pending list either way
test: unit layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	$(MAKE) --no-print-directory runs; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# Count the simulations and core minutes of each testbench and planted fault in the last sign-off runs
runs:
	@echo "simulations and core minutes per testbench:"; \
	for folder in build/signoff/*/spec/*/ build/signoff/*/faults/*/run/spec/; do \
	  [ -d "$$folder" ] || continue; \
	  name=$$(echo $$folder | sed 's|build/signoff/||; s|/run/spec/$$||; s|/spec/|/|; s|/$$||'); \
	  find $$folder \( -name run.log -o -name command.log \) | while read log; do \
	    echo $$(( $$(stat -c %Y $$log) - $$(stat -c %Y $$log.cmd) )); \
	  done | awk -v name=$$name '{runs++; seconds+=$$1} END {printf "  %-40s %4d runs %7.1f min\n", name, runs, seconds/60}'; \
	done | tee build/runs.txt; \
	awk '{runs+=$$2; minutes+=$$4} END {printf "  %-40s %4d runs %7.1f min\n", "all", runs, minutes}' build/runs.txt

unit:
	$(PYTHON) tests/run_tests.py

signoff:
	$(SIGNOFF) run $(CONFIG)

# Draw the ladder into build/layout/ladder.gds
layout:
	@mkdir -p build/layout; rm -f build/layout/ladder.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ladder.tcl \
	  </dev/null >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/ladder.gds || { tail -20 build/layout/magic.log; echo "no GDS written"; exit 1; }
	@echo "wrote build/layout/ladder.gds (log in build/layout/magic.log)"

# Draw the ladder's picture for the documentation
layout_png: layout
	klayout -zz -r layout/ladder_png.py

# Draw the datasheet's typical curves into doc/curves from runs at the typical corner, CURVES_JOBS
# ngspice processes at most. matplotlib comes into a virtual environment under build/.
CURVES_JOBS ?= 2
VENV := build/venv
$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib numpy
	touch $@

curves: layout $(VENV)/.installed
	SIGNOFF=$(SIGNOFF) $(VENV)/bin/python benches/post/curves.py --jobs $(CURVES_JOBS)

# Run each block's shortest testbench at the crossed corners, JOBS ngspice processes at most;
# CROSSINGS and BENCHES narrow the run to some crossings and testbenches
JOBS ?= 6
crossed:
	JOBS=$(JOBS) CROSSINGS="$(CROSSINGS)" BENCHES="$(BENCHES)" SIGNOFF=$(SIGNOFF) sh benches/crossed.sh

# Run every supply event at every code, load and ramp at tt, slow and fast, JOBS ngspice processes
# at most (96 runs, about 150 core minutes, outside CI); results in build/supply_matrix/summary.txt.
# The deck also serves the supply_steps rows, whose step case the matrix does not run, so signoff sim
# reports those as not measured; the target judges the five supply_events rows, each of which must
# be printed as met.
supply_matrix: layout
	@mkdir -p build/supply_matrix
	@$(SIGNOFF) sim $(CONFIG) supply_events --corner tt,slow,fast -j $(JOBS) --out build/supply_matrix/run \
	  --at case=0 --at set_event=0,1 --at set_code=0,64,128,255 --at set_load=1n,10n --at set_ramp=10u,1m \
	  >build/supply_matrix/sim.log 2>&1; status=$$?; \
	met=$$(grep -c '^row supply_events_[a-z]*, met ' build/supply_matrix/sim.log); \
	verdict="supply_matrix: $$met of 5 supply_events rows met (signoff sim exit status $$status)"; \
	{ echo "$$verdict"; cat build/supply_matrix/sim.log; echo; \
	  cat build/supply_matrix/run/spec/table.md; } >build/supply_matrix/summary.txt; \
	echo "$$verdict; wrote build/supply_matrix/summary.txt"; [ "$$met" -eq 5 ]

clean:
	rm -rf build
