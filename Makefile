# jonpzdrv
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/jonpzdrv.toml

.PHONY: all function test unit signoff clean

# Run the channel's function testbench at the typical corner
all: function

function:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# Run the project's tests and the whole sign-off, and print the pending list either way
test: unit
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

unit:
	$(PYTHON) tests/run_tests.py

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
