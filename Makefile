PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export KLAYOUT PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := msb_unit lsb_unit fine_unit
BANKS := msb_bank lsb_bank
CROSSINGS := slow_cold fast_hot_low slow_mos_fast_passives fast_mos_slow_passives
SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all setup build drawn study netlists layouts tank rail gmid gmid-check core buffer buffer-extracted regulator regulator-report osc osc-mid tune tune-mid fine fine-samples fine-attempt2 gm regulator-extracted banks signoff units crossings units-report test lock clean

all: setup signoff units

setup:
	$(PYTHON) -m pip install --quiet -e '.[test]'

build: netlists layouts model tank gmid build/schematic/clock_buffer.spice build/schematic/tap_regulator.spice \
	build/schematic/dco_core.spice build/schematic/fine_bank.spice build/gds/fine_bank.gds \
	build/schematic/gm_cell.spice build/gds/gm_cell.gds build/gds/tap_regulator.gds build/gds/clock_buffer.gds \
	$(BANKS:%=build/schematic/%.spice) $(BANKS:%=build/gds/%.gds)

POINTS := typ slow fast slow_cold fast_hot_low slow_mos_fast_passives fast_mos_slow_passives

# a cell's command bench at the corners and crossings, failing once all have run
at_points = @failed=""; for corner in typ slow fast $(CROSSINGS); do \
	    echo "$(1) $$corner"; \
	    $(PYTHON) -m $(2) --corner $$corner || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed" >&2; exit 1; fi
GMID_TABLES := $(foreach device,sg13_lv_nmos sg13_lv_pmos,$(foreach point,$(POINTS),build/gmid/$(device)_$(point).npz))
KIT_NGSPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
KIT_MOS := $(addprefix $(KIT_NGSPICE)/models/,cornerMOSlv.lib sg13g2_moslv_mod.lib sg13g2_moslv_parm.lib) $(KIT_NGSPICE)/osdi/psp103.osdi

# gm/ID tables (rosctank/gmid.py) and their check against a direct .op
gmid: $(GMID_TABLES)

$(GMID_TABLES) &: rosctank/gmid.py templates/gmid.spice.j2 spec.yaml $(KIT_MOS)
	$(PYTHON) -m rosctank.gmid sweep

gmid-check: gmid
	$(PYTHON) -m rosctank.gmid check

# hand equations of the core at every corner and crossing
core: gmid
	$(PYTHON) -m rosctank.core hand

# clock buffer: its schematic, and its bench at the corners and crossings (doc/clock_buffer.rst)
build/schematic/clock_buffer.spice: design/clock_buffer.yaml templates/clock_buffer.spice.j2 rosctank/clockbuffer.py rosctank/netlist.py
	$(PYTHON) -m rosctank.netlist clock_buffer --out build/schematic

buffer: build/schematic/clock_buffer.spice
	$(call at_points,clock_buffer,rosctank.bufferbench)

# clock buffer layout from the same design file (layout/README.md)
build/gds/clock_buffer.gds: layout/clock_buffer.py layout/sheet.py layout/draw design/clock_buffer.yaml rosctank/clockbuffer.py \
	rosctank/design.py
	@mkdir -p build/gds
	layout/draw layout/clock_buffer.py -rd out=$@

# the buffer's bench on its schematic and its extraction at typ, slow, fast and slow_cold, outside CI
# (doc/clock_buffer_extracted.rst)
buffer-extracted: build/schematic/clock_buffer.spice build/gds/clock_buffer.gds
	signoff extract signoff/dco.toml clock_buffer
	$(PYTHON) -m rosctank.bufferextracted --run -j 2 --netlist build/extracted/clock_buffer.spice

# core schematic, its cells' schematics written by their own targets
build/schematic/dco_core.spice: design/dco_core.yaml templates/dco_core.spice.j2 rosctank/dcocore.py rosctank/core.py
	$(PYTHON) -m rosctank.netlist dco_core --out build/schematic

# fine bank: its schematic, and its layout on the bit map of rosctank.finebank
build/schematic/fine_bank.spice: design/dco_core.yaml templates/fine_bank.spice.j2 rosctank/finebank.py rosctank/design.py
	$(PYTHON) -m rosctank.finebank --out build/schematic

build/gds/fine_bank.gds: layout/fine_bank.py layout/fineunit.py layout/sheet.py layout/draw design/fine_bank.yaml design/units.yaml \
	design/dco_core.yaml rosctank/finebank.py rosctank/design.py
	@mkdir -p build/gds
	layout/draw layout/fine_bank.py -rd out=$@

# centre-tap regulator: its schematic, and its bench at the corners and crossings (doc/tap_regulator.rst)
build/schematic/tap_regulator.spice: design/tap_regulator.yaml templates/tap_regulator.spice.j2 rosctank/regulator.py
	$(PYTHON) -m rosctank.regulator --out build/schematic

regulator: build/schematic/tap_regulator.spice
	$(call at_points,tap_regulator,rosctank.regulatorbench)
	$(PYTHON) -m rosctank.core joints --out build/joint_figures.yaml
	diff -u design/joint_figures.yaml build/joint_figures.yaml

# osc bench of dco_core on the schematic at the corners and crossings, and its long form's mid
# code at the corners, outside CI (doc/osc_bench.rst). signoff run takes the corners in CI.
osc: build
	$(call at_points,dco_core,rosctank.oscbench -j 2)
	signoff sim signoff/dco.toml msb_unit lsb_unit fine_unit --schematic -j 2 --out build/signoff/units_schematic
	$(PYTHON) -m rosctank.core units build/signoff/units_schematic/spec --out build/unit_figures_schematic.yaml
	@failed=""; for corner in typ slow fast; do \
	    echo "dco_core load $$corner"; \
	    $(PYTHON) -m rosctank.loadbench --corner $$corner -j 2 || failed="$$failed $$corner"; \
	done; \
	$(PYTHON) -m rosctank.oscbench table typ slow fast --hand || failed="$$failed hand"; \
	if [ -n "$$failed" ]; then echo "failed:$$failed" >&2; exit 1; fi

osc-mid: build
	@failed=""; for corner in typ slow fast; do \
	    echo "dco_core mid $$corner"; \
	    $(PYTHON) -m rosctank.oscbench --corner $$corner --code mid --dir build/osc_mid/$$corner \
	        || failed="$$failed $$corner"; \
	done; \
	$(PYTHON) -m rosctank.oscbench table typ slow fast --mid build/osc_mid; \
	if [ -n "$$failed" ]; then echo "failed:$$failed" >&2; exit 1; fi

# tune bench of dco_core on the schematic at the corners and crossings, outside CI, and its long
# form's mid code against the calibration at typ (doc/tune_bench.rst). signoff run takes the corners in CI.
tune: build
	$(call at_points,dco_core,rosctank.tunebench -j 2)
	$(PYTHON) -m rosctank.tunebench table typ slow fast $(CROSSINGS)

tune-mid: build
	$(PYTHON) -m rosctank.tunebench --corner typ --mid -j 2 --dir build/tune/typ_mid

# fine bench of fine_bank at typ, outside CI, on the bank that signoff extracts: the short form, the
# settling study, the sweep of all 256 codes, the common mode moved by 40 mV each way and the sf and fs
# MOS corners, then the short form on the schematic (doc/fine_bench.rst). fine-samples runs the 30
# mismatch samples on the extracted bank through signoff sim and prints each sample's steps.
FINE_EXTRACTED = build/signoff/dco/netlists/fine_bank.spice

fine: build
	signoff run signoff/dco.toml --only pex
	$(PYTHON) -m rosctank.finebench --corner typ --netlist $(FINE_EXTRACTED)
	$(PYTHON) -m rosctank.finebench --corner typ --netlist $(FINE_EXTRACTED) --hold 20
	$(PYTHON) -m rosctank.finebench --corner typ --netlist $(FINE_EXTRACTED) --sweep
	$(PYTHON) -m rosctank.finebench --corner typ --netlist $(FINE_EXTRACTED) --offset-mv 40
	$(PYTHON) -m rosctank.finebench --corner typ --netlist $(FINE_EXTRACTED) --offset-mv -40
	$(PYTHON) -m rosctank.finebench --corner typ --netlist $(FINE_EXTRACTED) --process sf --hold 20
	$(PYTHON) -m rosctank.finebench --corner typ --netlist $(FINE_EXTRACTED) --process fs --hold 20
	$(PYTHON) -m rosctank.finebench --corner typ

fine-samples: build
	-signoff sim signoff/dco.toml fine --corner typ --samples 30 -j 2
	$(PYTHON) -m rosctank.finebench samples build/signoff/dco.sim.fine/spec/fine

# attempt 2 of row 6 on the extracted bank: the drive's common mode moved from the joint, 0.952 V, to
# VDD at typ, 1.2 V, in a copy of the configuration (doc/fine_bank_report.rst)
fine-attempt2: build
	sed -e 's|^name = "dco"|name = "dco_attempt2"|' \
	    -e 's|^command = "python3 -m rosctank.finebench"|command = "python3 -m rosctank.finebench --offset-mv 248"|' \
	    signoff/dco.toml > build/dco_attempt2.toml
	-signoff sim build/dco_attempt2.toml fine --corner typ --samples 30 -j 2
	$(PYTHON) -m rosctank.finebench samples build/signoff/dco_attempt2.sim.fine/spec/fine

# gm cell: its schematic and layout from the core's design file, and its bench at typ on the schematic
# and the extracted cell against the hand equations, outside CI (doc/gm_cell.rst)
build/schematic/gm_cell.spice: design/dco_core.yaml templates/gm_cell.spice.j2 rosctank/gmcell.py rosctank/design.py
	$(PYTHON) -m rosctank.gmcell --out build/schematic

build/gds/gm_cell.gds: layout/gm_cell.py layout/sheet.py layout/draw design/dco_core.yaml rosctank/gmcell.py rosctank/design.py
	@mkdir -p build/gds
	layout/draw layout/gm_cell.py -rd out=$@

gm: build
	signoff run signoff/dco.toml --only pex
	$(PYTHON) -m rosctank.gmbench --corner typ --extracted build/signoff/dco/netlists/gm_cell.spice

# centre-tap regulator layout, and its bench on the extracted netlist against the schematic (doc/tap_regulator.rst)
build/gds/tap_regulator.gds: layout/tap_regulator.py layout/sheet.py layout/draw design/tap_regulator.yaml rosctank/regulator.py
	@mkdir -p build/gds
	layout/draw layout/tap_regulator.py -rd out=$@

regulator-extracted: build/schematic/tap_regulator.spice build/gds/tap_regulator.gds
	signoff extract signoff/dco.toml tap_regulator
	$(PYTHON) -m rosctank.regulatorextracted --run --netlist build/extracted/tap_regulator.spice

# MSB and LSB banks: schematics from rosctank.bank and layouts from layout/bank.py (doc/banks_report.rst)
$(BANKS:%=build/schematic/%.spice) &: design/dco_core.yaml design/units.yaml templates/bank.spice.j2 rosctank/bank.py \
	rosctank/finebank.py rosctank/design.py
	$(PYTHON) -m rosctank.bank --out build/schematic

$(BANKS:%=build/gds/%.gds): build/gds/%.gds: layout/bank.py layout/units.py layout/fineunit.py layout/fine_bank.py layout/sheet.py \
	layout/draw design/units.yaml design/dco_core.yaml rosctank/bank.py rosctank/finebank.py rosctank/design.py
	@mkdir -p build/gds
	layout/draw layout/bank.py -rd cell=$* -rd out=$@

# bank bench on the schematics and on signoff's extraction at the corners and crossings, outside CI,
# with the extracted banks against their units, the wiring against its hand estimate and the rails'
# resistance from a copy of the configuration that extracts the banks with wire resistance
# (doc/banks_report.rst)
BANKS_EXTRACTED = build/signoff/dco/netlists
BANKS_RC = build/signoff/dco_rc/netlists

banks: build
	signoff run signoff/dco.toml --only pex
	sed -e 's|^name = "dco"|name = "dco_rc"|' \
	    -e 's|^ports = "P N B0 B1 B2 B3 B4 VDD VSS"|&\nparasitics = "rc"|' signoff/dco.toml > build/dco_rc.toml
	signoff run build/dco_rc.toml --only pex
	@failed=""; for cell in $(BANKS); do \
	    for corner in typ slow fast $(CROSSINGS); do \
	        echo "$$cell $$corner"; \
	        $(PYTHON) -m rosctank.bankbench $$cell --corner $$corner -j 2 --dir build/banks/$$cell/$$corner \
	            || failed="$$failed $$cell/$$corner"; \
	        $(PYTHON) -m rosctank.bankbench $$cell --corner $$corner -j 2 --netlist $(BANKS_EXTRACTED)/$$cell.spice \
	            --dir build/banks_extracted/$$cell/$$corner || failed="$$failed $$cell/$$corner/extracted"; \
	    done; \
	    $(PYTHON) -m rosctank.bankbench table $$cell typ slow fast || failed="$$failed $$cell/table"; \
	    $(PYTHON) -m rosctank.bankbench table $$cell $(CROSSINGS) || failed="$$failed $$cell/table-crossings"; \
	    $(PYTHON) -m rosctank.bankbench units $$cell typ slow fast || failed="$$failed $$cell/units"; \
	    $(PYTHON) -m rosctank.bankbench wiring $$cell --pex $(BANKS_EXTRACTED)/$$cell.spice --gds build/gds/$$cell.gds \
	        --rc $(BANKS_RC)/$$cell.spice || failed="$$failed $$cell/wiring"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed" >&2; exit 1; fi

# long form, run outside CI for doc/tap_regulator.rst
regulator-report: build/schematic/tap_regulator.spice
	$(PYTHON) -m rosctank.regulatorreport --run --trials -j 2

# inductor2 model (rosctank/inductor.py)
model: build/models/inductor2.spice

build/models/inductor2.spice: rosctank/inductor.py templates/inductor2.spice.j2 design/tank.yaml
	@mkdir -p build/models
	$(PYTHON) -m rosctank.inductor model --out $@

# tank cell: schematic, layout and the own extraction that keeps the inductor2 devices
tank: build/schematic/tank.spice build/gds/tank.gds build/extracted_own/tank.spice

build/schematic/tank.spice: design/tank.yaml templates/tank.spice.j2 rosctank/netlist.py rosctank/tank.py
	$(PYTHON) -m rosctank.netlist tank --out build/schematic

build/gds/tank.gds: layout/tank.py layout/sheet.py layout/draw design/tank.yaml rosctank/tank.py
	@mkdir -p build/gds
	layout/draw layout/tank.py -rd out=$@

build/extracted_own/tank.spice: build/gds/tank.gds rosctank/extract.py
	$(PYTHON) -m rosctank.extract tank --gds build/gds/tank.gds --out $@

# drawn cells' wiring for the hand equations, held equal to design/drawn_figures.yaml (doc/core.rst)
DRAWN_CELLS := msb_unit lsb_unit fine_unit msb_bank lsb_bank fine_bank gm_cell

drawn: build
	signoff extract signoff/dco.toml $(DRAWN_CELLS)
	$(PYTHON) -m rosctank.drawn --netlists build/extracted --tank build/extracted_own/tank.spice \
	    --out build/drawn_figures.yaml
	diff -u design/drawn_figures.yaml build/drawn_figures.yaml

# window study of the floorplan, the MSB unit and the tank by the hand equations (doc/core.rst)
study: gmid
	$(PYTHON) -m rosctank.study -j 2

# rail loop inductance and the frequency shift that it implies
rail: build/gds/tank.gds rosctank/railinductance.py
	$(PYTHON) -m rosctank.railinductance --gds build/gds/tank.gds

netlists: $(SCHEMATICS)

layouts: $(LAYOUTS)

$(SCHEMATICS) &: design/units.yaml templates/switched_unit.spice.j2 templates/fine_unit.spice.j2 rosctank/netlist.py rosctank/design.py
	$(PYTHON) -m rosctank.netlist --out build/schematic

build/gds/%.gds: layout/units.py layout/fineunit.py layout/sheet.py layout/draw design/units.yaml rosctank/design.py
	@mkdir -p build/gds
	layout/draw layout/units.py -rd cell=$* -rd out=$@

signoff: build
	signoff run signoff/dco.toml

# No row of the specification names the unit figures, so signoff run leaves these benches out.
units: build
	signoff sim signoff/dco.toml msb_unit lsb_unit fine_unit -j 2
	$(PYTHON) -m rosctank.core units "build/signoff/dco.sim.msb_unit+lsb_unit+fine_unit/spec" --out build/unit_figures.yaml
	diff -u design/unit_figures.yaml build/unit_figures.yaml

# long forms, run outside CI for doc/units_report.rst
crossings: build
	signoff extract signoff/dco.toml $(CELLS) --to build/units/extracted --out build/signoff/units_extract
	@failed=""; for cell in $(CELLS); do for crossing in $(CROSSINGS); do \
	    echo "$$cell $$crossing"; \
	    $(PYTHON) -m rosctank.unitbench $$cell --corner $$crossing --netlist build/units/extracted/$$cell.spice \
	        --dir build/units/crossings/$$cell/$$crossing || failed="$$failed $$cell/$$crossing"; \
	done; done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed" >&2; exit 1; fi

units-report: build crossings
	signoff sim signoff/dco.toml $(CELLS) --schematic -j 3 --out build/signoff/units_schematic
	signoff sim signoff/dco.toml $(CELLS) -j 3 --out build/signoff/units_extracted
	$(PYTHON) -m rosctank.montecarlo --run --out build/signoff/units_mc
	$(PYTHON) -m rosctank.montecarlo --run --extracted --out build/signoff/units_mc_extracted
	$(PYTHON) -m rosctank.unitreport

test: setup gmid
	$(PYTHON) -m pytest -q tests

# copy the locked specification; the pending list is the project's own narrowing
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
