# katydid-guard: benches, tests and sign-off

BENCHES := threshold leakage discharge powerup stability hold holding
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= typical

.PHONY: all bench test pytest signoff sizing layout rules clean

all: bench

# Python packages, once a checkout
build/requirements.stamp: requirements.txt | build
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# every bench at one corner, then the tables that signoff leaves; a bench whose sim fails
# (a row not measured, or a run that crashed) is named at the end and fails the target
bench: build/requirements.stamp
	@failed=""; for bench in $(BENCHES); do \
	  signoff sim signoff/katydid.toml $$bench --corner $(CORNER) > build/$$bench.$(CORNER).log 2>&1 || \
	    failed="$$failed $$bench"; \
	done; \
	for bench in $(BENCHES); do \
	  echo; echo "## $$bench ($(CORNER) corner, schematic)"; \
	  cat build/signoff/katydid.sim.$$bench/spec/table.md || exit 1; \
	done; \
	if [ -n "$$failed" ]; then \
	  echo; echo "signoff sim failed for:$$failed (logs in build/BENCH.$(CORNER).log)"; exit 1; \
	fi

build:
	mkdir -p build

test: pytest signoff

pytest: build/requirements.stamp
	$(PYTHON) -m pytest -q tests

signoff: build/requirements.stamp
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

sizing: build/requirements.stamp
	$(PYTHON) python/katydid/sizing.py

# drawn clamp array: GDS under build/gds, and the array and metal netlists typed out beside the script
layout: | build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/katydid_array.py

# the latch-up tie distance and wide-metal spacing, measured on the assembled array
rules: build/requirements.stamp layout
	$(PYTHON) layout/rules.py build/gds/katydid_array.gds

clean:
	rm -rf build
