PYTHON ?= python3
CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CORNER ?= tt
export TMPDIR := /tmp

.PHONY: all setup netlists sim test check pending kit-stress clean

all: netlists

setup: build/.setup

build/.setup: pyproject.toml
	@mkdir -p build $(HOME)/.xschem
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	@touch $@

# netlists from xschem
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc -o ../build/netlist $*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# whole converter at one corner, codes and SNDR
sim: setup netlists
	signoff sim signoff/adc.toml converter --corner $(CORNER) --out build/signoff/sim | tee build/sim.log
	@test -s build/signoff/sim/spec/converter/$(CORNER)/codes.txt || { echo "the converter gave no codes"; exit 1; }
	@echo "codes at $(CORNER):"; tr '\n' ' ' < build/signoff/sim/spec/converter/$(CORNER)/codes.txt; echo
	@grep -o "sndr_db=[^,]*" build/sim.log || { echo "the converter printed no SNDR"; exit 1; }

test: setup netlists
	$(PYTHON) -m pytest -q tests

check: netlists
	signoff run signoff/adc.toml

pending:
	@cat signoff/pending

# stress run with the standard cells from their extracted layout
kit-stress: setup netlists
	signoff extract signoff/adc.toml $$(cat build/netlist/*.spice spice/*.spice | grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' | sort -u) \
		--to build/kitcells --out build/signoff/kitcells
	signoff sim signoff/adc.toml kit_stress --corner $(CORNER) --out build/signoff/kit_stress | tee build/kit_stress.log
	@grep -q "kit_vmax_v" build/kit_stress.log || { echo "the kit stress run printed no figure"; exit 1; }

clean:
	rm -rf build
