# reuvref: build and check from source

CONFIG := signoff/reuvref.toml
CORE_CONFIG := signoff/reuvref_core.toml
GDS := build/gds/reuvref_core.gds
# the Python that has the klayout module
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
SIGNOFF := signoff
PYTHON := python3
JOBS := $(shell nproc)
# a failing simulation must fail the target even through the filter of its output
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all netlists gds plot plots typical test signoff pending unit check-core clean

all: typical

netlists: spice/reuvref_core.spice

spice/reuvref_core.spice: spice/make_core.py
	$(PYTHON) spice/make_core.py

# Core layout; its counts come from spice/make_core.py
gds: $(GDS)

$(GDS): layout/reuvref_core.py spice/make_core.py
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(KLAYOUT_PYTHON) layout/reuvref_core.py --output $@

plot: gds
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(KLAYOUT_PYTHON) doc/plot_layout.py

# Datasheet plots from signoff sim runs under build/plots, about 15 minutes at two jobs
PLOT_VENV := build/venv-plot
PLOT_SCRIPTS := plot_vref_temperature plot_psrr plot_transients plot_loop plot_spread

$(PLOT_VENV)/matplotlib.stamp:
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet matplotlib
	touch $@

plots: netlists plot $(PLOT_VENV)/matplotlib.stamp
	for script in $(PLOT_SCRIPTS); do \
	  PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PLOT_VENV)/bin/python doc/$$script.py -j 2 || exit 1; \
	done

# Whole circuit at the typical corner: VREF at both ranges and the supply current
typical: netlists gds
	$(SIGNOFF) sim $(CONFIG) main supply --corner tt --at temp=27 --samples 0 -j $(JOBS) --out build/typical \
	  | grep -E '^(main|supply) '

test: unit gds signoff

unit: check-core
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

check-core:
	$(PYTHON) spice/make_core.py --check

# The open items: every row not met yet and every cell or fault not built yet
pending:
	@echo "signoff/pending: open items"
	@cat signoff/pending

# Both configurations run, and either one failing fails the target
signoff: netlists gds pending
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1; \
	exit $$status

clean:
	rm -rf build
