# iface-audit

# The environment's PDK names another kit
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
PYTHON_EXE ?= /opt/eda/bin/python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := iface_lsup_1 iface_lsup_2 iface_lsdn_1 iface_isolo_1 iface_tap iface_end iface_fill_1 iface_fill_2 iface_fill_4
LOGIC := iface_lsup_1 iface_lsup_2 iface_lsdn_1 iface_isolo_1
CONFIG := signoff/iface.toml
DOMAINS := cells/domains.toml
ROUTED := build/routed
BENCH := build/bench
BUS := iface_bus8
TESTS ?= tests
OPENROAD := openroad -exit -no_init -threads 1

# Run one step of the routed flow, keeping its whole log and printing its steps and errors
define routed_step
	$(OPENROAD) flow/routed/$(1).tcl 2>&1 | tee $(ROUTED)/$(1).log | grep --line-buffered -E '^(routed:|Error|\[ERROR)'
endef

# Run the domains deck on each cell named, and fail after all have run if any failed
define domains_deck
	@failed=""; for cell in $(1); do \
		$(PYTHON) -m iface_audit.decks.domains build/gds/$$cell.gds $$cell --domains $(DOMAINS) || failed="$$failed $$cell"; \
	done; \
	if [ -n "$$failed" ]; then echo "domains deck failed on:$$failed"; exit 1; fi
endef

.PHONY: all audit test cell gds lef frame domains bus routed bench-deck extract char lib verilog datasheet powerstates isolation pytest signoff venv clean

all: audit

venv: $(VENV)/ready

$(VENV)/ready:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet pytest docutils
	touch $@

gds: venv
	$(PYTHON) -m iface_audit.build $(CELLS)

lef: gds
	$(PYTHON) -m iface_audit.lef $(CELLS)

frame: gds
	$(PYTHON) -m iface_audit.framecheck $(CELLS)

domains: gds
	$(call domains_deck,$(CELLS))

# Assemble the bus block, run the domains deck on it, then write its LEF
bus: gds
	$(PYTHON) -m iface_audit.assemble cells/$(BUS)/$(BUS).toml
	$(PYTHON) -m iface_audit.decks.domains build/gds/$(BUS).gds $(BUS) --domains build/bus/domains.toml
	$(PYTHON) -m iface_audit.assemble cells/$(BUS)/$(BUS).toml --abstract build/lef

audit: gds lef frame domains bus

cell: venv
	@test -n "$(CELL)" || { echo "usage: make cell CELL=NAME"; exit 2; }
	$(PYTHON) -m iface_audit.build $(CELL)
	$(PYTHON) -m iface_audit.lef $(CELL)
	$(PYTHON) -m iface_audit.framecheck $(CELL)
	$(call domains_deck,$(CELL))

routed: gds
	$(PYTHON) -m iface_audit.crossing --out $(ROUTED)/iface_routed.v --domains $(ROUTED)/domains.toml
	$(call routed_step,floorplan)
	$(call routed_step,place)
	$(call routed_step,route)
	$(PYTHON) -m iface_audit.stream --def $(ROUTED)/final.def --out $(ROUTED)/final.gds
	$(PYTHON) -m iface_audit.decks.domains $(ROUTED)/final.gds iface_routed --domains $(ROUTED)/domains.toml

# Time the domains deck beside the kit's DRC on the chip-sized case; a benchmark, not a test
bench-deck: routed
	$(PYTHON) tests/cases/chip.py $(BENCH)
	$(PYTHON) -m iface_audit.bench $(BENCH)

# Extract the cells and the kit's cells of the datasheet, the kit's I/O cells from copies of their layout
extract: bus
	signoff extract $(CONFIG) $(LOGIC) $(BUS) sg13g2_buf_1 sg13g2_and2_1
	$(PYTHON) -m char.kit_gds build/kit
	signoff extract signoff/kit.toml sg13g2_LevelUp sg13g2_LevelDown_core

# Simulate, time the bus block from its slices, then write Liberty and the Verilog models; CELL=NAME simulates one cell
char: extract
	$(PYTHON) -m char.simulate $(or $(CELL),$(LOGIC))
	$(PYTHON) -m char.block cells/$(BUS)/$(BUS).toml
	$(MAKE) --no-print-directory lib verilog
	$(if $(CELL),,$(MAKE) --no-print-directory datasheet powerstates isolation)

lib: venv
	$(PYTHON) -m char.liberty

verilog: venv
	$(PYTHON) -m char.verilog

datasheet: venv
	$(PYTHON) -m char.datasheet

powerstates: venv
	$(PYTHON) -m char.powerstates

isolation: venv
	$(PYTHON) -m char.isolation

pytest: venv
	$(PYTHON) -m pytest -q $(TESTS)

signoff: audit routed char
	signoff run $(CONFIG)

test: audit routed char pytest signoff

clean:
	rm -rf build
