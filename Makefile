# ==============================================================================
# Makefile : ERMIS build, benches and tests
# ==============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv netlists unit lock loop-whole plots signoff test clean

# ------------------------------------------------------------------------------
# Everything a designer needs on a fresh machine
# ------------------------------------------------------------------------------

all: netlists lock plots

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check \
	  numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2 pytest==9.2.0 cocotb==2.1.0

venv: $(PYTHON)

netlists: $(PYTHON)
	$(PYTHON) -m ermis.build

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Typical lock and the plots
# ------------------------------------------------------------------------------

lock: netlists
	signoff sim signoff/ermis.toml vco --corner tt
	signoff sim signoff/ermis.toml model --corner tt
	signoff sim signoff/ermis.toml loop --corner tt

# The whole transistor loop at a corner that CI runs in the two-run form
CORNER ?= ss
loop-whole: netlists
	LOOP_FORM=whole signoff sim signoff/ermis.toml loop --corner $(CORNER)

plots: $(PYTHON)
	$(PYTHON) -m ermis.plots build/signoff/ermis.sim.vco/spec/vco/tt build/signoff/ermis.sim.loop/spec/loop/tt plots \
	  build/signoff/ermis.sim.model/spec/model/tt

# ------------------------------------------------------------------------------
# Sign-off and the test target that CI runs
# ------------------------------------------------------------------------------

signoff: netlists
	@set -e; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q -e '^SIGNOFF PASS' -e '^SIGNOFF OPEN' || exit 1; \
	done

test: netlists unit signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
