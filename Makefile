# KHN filter build
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

# Python environment, made on first use
BASE_PYTHON ?= python3
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)
export PYTHON_EXE

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := xschem/xschemrc
CELLS := khn_prres khn_lpf

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LIMITS := signoff/khn.limits.toml

.PHONY: all venv views netlists layouts licon tables wiring size predict signoff crossings test check clean

all: signoff

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	@$(BASE_PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
	  { echo "$(BASE_PYTHON) is older than Python 3.11; set BASE_PYTHON" >&2; exit 1; }
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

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

# khn_lpf's netlist holds khn_prres
build/netlist/khn_lpf.spice: xschem/khn_prres.sch

# Characterisation tables, rebuilt from the kit's models and held to data/tables by the sign-off
tables: build/tables/.done

build/tables/.done: $(VENV)/installed src/khn/characterise.py src/khn/spice.py $(LIMITS)
	rm -rf build/tables build/characterise
	$(PYTHON) -m khn characterise --limits $(LIMITS) --out build/tables --work build/characterise
	@touch $@

# Wiring capacitance on G of the extracted khn_lpf, held to data/wiring by the sign-off
wiring: venv netlists layouts
	signoff extract signoff/khn.toml $(CELLS)
	$(PYTHON) -m khn wiring build/extracted/khn_lpf.spice --out build/wiring

# Sizing for least area, rebuilt from source and held to design/khn.sizing.json by the sign-off
size: build/size/khn.sizing.json

build/size/khn.sizing.json: $(VENV)/installed design/khn.toml $(LIMITS) $(wildcard src/khn/*.py) \
  $(wildcard data/tables/*.npz) $(wildcard data/wiring/*.toml) $(wildcard layout/*.tcl)
	@mkdir -p build/size
	$(PYTHON) -m khn size --design design/khn.toml --limits $(LIMITS) --out $@

# Predictions of the engine model for the engine's sizing
predict: $(VENV)/installed
	$(PYTHON) -m khn predict --sizing design/khn.sizing.json --limits $(LIMITS) --out build/predict

# Licon over neither poly, diff nor tap, which the kit's decks let pass
licon: layouts
	$(PYTHON_EXE) layout/licon_check.py $(LAYOUTS)

# Sign-off
signoff: venv views licon tables wiring size
	signoff run signoff/khn.toml

# Crossings of khn_lpf beyond the specification's corners, run outside CI
crossings: venv views
	signoff run signoff/crossings.toml --only spec

test: venv netlists layouts
	$(PYTHON) -m pytest -v tests

check: test predict signoff

clean:
	rm -rf build
