# Renlo build and sign-off

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
XSCHEM ?= xschem
MAGIC ?= magic
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIG ?= signoff/renlo.toml
BENCH ?= startup
CORNER ?= tt

CELLS := renlo_core renlo_pass renlo_bias renlo_divider
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := renlo_ota renlo_gain2 renlo_comp renlo_core
CORE_SPICE := spice/renlo_core.spice spice/renlo_ota.spice spice/renlo_gain2.spice spice/renlo_comp.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout picture sim signoff test records datasheet crossings clean

all: netlists layout

netlists: $(NETLISTS)

# The bias block and the divider are xschem leaves, netlisted with their .subckt lines
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# The core and the pass cell are hand-written subcircuits; the core's netlist carries its blocks
build/netlist/renlo_core.spice: $(CORE_SPICE)
	@mkdir -p build/netlist
	cat $(CORE_SPICE) > $@

build/netlist/renlo_pass.spice: spice/renlo_pass.spice
	@mkdir -p build/netlist
	cp $< $@

# The core is drawn from its blocks' scripts in one Magic session, so that the generated device cells
# of the three blocks never share a name.
layout: build/layout/renlo_core.gds

build/layout/renlo_core.gds: layout/build.tcl layout/common.tcl $(foreach cell,$(DRAWN),layout/$(cell)/$(cell).tcl)
	@mkdir -p build/layout
	CELLS="$(DRAWN)" $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl < /dev/null > build/layout/renlo_core.log 2>&1 \
		|| { tail -20 build/layout/renlo_core.log; exit 1; }
	@grep -E '^(layout|renlo_)' build/layout/renlo_core.log
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# Draw the committed picture of the core
picture: layout
	$(PYTHON_EXE) layout/png.py build/layout/renlo_core.gds doc/layout.png

sim: netlists layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run every configuration, and fail if any of them fails
signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -v tests

# Write the model's long records at each corner: margin against load and output capacitance, and PSRR
RECORDS ?= build/records
MODEL_CELLS := "renlo_core", "renlo_bias", "renlo_pass", "renlo_divider"

records: netlists layout
	@mkdir -p $(RECORDS)
	{ cat signoff/renlo.toml; printf '\n[[bench]]\nname = "records"\ncommand = "python3 -m renlo.model --records"\ncell = [%s]\n' '$(MODEL_CELLS)'; } > $(RECORDS)/records.toml
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim $(RECORDS)/records.toml records --corner $$corner --out $(RECORDS)/sim || exit 1; \
		mkdir -p $(RECORDS)/$$corner && cp $(RECORDS)/sim/spec/records/$$corner/*.csv $(RECORDS)/$$corner/ || exit 1; \
	done
	cp $(RECORDS)/tt/*.csv $(RECORDS)/

# Draw the datasheet's plots and characteristics table from a sign-off run and the model's records
RUN ?= build/signoff/renlo

datasheet: records
	$(PYTHON) doc/figures/plot.py --run $(RUN) --records $(RECORDS) --out doc/figures --datasheet doc/datasheet.md --readme README.md

# Run each block's shortest benches at the corner crossings, outside CI
# CROSSINGS_FLAGS=--schematic simulates the core from its netlist instead of its extraction
crossings: netlists layout
	$(PYTHON) -m renlo.crossings $(CROSSINGS_FLAGS)

clean:
	rm -rf build
