# ==============================================================================
# Makefile  Quadrature ring VCO
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/qvco.toml
CORNER  ?= tt
ITUNE   ?= 200u

.PHONY: all setup build test vco mismatch crossings model-params counter flow plots signoff pending clean
SETUP   := build/setup.done

all: build

# ------------------------------------------------------------------------------
# Set-up and build
# ------------------------------------------------------------------------------

setup: $(SETUP)

$(SETUP):
	apt-get update -qq
	apt-get install -y -qq --no-install-recommends make patch
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest matplotlib
	mkdir -p $(dir $@) && touch $@

# the drawn core, from its klayout.db script; PYTHON_EXE is the machine's
# Python with the klayout module
PYTHON_EXE ?= python3
GDS        := build/gds/qvco_core.gds

build: $(SETUP) $(GDS)
	$(PYTHON) -m compileall -q measure benches
	signoff validate $(CONFIG)
	signoff validate signoff/core.toml

$(GDS): layout/qvco_core.py
	$(PYTHON_EXE) layout/qvco_core.py

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

# one tuning current at one corner through benches/main_job.toml, which has
# no rows, so signoff sim only fails on a run that could not be made; its own
# message is printed then. Any ngspice number form of ITUNE is taken.
VCO_OUT := build/vco

vco: $(SETUP) $(GDS)
	@mkdir -p build
	@rm -rf $(VCO_OUT)
	@signoff sim benches/main_job.toml vco --corner $(CORNER) --at itune=$(ITUNE) -j 1 --out $(VCO_OUT) > $(VCO_OUT).log 2>&1 \
	  || { grep -E 'SIGNOFF|rror' $(VCO_OUT).log || tail -5 $(VCO_OUT).log; exit 1; }
	@$(PYTHON) -m measure.main_job $(VCO_OUT)/spec/vco --corner $(CORNER) --itune $(ITUNE)

# 200 fixed-seed samples at 1 GHz, tt: about 35 minutes on 8 cores, so it is
# a record kept in the design notes and not a CI step.
SAMPLES  ?= 200
JOBS     ?= 8
MISMATCH := build/mismatch

mismatch: $(SETUP) $(GDS)
	@mkdir -p build
	@signoff sim $(CONFIG) vco_1ghz --corner tt --samples $(SAMPLES) -j $(JOBS) --out $(MISMATCH) > $(MISMATCH).log 2>&1 || true
	@$(PYTHON) -m measure.mismatch $(MISMATCH)/spec/vco_1ghz

# each block's shortest bench at the crossed corners, once, outside CI
CROSSINGS := build/crossings

crossings: $(SETUP) $(GDS)
	@mkdir -p build
	signoff sim benches/crossings.toml vco vco_1ghz replica_loop bias_startup prescaler disabled -j $(JOBS) --out $(CROSSINGS) > $(CROSSINGS).log 2>&1 || true
	@grep -E '^row ' $(CROSSINGS).log
	@cat $(CROSSINGS)/spec/table.md

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# the model's typical set, fitted by the block benches at tt; signoff sim
# prints the bench's rows, and the header is written only by a clean fit
MODEL_PARAMS := build/model_params
MODEL_TT     := model/qvco_model_tt.svh

model-params: $(SETUP) $(GDS)
	@mkdir -p build
	@rm -f $(MODEL_PARAMS)/spec/model_params/tt/qvco_model_tt.svh
	@signoff sim $(CONFIG) model_params --corner tt --out $(MODEL_PARAMS) > $(MODEL_PARAMS).log 2>&1 || true
	@test -s $(MODEL_PARAMS)/spec/model_params/tt/qvco_model_tt.svh || { tail -20 $(MODEL_PARAMS).log; exit 1; }
	cp $(MODEL_PARAMS)/spec/model_params/tt/qvco_model_tt.svh $(MODEL_TT)
	@cat $(MODEL_TT)

# ------------------------------------------------------------------------------
# Test-mode counter
# ------------------------------------------------------------------------------

# the self-checking bench around the model and the reset test, in Icarus
COUNTER_OUT := build/counter

counter:
	@mkdir -p $(COUNTER_OUT)
	SIGNOFF_DIR=$(abspath $(COUNTER_OUT)) $(PYTHON) benches/counter_sim.py counter_tb
	SIGNOFF_DIR=$(abspath $(COUNTER_OUT)) $(PYTHON) benches/counter_sim.py counter_reset

# the stock OpenROAD flow at sky130hd, about two minutes on two cores
FLOW_OUT := build/flow

flow:
	@mkdir -p $(FLOW_OUT)
	SIGNOFF_DIR=$(abspath $(FLOW_OUT)) $(PYTHON) flow/counter_flow.py

# the datasheet's curves from the spec folder of one sign-off run
RUN ?= build/signoff/qvco/spec

plots: $(SETUP)
	$(PYTHON) doc/plot_curves.py $(RUN)
	$(PYTHON_EXE) layout/plot_core.py

signoff: build
	signoff run signoff/core.toml
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
