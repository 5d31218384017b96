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

.PHONY: all netlists gds plot plots typical model model-test coefficients crossings enable-spread curvature-fit latchup test signoff pending unit check-core clean

all: typical

netlists: spice/reuvref_core.spice

spice/reuvref_core.spice: spice/make_core.py
	$(PYTHON) spice/make_core.py

# Core layout; its counts come from spice/make_core.py
gds: $(GDS)

$(GDS): layout/reuvref_core.py spice/make_core.py
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(KLAYOUT_PYTHON) layout/reuvref_core.py --output $@

# LU.b as the specification states it, which the kit's deck does not check
latchup: gds
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(KLAYOUT_PYTHON) layout/latchup.py $(GDS) reuvref_core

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

# Real-number model: the probe that the model bench runs and the two testbenches. The
# testbenches run on MODEL_COEFFICIENTS and on a hand-made file in which every term is nonzero.
MODEL_COEFFICIENTS ?= model/reuvref_tt.coef
MODEL_CUBIC_COEFFICIENTS := tests/cases/model_cubic.coef
VERILATOR := verilator --binary --timing -Wall -Wno-ZERODLY -j 2

model: build/model/probe/reuvref_probe build/model/tb/reuvref_tb

build/model/probe/reuvref_probe: model/reuvref.sv model/reuvref_probe.sv
	@mkdir -p $(@D)/obj
	$(VERILATOR) --top-module reuvref_probe --Mdir $(@D)/obj -o ../$(@F) $^

build/model/tb/reuvref_tb: model/reuvref.sv model/reuvref_tb.sv model/reuvref_expected.svh
	@mkdir -p $(@D)/obj
	$(VERILATOR) -Imodel --top-module reuvref_tb --Mdir $(@D)/obj -o ../$(@F) model/reuvref.sv model/reuvref_tb.sv

build/model/unknown/reuvref_unknown_tb.vvp: model/reuvref.sv model/reuvref_unknown_tb.sv model/reuvref_expected.svh
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -I model -o $@ model/reuvref.sv model/reuvref_unknown_tb.sv

# A run passes on its exit status and its own summary line with no failures, so a run that
# stops before the summary fails too
model_summary = grep -Eq '^$(1): [1-9][0-9]* checks, 0 failures$$' $(2) \
	|| { echo "model-test: $(2) has no summary line with 0 failures" >&2; exit 1; }

model-test: build/model/tb/reuvref_tb build/model/unknown/reuvref_unknown_tb.vvp $(MODEL_COEFFICIENTS) $(MODEL_CUBIC_COEFFICIENTS)
	build/model/tb/reuvref_tb +verilator+quiet +reuvref_coefficients=$(MODEL_COEFFICIENTS) | tee build/model/tb/run.log
	$(call model_summary,reuvref_tb,build/model/tb/run.log)
	build/model/tb/reuvref_tb +verilator+quiet +reuvref_coefficients=$(MODEL_CUBIC_COEFFICIENTS) | tee build/model/tb/run_cubic.log
	$(call model_summary,reuvref_tb,build/model/tb/run_cubic.log)
	@echo "model-test: the model's ERROR reports of an unknown EN or RANGE below are expected"
	vvp -n build/model/unknown/reuvref_unknown_tb.vvp +reuvref_coefficients=$(MODEL_COEFFICIENTS) | tee build/model/unknown/run.log
	$(call model_summary,reuvref_unknown_tb,build/model/unknown/run.log)

# Coefficient files for full-chip simulation, one for each corner, from the model bench.
# They are committed, so rerun this after a change of the circuit. The blocks are fitted over
# temperature in any run, but the start-up comes from the run's own temperature, so each file
# is made at 27 C on range 1, where every corner starts slowest after the enable edge with the
# start-up cell's tilt into node_a (110 C before it); a file that settles before the
# transistors would let a system check start too early. A missed row does not stop the
# copy, because the committed-file rows judge the files that this target replaces; the bench
# must still have run and written its file.
CORNER_TEMPERATURES := tt:27 slow:27 fast:27

coefficients: netlists gds model
	commit=$$(git describe --always --dirty); \
	for pair in $(CORNER_TEMPERATURES); do \
	  corner=$${pair%%:*}; temperature=$${pair#*:}; \
	  rm -rf build/coefficients/$$corner; \
	  mkdir -p build/coefficients; \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --at temp=$$temperature --at range=1 \
	    --out build/coefficients/$$corner -j 1 > build/coefficients/$$corner.log 2>&1; \
	  grep '^row ' build/coefficients/$$corner.log; \
	  grep '^model .*fit_residual_mv=' build/coefficients/$$corner.log \
	    || { echo "make coefficients: the model bench gave no figures at $$corner," \
	           "see build/coefficients/$$corner.log"; exit 1; }; \
	  found=$$(ls build/coefficients/$$corner/spec/model/*/reuvref.coef) || exit 1; \
	  { echo "# Copied by make coefficients from a signoff sim run of commit $$commit"; \
	    cat $$found; } > model/reuvref_$$corner.coef.partial && mv model/reuvref_$$corner.coef.partial model/reuvref_$$corner.coef; \
	done

# Crossings of the specification's ranges beyond the three corners (slow MOS with fast
# passives and the reverse, each corner at the other supply end), outside CI because they
# take longer than it allows. The results are recorded in the design notes with their run.
CROSSINGS := ss_bcs,ff_wcs,slow_high,fast_low,tt_low,tt_high
CROSSING_BENCHES := main loop psrr equaliser startup enable

crossings: netlists gds
	mkdir -p build/crossings
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim signoff/reuvref_crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
	  grep -E '^row |exited|error' build/crossings/$$bench.log; \
	done; \
	exit $$status

# The enable edge at the slow corner, -20 C, over 100 fixed-seed mismatch samples at each
# range, once with the core's schematic and once with the drawn core extracted, outside CI
# because its 400 transients take about 20 minutes on 8 cores. A missed row fails the target
# after both runs. The results are recorded in the design notes with their run.
ENABLE_SPREAD_CONFIG := signoff/reuvref_enable_spread.toml

enable-spread: netlists gds
	mkdir -p build/enable_spread
	status=0; \
	for view in schematic extracted; do \
	  flag=$$( [ $$view = schematic ] && echo --schematic ); \
	  $(SIGNOFF) sim $(ENABLE_SPREAD_CONFIG) enable_spread $$flag -j $(JOBS) \
	    --out build/enable_spread/$$view > build/enable_spread/$$view.log 2>&1 || status=1; \
	  echo "enable-spread, $$view core:"; \
	  grep -E '^(enable_spread|row) ' build/enable_spread/$$view.log \
	    || { echo "make enable-spread: no figures, see build/enable_spread/$$view.log"; status=1; }; \
	done; \
	exit $$status

# Curvature of VREF: the drift bench's 14 temperatures at every corner and range, fitted to a
# line plus a T ln T term. Outside CI, because it is a sweep. An unmet drift row does not stop
# the fit, but every one of the six runs must have reached all 14 temperatures.
curvature-fit: netlists gds
	mkdir -p build/curvature
	$(SIGNOFF) sim $(CONFIG) drift --corner tt,slow,fast -j $(JOBS) --out build/curvature/drift \
	  > build/curvature/drift.log 2>&1 || true
	grep -E '^(drift|row) ' build/curvature/drift.log || true
	$(PYTHON) benches/curvature_fit.py build/curvature/drift --expect 6 --min-points 14 \
	  | tee build/curvature/fit.txt

test: unit model-test gds latchup signoff

unit: check-core
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

check-core:
	$(PYTHON) spice/make_core.py --check

# The open items: every row not met yet and every cell or fault not built yet
pending:
	@echo "signoff/pending: open items"
	@cat signoff/pending

# Both configurations run, and either one failing fails the target
signoff: netlists gds model pending
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1; \
	exit $$status

clean:
	rm -rf build
