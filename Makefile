# jonpzdrv
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/jonpzdrv.toml

.PHONY: all function test unit signoff runs clean layout layout_png crossed

# Run the channel's function testbench at the typical corner
all: function

function:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# Run the project's tests and the whole sign-off, and print the pending list either way
test: unit layout
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory runs; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# Count the simulations of each testbench in the last sign-off run
runs:
	@echo "simulations per testbench:"; \
	for bench in build/signoff/jonpzdrv/spec/*/; do \
	  [ -d "$$bench" ] && printf '  %-14s %s\n' "$$(basename $$bench)" "$$(find $$bench -name run.log | wc -l)"; \
	done; true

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

# Run each block's shortest testbench at the crossed corners, JOBS ngspice processes at most
JOBS ?= 6
crossed:
	JOBS=$(JOBS) SIGNOFF=$(SIGNOFF) sh benches/crossed.sh

clean:
	rm -rf build
