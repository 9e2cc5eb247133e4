# jonpzdrv
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/jonpzdrv.toml

.PHONY: all function test unit signoff runs clean

# Run the channel's function testbench at the typical corner
all: function

function:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# Run the project's tests and the whole sign-off, and print the pending list either way
test: unit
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

clean:
	rm -rf build
