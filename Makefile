# Modulator build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := dynamp int1 int2 bias sumnet comparator clkgen
SOURCES := $(CELLS:%=cells/%.cir)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all schematics netlists test signoff tt clean

all: netlists

# Regenerate the schematics from their cell sources
schematics: $(SOURCES)
	python3 tools/spice2sch.py xschem $(SOURCES)

# Netlist every cell from its schematic
netlists: $(NETLISTS) build/netlist/cells.spice

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	  -o build/netlist -N $*.spice $<
	@test -s $@ || (echo "netlist of $* is empty"; exit 1)

# One file with every cell once, for the benches
build/netlist/cells.spice: $(NETLISTS) tools/merge_netlists.py
	python3 tools/merge_netlists.py $@ $(NETLISTS)

test:
	python3 -m pytest -v tests

# Whole modulator at the typical corner
tt: netlists
	signoff sim signoff/modulator.toml dc --corner tt

signoff: netlists
	signoff run signoff/modulator.toml

clean:
	rm -rf build
