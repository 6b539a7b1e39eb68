PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := msb_unit lsb_unit fine_unit
SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all setup build netlists layouts signoff units test lock clean

all: setup signoff units

setup:
	$(PYTHON) -m pip install --quiet -e '.[test]'

build: netlists layouts

netlists: $(SCHEMATICS)

layouts: $(LAYOUTS)

$(SCHEMATICS) &: design/units.yaml templates/switched_unit.spice.j2 templates/fine_unit.spice.j2 rosctank/netlist.py rosctank/design.py
	$(PYTHON) -m rosctank.netlist --out build/schematic

build/gds/%.gds: layout/units.py design/units.yaml rosctank/design.py
	@mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/units.py -rd cell=$* -rd out=$@

signoff: build
	signoff run signoff/dco.toml

# No row of the specification names the unit figures, so signoff run leaves these benches out.
units: build
	signoff sim signoff/dco.toml msb_unit lsb_unit fine_unit -j 2

test: setup
	$(PYTHON) -m pytest -q tests

# copy the locked specification; the pending list is the project's own narrowing
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
