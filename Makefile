# Renlo build and sign-off

PYTHON ?= python3
XSCHEM ?= xschem
SIGNOFF ?= signoff
CONFIG ?= signoff/renlo.toml
BENCH ?= startup
CORNER ?= tt

CELLS := renlo_ota renlo_gain2 renlo_comp renlo_core renlo_pass renlo_bias renlo_divider
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists sim signoff test nodal clean

all: netlists

netlists: $(NETLISTS)

# Each leaf is netlisted with its .subckt line, so that plain ngspice decks can include it.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/netlist/renlo_core.spice: xschem/renlo_ota.sch xschem/renlo_gain2.sch xschem/renlo_comp.sch

sim: netlists
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists
	$(SIGNOFF) run $(CONFIG)

test:
	$(PYTHON) -m pytest -v tests

nodal:
	$(PYTHON) -m renlo.nodal

clean:
	rm -rf build
