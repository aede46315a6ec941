PYTHON ?= python3
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables detector pelgrom size netlist views layout test signoff clean

all: netlist layout
	@echo "schematics: cells/*.spice, benches: benches/*.sp, layouts: build/gds/*.gds"

tables:
	$(PYTHON) -m dapsim tables

detector: tables
	$(PYTHON) -m dapsim detector

pelgrom:
	$(PYTHON) -m dapsim pelgrom

netlist: detector
	$(PYTHON) -m dapsim netlist

views: netlist
	$(PYTHON) -m dapsim netlist --commit

layout: netlist
	$(PYTHON) -m dapsim layout

test: all
	$(PYTHON) -m pytest -q
	$(MAKE) signoff

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
