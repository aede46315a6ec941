PYTHON ?= python3
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# Every kit path below is built from PDK, so another kit would end in make's missing-file message. The steps'
# own refusal is given instead.
ifneq ($(PDK),ihp-sg13g2)
$(error $(or $(shell PDK='$(PDK)' $(PYTHON) -m dapsim kit 2>&1 >/dev/null),PDK is '$(PDK)' but dapsim runs only on ihp-sg13g2))
endif

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LIMITS := signoff/pixel.limits.toml
LDO_LIMITS := signoff/ldo.limits.toml
NGSPICE := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice
MOS_MODELS := $(addprefix $(NGSPICE)/models/,cornerMOSlv.lib sg13g2_moslv_mod.lib sg13g2_moslv_parm.lib \
	sg13g2_moslv_stat.lib sg13g2_moslv_mismatch.lib sg13g2_moslv_mod_mismatch.lib)
DIODE_MODELS := $(addprefix $(NGSPICE)/models/,cornerDIO.lib diodes.lib)
PASSIVE_MODELS := $(addprefix $(NGSPICE)/models/,cornerRES.lib cornerCAP.lib)

# OUTPUTS
PACKAGES := build/.packages
TABLES := $(foreach device,sg13_lv_nmos sg13_lv_pmos,$(foreach corner,tt ss ff ff_hot,\
	build/tables/$(device)_$(corner).npz))
PELGROM := build/pelgrom/pelgrom.json
SIZES := build/sizing/sizes.json build/sizing/prediction.json build/sizing/sizing.md
DETECTOR := build/detector/detector.json
PREDICTION := build/prediction/prediction.json
REPORT := build/doc/sizing.md
# The LDO's views come from its own step.
NETLISTS := $(addprefix build/netlist/,$(filter-out cells/dap_ldo%.spice benches/ldo_%.sp benches/model%.sp,\
	$(wildcard cells/*.spice benches/*.sp)))
LDO := build/sizing/ldo.json build/sizing/ldo_sizing.md \
	$(foreach cell,dap_ldo_core dap_ldo_divider dap_ldo,build/netlist/cells/$(cell).spice) \
	$(foreach bench,dc loop loop_biased psrr dropout load_step line_step quiescent step startup release,build/netlist/benches/ldo_$(bench).sp)
GDS := $(foreach cell,dap_mirror_p1 dap_m1_follower dap_mirror_n2 dap_m2_pair dap_mirror_p3 dap_load dap_amp dap_comp_bias dap_comp_pair \
	dap_comp_load dap_comp dap_vref dap_bias dap_pixel,build/gds/$(cell).gds)
RULES := build/rules/report.txt
LAYOUT_CHECK := build/check/report.txt
SPEC_TABLE := build/signoff/pixel/spec/table.md
DATASHEET := build/doc/pixel_datasheet.md $(addprefix build/doc/pixel_datasheet/,transfer.png threshold.png)
VIEWS := build/views/dap_pixel.sym build/views/dap_pixel.lef
EXTRACTED := $(foreach cell,dap_pixel dap_vref dap_bias dap_amp dap_load,build/extracted/$(cell).spice)
MODEL := build/model/parameters.json build/views/dap_pixel_model.spice \
	$(foreach bench,model model_supply model_bandwidth,build/netlist/benches/$(bench).sp)
OSDI := build/va/dap_pixel.osdi

# DAMAGED TABLES
# make goes by time stamps alone, so a table that was cut short or overwritten is set back to 1970 here, which
# has make rebuild it. A sound tree is left alone.
TABLE_CHECK := $(shell $(PYTHON) -m dapsim.integrity $(TABLES))
ifneq ($(.SHELLSTATUS),0)
$(error the table check ($(PYTHON) -m dapsim.integrity) could not run)
endif

# SOURCES OF EACH STEP
CORE := dapsim/__init__.py dapsim/__main__.py dapsim/kit.py
SIMULATION := $(CORE) dapsim/spice.py $(NGSPICE)/.spiceinit $(LIMITS)
CELLS := $(CORE) dapsim/netlist.py dapsim/pixel/__init__.py dapsim/pixel/cells.py
NETLIST := $(CELLS) $(SIMULATION) dapsim/pixel/benches.py dapsim/pixel/detector.py dapsim/records.py

.PHONY: datasheet-check all tables detector pelgrom size prediction report netlist ldo model views layout test signoff clean
.DELETE_ON_ERROR:

all: $(NETLISTS) $(GDS) $(REPORT) $(LDO) $(VIEWS) $(MODEL) $(OSDI)

# STEPS
$(PACKAGES): pyproject.toml scripts/install_packages.py
	$(PYTHON) scripts/install_packages.py --extra test --stamp $@

$(TABLES) &: dapsim/tables.py $(SIMULATION) $(MOS_MODELS) | $(PACKAGES)
	$(PYTHON) -m dapsim tables

$(PELGROM): dapsim/pelgrom.py dapsim/records.py $(SIMULATION) $(MOS_MODELS) | $(PACKAGES)
	$(PYTHON) -m dapsim pelgrom

$(SIZES) &: $(TABLES) $(PELGROM) dapsim/pixel/__init__.py dapsim/pixel/sizing.py \
		dapsim/lookup.py dapsim/tables.py dapsim/pelgrom.py dapsim/records.py $(SIMULATION) | $(PACKAGES)
	$(PYTHON) -m dapsim size

$(DETECTOR): build/sizing/sizes.json dapsim/pixel/detector.py dapsim/records.py $(CELLS) $(SIMULATION) $(MOS_MODELS) \
		$(DIODE_MODELS) | $(PACKAGES)
	$(PYTHON) -m dapsim detector

$(PREDICTION): $(SIZES) $(DETECTOR) dapsim/pixel/prediction.py $(NETLIST) $(MOS_MODELS) | $(PACKAGES)
	$(PYTHON) -m dapsim prediction

$(REPORT): build/sizing/sizing.md $(PREDICTION) dapsim/pixel/report.py dapsim/pixel/prediction.py $(NETLIST) \
		| $(PACKAGES)
	$(PYTHON) -m dapsim report

$(NETLISTS) &: build/sizing/sizes.json $(DETECTOR) $(NETLIST) | $(PACKAGES)
	$(PYTHON) -m dapsim netlist

$(LDO) &: $(TABLES) $(addprefix dapsim/ldo/,__init__.py cells.py benches.py sizing.py) dapsim/netlist.py \
		dapsim/lookup.py dapsim/tables.py dapsim/records.py $(SIMULATION) $(LDO_LIMITS) $(PASSIVE_MODELS) | $(PACKAGES)
	$(PYTHON) -m dapsim size-ldo

$(GDS) &: build/sizing/sizes.json $(filter-out dapsim/layout/check.py,$(wildcard dapsim/layout/*.py)) dapsim/gds.py \
		dapsim/pixel/layout.py dapsim/pixel/floorplan.py $(CELLS) | $(PACKAGES)
	$(PYTHON) -m dapsim layout

$(VIEWS) &: build/gds/dap_pixel.gds build/netlist/cells/dap_pixel.spice $(wildcard dapsim/views/*.py) dapsim/gds.py \
		$(CORE) | $(PACKAGES)
	$(PYTHON) -m dapsim views

# make does not run signoff, so the datasheet waits for a pixel signoff run.
$(SPEC_TABLE):
	@echo "$@ is missing; run signoff run signoff/pixel.toml first" >&2; exit 1

$(DATASHEET) &: $(SPEC_TABLE) build/sizing/sizes.json $(DETECTOR) $(NETLISTS) dapsim/pixel/datasheet.py $(NETLIST) \
		doc/crossings.csv dapsim/crossings.py \
		| $(PACKAGES)
	$(PYTHON) -m dapsim datasheet

# The model is fitted to signoff's own extraction, because that is the netlist its benches simulate.
$(EXTRACTED) &: $(GDS) $(wildcard cells/*.spice) signoff/pixel.toml
	signoff extract signoff/pixel.toml $(basename $(notdir $(EXTRACTED)))

$(MODEL) &: $(EXTRACTED) build/sizing/sizes.json $(DETECTOR) $(NETLISTS) dapsim/pixel/model.py $(NETLIST) \
		$(MOS_MODELS) | $(PACKAGES)
	$(PYTHON) -m dapsim model

$(OSDI): views/dap_pixel.va
	mkdir -p $(@D)
	openvaf -o $@ $<

$(RULES): $(GDS) dapsim/rules.py dapsim/gds.py $(CORE) | $(PACKAGES)
	$(PYTHON) -m dapsim rules --report $@ $(GDS)

$(LAYOUT_CHECK): $(GDS) dapsim/layout/check.py dapsim/gds.py $(CORE) | $(PACKAGES)
	$(PYTHON) -m dapsim check --report $@ $(GDS)

# ALIASES
tables: $(TABLES)
pelgrom: $(PELGROM)
size: $(SIZES)
detector: $(DETECTOR)
prediction: $(PREDICTION)
report: $(REPORT)
netlist: $(NETLISTS)
layout: $(GDS)
ldo: $(LDO)
model: $(MODEL) $(OSDI)

views: $(NETLISTS) $(REPORT) $(LDO) $(VIEWS) $(MODEL)
	$(PYTHON) -m dapsim netlist --commit
	$(PYTHON) -m dapsim report --commit
	$(PYTHON) -m dapsim size-ldo --commit
	$(PYTHON) -m dapsim datasheet --commit
	$(PYTHON) -m dapsim views --commit
	$(PYTHON) -m dapsim model --commit

# CHECKS
# The datasheet quotes the pixel's signoff table, and every signoff run empties that folder first, so signoff's
# own rebuilt check cannot hold the datasheet. It is rebuilt after the run and compared here instead.
test: all $(RULES) $(LAYOUT_CHECK)
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory datasheet-check

datasheet-check: $(DATASHEET)
	@for built in $(DATASHEET); do committed=doc/$${built#build/doc/}; \
		cmp -s $$built $$committed || { echo "$$committed differs from $$built; run make views" >&2; exit 1; }; \
	done; echo "datasheet: doc/pixel_datasheet.md and its plots equal the rebuilt ones"

signoff:
	@test -n "$(CONFIGS)" || { echo "no signoff configuration in signoff/" >&2; exit 1; }
	@$(MAKE) --no-print-directory all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
