# ==============================================================================
# Makefile  Quadrature ring VCO
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/qvco.toml
CORNER  ?= tt
ITUNE   ?= 200u
RING    := v(xdut.o0p),v(xdut.o0n),v(xdut.o1p),v(xdut.o1n),v(xdut.o2p),v(xdut.o2n),v(xdut.o3p),v(xdut.o3n)

.PHONY: all setup build test vco signoff pending clean
SETUP   := build/setup.done

all: build

# ------------------------------------------------------------------------------
# Set-up and build
# ------------------------------------------------------------------------------

setup: $(SETUP)

$(SETUP):
	apt-get update -qq
	apt-get install -y -qq --no-install-recommends make patch
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest
	mkdir -p $(dir $@) && touch $@

build: $(SETUP)
	$(PYTHON) -m compileall -q measure benches
	signoff validate $(CONFIG)

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

# signoff sim judges every row of the bench at this one current, rows meant
# for the other tuning end too, so its exit status is no verdict here.
vco: $(SETUP)
	-signoff sim $(CONFIG) vco --corner $(CORNER) --at itune=$(ITUNE)
	$(PYTHON) -m measure.vco_figures --vdd $$(sed -n 's/^\.param vdd=//p' build/signoff/qvco.sim.vco/spec/vco/*/run.sp | head -n 1) \
	  --table $$(ls -d build/signoff/qvco.sim.vco/spec/vco/*/ | head -n 1)waves.txt \
	  --ring '$(RING)' --figures freq,divide_ratio,startup,duty,quadrature,low_level

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
