LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix spice/,$(addsuffix .spice,$(LEAVES)))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc
CONFIG := signoff/cumcornerref.toml
PYTHON ?= python3

.PHONY: all netlists cosim typical test pytest signoff pair-sweep clean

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

typical: netlists
	signoff sim $(CONFIG) whole --corner tt --samples 0
	$(PYTHON) benches/plot_whole.py

test: netlists cosim pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pair-sweep:
	$(PYTHON) sweep/pair_sweep.py

clean:
	rm -rf build $(NETLISTS)
