# WOLT library build. `make` builds the library, `make check` adds the tests and sign-off.

PYTHON ?= python3
VENV := build/venv
WOLT := $(VENV)/bin/wolt
CELLS := inv_1 nand2_1 nor2_1 aoi21_1 buf_2 tiehi tielo dfrbp_1
NAMES := $(addprefix wolt_,$(CELLS))
TIMED := scripts/timed
# Kit cells of the same functions, extracted for the energy test and studies/kit_compare.py
KIT_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_buf_2

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all library install sweep cells extract char views lib-views block test signoff check clean

# The views are copied before extraction, which compares the layout with the
# committed schematic. The checks never copy views, so that a stale committed
# view fails [[rebuilt]].
all: views
	$(MAKE) lib-views block

library: cells extract char

# INSTALL
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/.installed

# SIZING
# The template is committed, so the library build never reruns the sweep.
sweep: install
	$(TIMED) sweep $(WOLT) sweep-ratio --vdd 1.2 --vdd-low 0.45

# CELLS
cells: install
	$(TIMED) build $(WOLT) build $(CELLS)

extract: cells
	$(TIMED) extract signoff extract signoff/wolt.toml $(NAMES) $(KIT_CELLS)

# CHARACTERISATION
# Liberty at every corner, and specify blocks in the Verilog models from the typical one.
char: extract
	$(TIMED) char $(WOLT) char $(CELLS)

# COMMITTED VIEWS
views: cells
	mkdir -p cdl lef verilog
	for cell in $(NAMES); do \
	  cp build/cdl/$$cell.cdl cdl/ && cp build/lef/$$cell.lef lef/ && cp build/verilog/$$cell.v verilog/ || exit 1; \
	done

lib-views: char
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	for cell in $(NAMES); do cp build/verilog/$$cell.v verilog/ || exit 1; done

# FAULT BUILDS
# A planted fault remakes one cell's layout and schematic from the package in
# this tree, which may be signoff's patched copy, so the import path names it.
fault-%:
	PYTHONPATH=. $(VENV)/bin/python -m wolt.cli build $* --views gds,cdl
	cp build/cdl/wolt_$*.cdl cdl/

# BLOCK
# The block is placed and routed from the committed views, the ones that signoff judges,
# and its clock period comes from the extracted wolt_inv_1.
block: extract
	$(TIMED) block $(WOLT) block

# CHECKS
# One pytest worker a core that this process may use. A test file stays on one worker, so
# its module-level fixtures run once.
CORES := $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')

test: install
	$(TIMED) pytest $(VENV)/bin/python -m pytest -q -n $(CORES) --dist loadfile tests

signoff: library block
	$(TIMED) signoff signoff run signoff/wolt.toml

check: library test signoff

clean:
	rm -rf build
