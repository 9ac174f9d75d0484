# Tufrad: radiation-hardened 3.3 V standard cells for IHP SG13G2.
#   make        build the whole library (every cell and view, plus reports)
#   make test   run every gate (what .ci/run runs)
SHELL := /bin/bash
PYTHON311 ?= $(shell command -v python3.11 || command -v python3)
VENV      := .venv
PY        := $(VENV)/bin/python
BUILD     ?= build
JOBS      ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all lib venv rules template test drc lvs clean char datasheets block seu libcheck figcheck

all: venv rules template lib char libcheck datasheets block seu figcheck
	@echo "tufrad: library built in $(BUILD)/ ; LEF in lef/ ; reports in reports/"

# Every cell and view, signed off (kit DRC, kit LVS, own deck, XOR), reports/cells.md.
lib: venv
	$(PY) -m tufrad.build --jobs $(JOBS) --out $(BUILD) --lef lef/tufrad.lef

venv: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	@test -n "$(PYTHON311)" || { echo "Makefile: python3.11 not found" >&2; exit 1; }
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Extraction (Magic), post-layout function, Liberty per corner, Verilog, reports/characterization.md
# (needs the cells of `make lib` in $(BUILD)/gds).
char: venv lib
	$(PY) -m tufrad.char --jobs $(JOBS) --gds $(BUILD)/gds --work $(BUILD)/char

# The independent check of the committed Liberty files (tufrad/libcheck.py: its own benches on
# the extracted cells of `make lib`; every entry type of every cell at every corner of the spec).
libcheck: venv lib
	$(PY) -m tufrad.libcheck --jobs $(JOBS) --gds $(BUILD)/gds --work $(BUILD)/libcheck

# The independent check of the reported figures (tufrad/figcheck.py: FO4, the kit cells' harness
# leakage, the cells-at-a-glance table against the Liberty, one node's and one pair's critical
# charge per hardened cell) against reports/characterization.md and reports/upset.csv.
figcheck: venv lib
	$(PY) -m tufrad.figcheck --jobs $(JOBS) --gds $(BUILD)/gds --work $(BUILD)/figcheck

# One datasheet per cell, docs/datasheets/<cell>.md (committed), from the committed CDL, LEF and
# Liberty; layout pictures (not committed) into $(BUILD)/datasheets from the cells of `make lib`.
datasheets: venv char
	$(PY) -m tufrad.datasheet --gds $(BUILD)/gds --pictures $(BUILD)/datasheets

# The housekeeping block of flow/ (needs the cells of `make lib` in $(BUILD)/gds): Yosys, OpenROAD,
# OpenRCX, OpenSTA at both corners, gate-level simulation, merged GDS, kit DRC and LVS, reports/block.md.
block: venv lib
	$(PY) -m tufrad.block --gds $(BUILD)/gds --work $(BUILD)/block --report reports/block.md

# Upset sweeps on the extracted netlists of tuf_dlhr_1, tuf_dfhr_1, tuf_c3_1 (needs the cells of
# `make lib` in $(BUILD)/gds), their schematics and three unhardened references, one ngspice
# session per cell, netlist, corner and phase: reports/upset.md, reports/upset.csv.
seu: venv lib
	$(PY) -m tufrad.seu --jobs $(JOBS) --gds $(BUILD)/gds --work $(BUILD)/seu

# The rule table dump, regenerated from the kit (a test compares it with the commit).
rules: venv
	$(PY) -m tufrad.rules tech/rules.txt

template: venv
	$(PY) -m tufrad.template

# one test at a time per worker: a test waiting on another's lock (the independent Liberty
# check's cells) holds no queued tests back
test: venv
	TUFRAD_BUILD=$(abspath $(BUILD)) $(PY) -m pytest -q -n $(JOBS) --maxschedchunk=1 tests

# The kit's DRC / LVS gates alone (with their planted faults).
drc: venv
	TUFRAD_BUILD=$(abspath $(BUILD)) $(PY) -m pytest -q -n $(JOBS) tests -k "drc or own_deck"
lvs: venv
	TUFRAD_BUILD=$(abspath $(BUILD)) $(PY) -m pytest -q -n $(JOBS) tests -k "lvs or physical"

clean:
	rm -rf $(BUILD) .pytest_cache
