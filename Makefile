PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup sim test unit layout picture signoff arrivals tradeoff clean

all: sim

setup:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }

# main job: the 512-count staircase at the typical corner
sim: setup
	signoff sim signoff/bogtally.toml count --corner tt

test: setup unit layout signoff

unit:
	$(PYTHON) -m pytest -q tools/tests benches/tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# follower sizings side by side at the extreme corners, recorded in the design review
tradeoff:
	mkdir -p build
	$(PYTHON) benches/tradeoff.py ss_cold ff_hot | tee build/tradeoff.md

# drawn core: counter_cell and ota from the kit's device generators
layout:
	mkdir -p build/layout
	rm -f build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@for cell in counter_cell ota core; do \
	  test -s build/layout/$$cell.gds || { cat build/layout.log; echo "layout: $$cell.gds was not written"; exit 1; }; \
	done

picture: layout
	klayout -zz -r layout/picture.py -rd gds=build/layout/core.gds -rd png=doc/layout.png

arrivals:
	$(PYTHON) benches/arrivals.py

clean:
	rm -rf build
