# ==============================================================================
# Makefile : ERMIS build, benches and tests
# ==============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv netlists unit lock loop-whole ref-loss bandmap plots flow wire-loads crossings signoff test datasheet clean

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

# The whole transistor loop through a 200 ns reference loss, about 90 CPU-minutes at tt
REF_LOSS_CORNER ?= tt
ref-loss: netlists
	signoff sim benches/long_runs.toml ref_loss --corner $(REF_LOSS_CORNER)

# Every band against the model bench's band map
BANDMAP_CORNER ?= tt
bandmap: netlists
	signoff sim benches/long_runs.toml bandmap --corner $(BANDMAP_CORNER)

plots: $(PYTHON)
	$(PYTHON) -m ermis.plots build/signoff/ermis.sim.vco/spec/vco/tt build/signoff/ermis.sim.loop/spec/loop/tt plots \
	  build/signoff/ermis.sim.model/spec/model/tt

# ------------------------------------------------------------------------------
# The logic's flow by hand, with its routed picture
# ------------------------------------------------------------------------------
# CI runs the same script as the flow bench, in that bench's run folder.

FLOW_THREADS ?= 2
FLOW_PICTURE  = build/flow/reports/asap7/ermis_ctrl/base/final_routing.webp.png

flow:
	ERMIS_FLOW_THREADS=$(FLOW_THREADS) tclsh flow/ermis_flow.tcl
	convert $(FLOW_PICTURE) -resize 400x400 -colors 32 -define png:exclude-chunks=date,time \
	  -set comment "Drawn by make flow from the routed ermis_ctrl of ORFS on asap7" PNG8:plots/routed_logic.png

# ------------------------------------------------------------------------------
# Margin sweeps outside CI, each written into doc/ as a table
# ------------------------------------------------------------------------------
# The CI corners' figures come from the last whole sign-off run (make signoff), or
# from NORMAL.

JOBS           ?= 8
NORMAL         ?= build/signoff/ermis/spec
NORMAL_SOURCE  ?= the last make signoff in this tree
WIRE_BENCHES   ?= vco divider glitch preset mismatch model loop hold
CROSS_BENCHES  ?= vco divider glitch preset mismatch
SWEEP_SOURCE    = commit $(shell git describe --always --dirty) and the command make $@
comma          := ,
empty          :=
space          := $(empty) $(empty)
SIM             = signoff sim signoff/ermis.toml -j $(JOBS)

wire-loads: netlists
	mkdir -p build/sweeps
	$(SIM) $(WIRE_BENCHES) --at cwire=3e-16 --out build/sweeps/wire-loads | tee build/sweeps/wire-loads.log
	$(PYTHON) -m ermis.sweeps wire-loads $(NORMAL) build/sweeps/wire-loads/spec doc/wire_loads.rst \
	  --benches $(subst $(space),$(comma),$(WIRE_BENCHES)) --source "$(SWEEP_SOURCE)" --normal-source "$(NORMAL_SOURCE)"

# The four crossings run side by side, JOBS shared between them
CROSS_JOBS      = $(shell echo $$(( ($(JOBS) + 3) / 4 )))
CROSS_SIM       = signoff sim signoff/ermis.toml -j $(CROSS_JOBS) $(CROSS_BENCHES)

crossings: netlists
	mkdir -p build/sweeps/crossings
	$(CROSS_SIM) --corner ss --at temp=-40 --out build/sweeps/crossings/ss_cold > build/sweeps/crossings/ss_cold.log 2>&1 & \
	$(CROSS_SIM) --corner ff --at vdd=0.665 --at temp=125 --out build/sweeps/crossings/ff_hot_low > build/sweeps/crossings/ff_hot_low.log 2>&1 & \
	$(CROSS_SIM) --corner ss --at rscale=0.8 --at cscale=0.8 --out build/sweeps/crossings/ss_rc_low > build/sweeps/crossings/ss_rc_low.log 2>&1 & \
	$(CROSS_SIM) --corner ff --at rscale=1.2 --at cscale=1.2 --out build/sweeps/crossings/ff_rc_high > build/sweeps/crossings/ff_rc_high.log 2>&1 & \
	wait
	cat build/sweeps/crossings/*.log
	$(PYTHON) -m ermis.sweeps crossings $(NORMAL) build/sweeps/crossings doc/crossings.rst \
	  --benches $(subst $(space),$(comma),$(CROSS_BENCHES)) --source "$(SWEEP_SOURCE)" --normal-source "$(NORMAL_SOURCE)"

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

# ------------------------------------------------------------------------------
# Datasheet tables from the last whole sign-off run
# ------------------------------------------------------------------------------
# DATASHEET_TIME may name a file holding GNU time's output for that run.

DATASHEET_RUN    ?= build/signoff/ermis
DATASHEET_SOURCE ?= commit $(shell git describe --always --dirty) and the command make signoff
DATASHEET_TIME   ?=

datasheet: $(PYTHON)
	$(PYTHON) -m ermis.datasheet $(DATASHEET_RUN) --source "$(DATASHEET_SOURCE)" \
	  --readme README.md $(if $(DATASHEET_TIME),--time $(DATASHEET_TIME))

clean:
	rm -rf build
