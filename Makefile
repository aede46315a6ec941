PYTHON ?= python3
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables detector pelgrom size prediction report netlist views layout test signoff clean

all: netlist layout report
	@echo "schematics: build/netlist/cells/*.spice, benches: build/netlist/benches/*.sp"
	@echo "layouts: build/gds/*.gds, sizing report: build/doc/sizing.md"

tables:
	$(PYTHON) -m dapsim tables

detector: tables
	$(PYTHON) -m dapsim detector

pelgrom:
	$(PYTHON) -m dapsim pelgrom

size: tables pelgrom
	$(PYTHON) -m dapsim size

prediction: size detector
	$(PYTHON) -m dapsim prediction

report: prediction
	$(PYTHON) -m dapsim report

netlist: size detector
	$(PYTHON) -m dapsim netlist

views: netlist report
	$(PYTHON) -m dapsim netlist --commit
	$(PYTHON) -m dapsim report --commit

layout: netlist
	$(PYTHON) -m dapsim layout

test: all
	$(PYTHON) -m pytest -q
	$(MAKE) signoff

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
