PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
# Other kits' set-ups export PDK too, so the kit is set here and never inherited.
export PDK := ihp-sg13g2

# BUILD FOLDER
# Another design builds from its own schematic, written from the design file into BUILD.
DESIGN ?= design/cascode_driver.json
BUILD ?= build
ifeq ($(abspath $(DESIGN)),$(abspath design/cascode_driver.json))
SCHEMATIC := xschem/cascode_driver.sch
else
SCHEMATIC := $(BUILD)/xschem/cascode_driver.sch
endif

NETLIST := $(BUILD)/cascode_driver.spice
BIAS := $(BUILD)/bias.spice
LAYOUT := $(BUILD)/gds/cascode_driver.gds
CONFIG := signoff/cascode_driver.toml
CORNERS := $(shell $(PYTHON) -c 'from athwartcap import corners; print(*(c.name for c in corners.read()))')
TABLES := $(CORNERS:%=build/tables/%.npz)

ENDS := $(wildcard tests/cases/grid_ends/*.json)

.PHONY: all netlist layout tables signoff ends first second datasheet test clean
.DELETE_ON_ERROR:

all: netlist layout

netlist: $(NETLIST) $(BIAS)

# BENCH REFERENCE CURRENT
$(BIAS): $(DESIGN) athwartcap/design.py
	$(PYTHON) -m athwartcap.design --bias $(DESIGN) --output $@

# SCHEMATIC NETLIST
$(NETLIST): $(SCHEMATIC) $(SCHEMATIC:.sch=.sym) xschem/xschemrc
	mkdir -p "$(HOME)/.xschem" $(@D)
	rm -f $@
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(@D) -N $(@F) $(SCHEMATIC)
	grep -q '^\.subckt cascode_driver INP INN OUTP OUTN VDD VSS IBIAS LOWPWR$$' $@ || { rm -f $@; exit 1; }

# A design of the drawable ranges alone is built, so its passives are read from the tables.
$(BUILD)/xschem/cascode_driver.sch: $(DESIGN) athwartcap/schematic.py athwartcap/design.py athwartcap/gridends.py \
		athwartcap/screen.py $(TABLES)
	$(PYTHON) -m athwartcap.gridends --check $(DESIGN)
	$(PYTHON) -m athwartcap.schematic --design $(DESIGN) --folder $(@D)

$(BUILD)/xschem/cascode_driver.sym: $(BUILD)/xschem/cascode_driver.sch

# The layout's own Makefile is told both paths, since a relative DESIGN or BUILD given to this
# one reaches it too and would be read from layout/.
layout:
	$(MAKE) -C layout DESIGN=$(abspath $(DESIGN)) BUILD=$(abspath $(BUILD))

# DEVICE AND PASSIVE TABLES, ONE NGSPICE RUN FOLDER PER CORNER
tables: $(TABLES)
	@test -n "$(CORNERS)" || { echo "tables: no corners read from the limits file"; exit 1; }

build/tables/%.npz: athwartcap/tables.py athwartcap/corners.py signoff/cascode_driver.limits.toml
	$(PYTHON) -m athwartcap.tables --corner $* --folder build/tables

signoff: all
	signoff run $(CONFIG)

# GRID ENDS
# Each design of the list is built into its own folder and judged by DRC and LVS alone.
ends: tables
	@test -n "$(ENDS)" || { echo "ends: no design files in tests/cases/grid_ends"; exit 1; }
	status=0; for design in $(ENDS); do \
	  name=$$(basename $$design .json); \
	  $(MAKE) --no-print-directory DESIGN=$$design BUILD=build/ends/$$name all \
	    && signoff run $(CONFIG) -D build=build/ends/$$name -D variant=-ends-$$name --only drc,lvs \
	    || status=1; \
	done; exit $$status

# FIRST LAYOUT
# The hand-sized first driver, with the divider bias, is the layout that the model's wiring table and
# its scaling were read from. CI keeps it built and extracted so that the table stays fresh.
FIRST := tests/cases/first_layout.json
first: tables
	$(MAKE) --no-print-directory DESIGN=$(FIRST) BUILD=build/first all
	signoff run $(CONFIG) -D build=build/first -D variant=-first --only drc,lvs,pex

# SECOND LAYOUT
# The model's second wiring table is read from this layout's extraction, which CI keeps fresh. It
# may miss rows by design, so only DRC, LVS and the extraction are judged.
SECOND := tests/cases/second_layout.json
second: tables
	$(MAKE) --no-print-directory DESIGN=$(SECOND) BUILD=build/second all
	signoff run $(CONFIG) -D build=build/second -D variant=-second --only drc,lvs,pex

# RESULTS TABLE OF THE DATASHEET, FROM THE LAST SIGN-OFF RUN
datasheet:
	$(PYTHON) -m athwartcap.datasheet

# The sign-off verdict, the grid ends and the first and second layouts decide the exit status, after the pending
# list and the tests have run.
test: all tables
	status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory ends || status=1; \
	$(MAKE) --no-print-directory first || status=1; \
	$(MAKE) --no-print-directory second || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(PYTHON) -m pytest -q || status=1; \
	exit $$status

clean:
	rm -rf build
