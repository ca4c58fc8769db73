# katydid-guard: benches, tests and sign-off

BENCHES := threshold leakage discharge powerup stability
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= typical

.PHONY: all bench test pytest signoff sizing clean

all: bench

# every bench at one corner, then the tables that signoff leaves
bench:
	@set -e; for bench in $(BENCHES); do \
	  signoff sim signoff/katydid.toml $$bench --corner $(CORNER) > build/$$bench.$(CORNER).log 2>&1 || \
	    { cat build/$$bench.$(CORNER).log; exit 1; }; \
	done
	@for bench in $(BENCHES); do \
	  echo; echo "## $$bench ($(CORNER) corner, schematic)"; \
	  cat build/signoff/katydid.sim.$$bench/spec/table.md; \
	done

bench: | build
build:
	mkdir -p build

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

sizing:
	$(PYTHON) python/katydid/sizing.py

clean:
	rm -rf build
