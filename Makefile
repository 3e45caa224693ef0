PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup sim test unit signoff arrivals tradeoff clean

all: sim

setup:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }

# main job: the 512-count staircase at the typical corner
sim: setup
	signoff sim signoff/bogtally.toml count --corner tt

test: setup unit signoff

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

arrivals:
	$(PYTHON) benches/arrivals.py

clean:
	rm -rf build
