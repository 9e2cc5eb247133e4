# jonpzdrv
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/jonpzdrv.toml

.PHONY: all function test unit signoff pending sweep-wakeup clean

# Run the channel's function bench at the typical corner
all: function

function:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# Run the project's tests, then the whole sign-off
test: unit signoff pending

unit:
	$(PYTHON) tests/run_tests.py

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
