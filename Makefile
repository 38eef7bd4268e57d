PYTHON ?= python3
CELLS := bootstrap_switch sha_frontend ota mdac1 mdac2 comparator ladder clockgen
SOURCES := $(wildcard xschem/src/*.spice)
NETLISTS := $(patsubst xschem/src/%.spice,build/netlist/%.spice,$(SOURCES))
export TMPDIR ?= /tmp

.PHONY: all schematics netlists sim test check clean

all: netlists

# schematics drawn from the annotated subcircuits
schematics: $(patsubst xschem/src/%.spice,xschem/%.sch,$(SOURCES))

xschem/%.sch xschem/%.sym: xschem/src/%.spice tools/spice_to_xschem.py
	$(PYTHON) tools/spice_to_xschem.py $< --out xschem

# netlists from xschem
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc -o ../build/netlist $*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

clean:
	rm -rf build
