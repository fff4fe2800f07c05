PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
# Other kits' set-ups export PDK too, so the kit is set here and never inherited.
export PDK := ihp-sg13g2

NETLIST := build/cascode_driver.spice
LAYOUT := build/gds/cascode_driver.gds
CONFIG := signoff/cascode_driver.toml
CORNERS := $(shell $(PYTHON) -c 'from athwartcap import corners; print(*(c.name for c in corners.read()))')
TABLES := $(CORNERS:%=build/tables/%.npz)

.PHONY: all netlist layout tables signoff datasheet test clean
.DELETE_ON_ERROR:

all: netlist layout

netlist: $(NETLIST)

# SCHEMATIC NETLIST
$(NETLIST): xschem/cascode_driver.sch xschem/cascode_driver.sym xschem/xschemrc
	mkdir -p "$(HOME)/.xschem" $(@D)
	rm -f $@
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(@D) -N $(@F) xschem/cascode_driver.sch
	grep -q '^\.subckt cascode_driver INP INN OUTP OUTN VDD VSS IBIAS LOWPWR$$' $@ || { rm -f $@; exit 1; }

layout:
	$(MAKE) -C layout

# DEVICE AND PASSIVE TABLES, ONE NGSPICE RUN FOLDER PER CORNER
tables: $(TABLES)
	@test -n "$(CORNERS)" || { echo "tables: no corners read from the limits file"; exit 1; }

build/tables/%.npz: athwartcap/tables.py athwartcap/corners.py signoff/cascode_driver.limits.toml
	$(PYTHON) -m athwartcap.tables --corner $* --folder build/tables

signoff: all
	signoff run $(CONFIG)

# RESULTS TABLE OF THE DATASHEET, FROM THE LAST SIGN-OFF RUN
datasheet:
	$(PYTHON) -m athwartcap.datasheet

# The sign-off verdict decides the exit status, after the pending list and the tests have run.
test: all tables
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(PYTHON) -m pytest -q || status=1; \
	exit $$status

clean:
	rm -rf build
