LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix spice/,$(addsuffix .spice,$(LEAVES)))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc
CONFIG := signoff/cumcornerref.toml
PYTHON ?= python3
SHELL := /bin/bash

.PHONY: all netlists cosim typical test pytest signoff pair-sweep sensor-mismatch clean

all: typical

netlists: $(NETLISTS)

# xschem can exit 1 with no netlist when HOME has no .xschem folder
spice/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(HOME)/.xschem build/xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s build/xschem/$*.spice
	{ echo "* written by xschem from xschem/$*.sch (make netlists)"; cat build/xschem/$*.spice; } > $@

cosim:
	$(MAKE) -f rtl/cosim.mk

# the plot is drawn whatever the rows give, and a missed row then fails the target by name
typical: netlists
	@mkdir -p build
	@set -o pipefail; status=0; \
	signoff sim $(CONFIG) whole --corner tt --samples 0 2>&1 | tee build/typical.log || status=$$?; \
	$(PYTHON) benches/plot_whole.py || status=$$?; \
	missed=$$(grep '^row ' build/typical.log | grep -v -e ', met on ' -e ', measured on ' || true); \
	if [ -n "$$missed" ]; then echo "typical: missed rows:"; echo "$$missed"; exit 1; fi; \
	grep -q '^row function_typ, met on ' build/typical.log || { echo "typical: no figure for the row function_typ"; exit 1; }; \
	if [ $$status -ne 0 ]; then echo "typical: the whole bench or its plot failed (status $$status)"; exit 1; fi

test: netlists cosim pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pair-sweep:
	$(PYTHON) sweep/pair_sweep.py

sensor-mismatch: netlists
	$(PYTHON) sweep/sensor_mismatch.py -j 4

clean:
	rm -rf build $(NETLISTS)
