# iface-audit

# The environment's PDK names another kit
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3

VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := iface_lsup_1 iface_tap iface_end iface_fill_1 iface_fill_2 iface_fill_4
CONFIG := signoff/iface.toml

.PHONY: all audit test cell gds lef frame pytest signoff venv clean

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

audit: gds lef frame

cell: venv
	@test -n "$(CELL)" || { echo "usage: make cell CELL=NAME"; exit 2; }
	$(PYTHON) -m iface_audit.build $(CELL)
	$(PYTHON) -m iface_audit.lef $(CELL)
	$(PYTHON) -m iface_audit.framecheck $(CELL)

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: audit
	signoff run $(CONFIG)

test: audit pytest signoff

clean:
	rm -rf build
