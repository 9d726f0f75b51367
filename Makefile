# Make reads a missing file as empty, so stop on an empty list.
CELLS := $(strip $(file < cells/cells.txt))
ifeq ($(CELLS),)
$(error cells/cells.txt: missing or empty)
endif

PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

HDL21_VENV := build/venv-hdl21
HDL21_STAMP := $(HDL21_VENV)/installed
VENV := build/venv
VENV_STAMP := $(VENV)/installed

CDL := $(CELLS:%=build/cdl/%.cdl)
STICK := $(CELLS:%=build/stick/%.json)
PLAN := $(CELLS:%=build/plan/%.json)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
FINDINGS := $(CELLS:%=build/esthold/%/findings.txt)
ESTHOLD_SOURCES := $(wildcard esthold/*.py esthold/*/*.py)
PLANNER := layout/plan.py layout/placement.py layout/router.py layout/shapes.py
PLAN_SOURCES := esthold/access.py esthold/files.py esthold/rules.py esthold/tracks.py
SEU_SOURCES := $(wildcard esthold/seu/*.py)
DECK_SOURCES := $(wildcard esthold/decks/*.drc)

.DEFAULT_GOAL := all
.DELETE_ON_ERROR:
.PHONY: all venvs netlists plans sticks lefs decks planning pairs views unit test clean

# VENVS
venvs: $(HDL21_STAMP) $(VENV_STAMP)

$(HDL21_STAMP):
	python3.11 -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/python -m pip install hdl21==7.0.0 ihp-hdl21==7.0.0 pytest
	touch $@

$(VENV_STAMP): pyproject.toml
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -e . pytest
	touch $@

# NETLIST
netlists: $(CDL) $(STICK)

build/cdl/%.cdl build/stick/%.json: cells/%.py cells/blocks.py cells/netlist.py layout/plan.py layout/placement.py $(HDL21_STAMP)
	mkdir -p build/cdl build/stick
	$(HDL21_VENV)/bin/python -m cells.netlist $* --out build

# The DICE latch takes its groups from its committed pair tables.
build/cdl/esthold_dicelat_1.cdl build/stick/esthold_dicelat_1.json: doc/seu/esthold_dicelat_1_pairs.md doc/seu/esthold_dicelat_1_1000fc_pairs.md esthold/seu/table.py

# PAIR TABLES
# Rebuilt from the schematic at both corners, at 100 fC and at 1 pC, and compared with the committed
# tables by [[rebuilt]].
PAIR_TABLES := build/seu/esthold_dicelat_1_pairs.md build/seu/esthold_dicelat_1_1000fc_pairs.md
pairs: $(PAIR_TABLES)

build/seu/%_pairs.md: build/cdl/%.cdl $(SEU_SOURCES) signoff/esthold.limits.toml $(VENV_STAMP)
	mkdir -p build/seu
	$(VENV)/bin/python -m esthold.seu $* pairs --netlist $< --out $@

build/seu/%_1000fc_pairs.md: build/cdl/%.cdl $(SEU_SOURCES) signoff/esthold.limits.toml $(VENV_STAMP)
	mkdir -p build/seu
	$(VENV)/bin/python -m esthold.seu $* pairs --charge 1000 --netlist $< --out $@

# PLAN
plans: $(PLAN)

build/plan/%.json: build/stick/%.json $(PLANNER) $(PLAN_SOURCES) $(VENV_STAMP)
	mkdir -p build/plan
	$(VENV)/bin/python -m layout.plan $< --out $@

# STICK
sticks: $(GDS)

# Give each KLayout its own TMPDIR, since the kit's PCell library writes a fixed file name there at start-up.
build/gds/%.gds: build/plan/%.json layout/stick.py esthold/layers.py
	mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/stick.py -rd input=$< -rd output=$@

# ABSTRACT
lefs: $(LEF)

build/lef/%.lef: build/gds/%.gds build/stick/%.json build/plan/%.json $(ESTHOLD_SOURCES) $(VENV_STAMP)
	mkdir -p build/lef
	$(VENV)/bin/esthold lef $< --cell $* --stick build/stick/$*.json --plan build/plan/$*.json --out $@

# DECKS
# esthold check exits non-zero on any finding, so a cell with one stops the build here.
decks: $(FINDINGS)

build/esthold/%/findings.txt: build/gds/%.gds build/cdl/%.cdl build/stick/%.json $(ESTHOLD_SOURCES) $(DECK_SOURCES) $(VENV_STAMP)
	$(VENV)/bin/esthold check $* --out build/esthold

# ALL CELLS
all: venvs $(CDL) $(GDS) $(LEF) $(FINDINGS)
	@for cell in $(CELLS); do \
	  echo "built $$cell: build/cdl/$$cell.cdl build/gds/$$cell.gds build/lef/$$cell.lef"; \
	  sed "s/^/decks: /" build/esthold/$$cell/findings.txt; \
	done

# COMMITTED VIEWS
views: $(CDL) $(LEF) pairs
	cp $(CDL) cdl/
	cp $(LEF) lef/
	cp $(PAIR_TABLES) doc/seu/

# TESTS
unit: venvs
	$(VENV)/bin/python -m pytest -q -rxX tests

# Run signoff even when the unit tests fail so that one run shows both, then fail.
test: all pairs
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	signoff run signoff/esthold.toml || status=1; \
	exit $$status

clean:
	rm -rf build
