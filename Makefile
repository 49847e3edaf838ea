# KHN filter build
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := xschem/xschemrc
CELLS := khn_prres khn_lpf

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all views netlists layouts signoff test check clean

all: signoff

views: netlists layouts

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# Schematic netlists
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(XSCHEMRC)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@test -s $@

# Layouts
build/gds/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/gds build/mag
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null
	@test -s $@

build/gds/khn_lpf.gds: build/gds/khn_prres.gds

# Sign-off
signoff: views
	signoff run signoff/khn.toml

test: netlists
	$(PYTHON) -m pytest -v tests

check: test signoff

clean:
	rm -rf build
