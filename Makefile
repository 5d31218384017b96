# reuvref: build and check from source

CONFIG := signoff/reuvref.toml
SIGNOFF := signoff
PYTHON := python3
JOBS := $(shell nproc)
# a failing simulation must fail the target even through the filter of its output
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all netlists typical test signoff pending unit check-core clean

all: typical

netlists: spice/reuvref_core.spice

spice/reuvref_core.spice: spice/make_core.py
	$(PYTHON) spice/make_core.py

# Whole circuit at the typical corner: VREF at both ranges and the supply current
typical: netlists
	$(SIGNOFF) sim $(CONFIG) main supply --corner tt --at temp=27 --samples 0 -j $(JOBS) --out build/typical \
	  | grep -E '^(main|supply) '

test: unit signoff

unit: check-core
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

check-core:
	$(PYTHON) spice/make_core.py --check

# The open items: every row not met yet and every cell or fault not built yet
pending:
	@echo "signoff/pending: open items"
	@cat signoff/pending

signoff: netlists pending
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
