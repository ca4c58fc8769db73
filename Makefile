# katydid-guard: benches, tests and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk

.PHONY: all bench test pytest signoff sizing layout array-plot rules clean

all: bench

# Python packages, once a checkout
build/requirements.stamp: requirements.txt | build
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# every bench at every corner, then the table of rows; a missed row that signoff/pending does not
# list, or a bench that gives no figure, fails the target
bench: build/requirements.stamp layout
	signoff run signoff/katydid.toml --only spec
	@cat build/signoff/katydid/spec/table.md

build:
	mkdir -p build

test: pytest rules signoff

pytest: build/requirements.stamp
	$(PYTHON) -m pytest -q tests

signoff: build/requirements.stamp layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

sizing: build/requirements.stamp
	$(PYTHON) python/katydid/sizing.py

# drawn clamp array: GDS under build/gds, and the array and metal netlists typed out beside the script
layout: | build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/katydid_array.py

# picture of the drawn array for the datasheet
array-plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_array.py

# the latch-up tie distance and wide-metal spacing, measured on the assembled array
rules: build/requirements.stamp layout
	$(PYTHON) layout/rules.py build/gds/katydid_array.gds

clean:
	rm -rf build
