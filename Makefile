# Modulator build and checks

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := dynamp cmservo bias sumnet comparator clkgen
LEVELS := int1 int2
NETLISTS := $(LEAVES:%=build/netlist/%.spice) $(LEVELS:%=cells/%.spice)

.PHONY: all setup stimulus regenerated netlists layout picture test signoff tt clean

all: netlists layout

# Netlist every leaf from its schematic, and rebuild the generated stimulus for comparison
netlists: build/netlist/cells.spice regenerated

regenerated:
	@mkdir -p build/stimulus
	python3 tools/step_stimulus.py int1 build/stimulus/int1_stimulus.inc
	python3 tools/step_stimulus.py int2 build/stimulus/int2_stimulus.inc

# Regenerate the step-bench stimulus
stimulus:
	python3 tools/step_stimulus.py int1 benches/int1_stimulus.inc
	python3 tools/step_stimulus.py int2 benches/int2_stimulus.inc

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	  -o build/netlist -N $*.spice $<
	@test -s $@ || (echo "netlist of $* is empty"; exit 1)

# Draw the first integrator with the kit's PCells
layout: build/gds/int1.gds

build/gds/int1.gds: layout/int1.py build/netlist/cells.spice
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/int1.py

# Regenerate the committed picture of the layout
picture: build/gds/int1.gds
	GDS=build/gds/int1.gds PNG=doc/int1_layout.png KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r tools/render_layout.py

# One file with every cell once, for the benches
build/netlist/cells.spice: $(NETLISTS) tools/merge_netlists.py
	python3 tools/merge_netlists.py $@ $(NETLISTS)

# Python packages for the measurement code and its tests
setup:
	python3 -m pip install --quiet -r requirements.txt || python3 -m pip install --quiet --break-system-packages -r requirements.txt

test: setup
	python3 -m pytest -v tests

# Whole modulator at the typical corner
tt: setup netlists
	signoff sim signoff/modulator.toml dc --corner tt

signoff: netlists layout
	signoff run signoff/modulator.toml

clean:
	rm -rf build
