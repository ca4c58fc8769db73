# katydid-guard: benches, tests and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk

.PHONY: all bench test pytest signoff sizing layout views macro-netlist layout-plots rules density compare model records clean plots \
	leakage-temp crossings

all: bench

# Python packages, once a checkout
build/requirements.stamp: requirements.txt | build
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# every bench at every corner, then the table of rows; a missed row that signoff/pending does not
# list, or a bench that gives no figure, fails the target
bench: build/requirements.stamp layout model
	signoff run signoff/katydid.toml --only spec
	@cat build/signoff/katydid/spec/table.md

build:
	mkdir -p build

test: pytest rules signoff

pytest: build/requirements.stamp
	$(PYTHON) -m pytest -q tests

signoff: build/requirements.stamp layout model macro-netlist
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# behavioural model, compiled for ngspice
model: build/model/katydid.osdi

build/model/katydid.osdi: model/katydid.va | build
	mkdir -p build/model
	openvaf $< -o $@

# model records too long for CI: the I-V to 2 A and the threshold from -40 to 125 C in 5 K steps,
# from a card fitted at each corner by the model bench
records: build/requirements.stamp layout model
	@set -e; for corner in slow typical fast; do \
		status=0; \
		signoff sim signoff/katydid.toml model --corner $$corner --out build/records/model_$$corner || status=$$?; \
		if [ $$status -gt 1 ]; then echo "records: the model bench stopped at $$corner (exit $$status)"; exit 1; fi; \
	done
	$(PYTHON) python/records.py build/records

sizing: build/requirements.stamp
	$(PYTHON) python/katydid/sizing.py

# drawn cells: GDS under build/gds, and the generated netlists, LEF and Verilog under build/generated,
# which [[rebuilt]] compares with the committed copies
layout: | build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/build.py

# the committed copies of the generated views, after a change to the layout
views: layout
	cp build/generated/netlist/katydid_array.spice build/generated/netlist/katydid_metal.spice \
		build/generated/netlist/katydid_lvs.spice build/generated/netlist/katydid_devices.spice netlist/
	cp build/generated/netlist/extracted/katydid_reverse.spice netlist/extracted/
	cp build/generated/lef/katydid.lef lef/
	cp build/generated/verilog/katydid.v verilog/

# the whole macro's own extraction: Magic's extractions of the leaves that it can read, the reverse
# diode's netlist, the generated array and metal, and the hand-written top level
MACRO_PARTS := netlist/extracted/katydid_reverse.spice netlist/katydid_array.spice netlist/katydid_metal.spice \
	netlist/katydid.spice
macro-netlist: layout
	signoff extract signoff/katydid.toml katydid_detector katydid_trigger katydid_outdiode katydid_unit katydid_drive
	mkdir -p build/extracted
	{ echo "* katydid: put together by make macro-netlist from the leaves' extractions and the generated metal"; \
	  for part in detector trigger outdiode unit drive; do cat build/extracted/katydid_$$part.spice; done; \
	  cat $(MACRO_PARTS); } > build/extracted/katydid.spice

# pictures of the drawn array and macro for the datasheet
layout-plots: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py \
		-rd gds=build/gds/katydid_array.gds -rd image=doc/array.png -rd width=520 -rd height=760
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py \
		-rd gds=build/gds/katydid.gds -rd image=doc/macro.png -rd width=560 -rd height=700

# the threshold, discharge and power-up benches at every corner on the leaves' schematics and on
# their extractions, without mismatch samples, and the table of what extraction moves; outside CI.
# signoff sim exits 1 whenever a row misses, so only an exit above 1 stops the target.
compare: build/requirements.stamp layout model
	@set -e; for view in schematic extracted; do \
		flag=$$( [ $$view = schematic ] && echo --schematic || true ); status=0; \
		signoff sim signoff/katydid.toml threshold discharge powerup --corner slow,typical,fast --samples 0 \
			$$flag --out build/compare/$$view -j 4 || status=$$?; \
		if [ $$status -gt 1 ]; then echo "compare: signoff sim stopped on the $$view (exit $$status)"; exit 1; fi; \
	done
	$(PYTHON) python/compare.py build/compare/schematic build/compare/extracted

# the latch-up tie distance and wide-metal spacing, measured on the whole macro, and every kit
# device of the hand-written and generated netlists against the kit's qualified ranges
RANGE_NETLISTS := $(wildcard netlist/*.spice netlist/extracted/*.spice)
rules: build/requirements.stamp layout
	$(PYTHON) layout/rules.py build/gds/katydid.gds
	$(PYTHON) python/ranges.py $(RANGE_NETLISTS)

# the kit's DRC deck with its density rules on the whole macro, outside CI. The deck exits 1
# whenever the global minimum densities are missed, which the chip's fill makes up, so
# layout/density.py reads its logs and fails on any other violation.
density: layout
	rm -rf build/density
	-$(PYTHON) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/katydid.gds \
		--topcell=katydid --run_dir=build/density --mp=1 --density_thr=1 > build/density.log 2>&1
	$(PYTHON) layout/density.py build/density

clean:
	rm -rf build

# datasheet plots from the last sign-off run, records and leakage-temp; needs matplotlib, which
# requirements.txt leaves out, and is not run in CI
plots: build/requirements.stamp
	$(PYTHON) doc/plots.py

# leakage bench from -40 to 125 C at 1.32 V, one corner at a time, into build/records. signoff sim
# exits 1 whenever a row misses (the 10 nA row is judged at every temperature here), so only an
# exit above 1 stops the target, and every run folder must then hold its supply_na figure.
leakage-temp: build/requirements.stamp build/gds/katydid_unit.gds build/gds/katydid_drive.gds model
	@set -e; temps="-40 -25 -10 5 20 27 35 50 65 80 95 110 125"; \
	for corner in slow typical fast; do \
		status=0; \
		signoff sim signoff/katydid.toml leakage --corner $$corner --at temp=$$(echo $$temps | tr ' ' ,) \
			--at vdd=1.32 --out build/records/leakage_$$corner -j 2 || status=$$?; \
		if [ $$status -gt 1 ]; then echo "leakage-temp: signoff sim stopped at $$corner (exit $$status)"; exit 1; fi; \
		for temp in $$temps; do \
			folder=build/records/leakage_$$corner/spec/leakage/$${corner}_temp_$$temp.0_vdd_1.32; \
			grep -Eqs '^supply_na = [-+.0-9eE]+$$' $$folder/post.log \
				|| { echo "leakage-temp: $$folder gave no supply_na figure"; exit 1; }; \
		done; \
	done

# each block's shortest benches at the crossings of the locked corners, without mismatch samples.
# signoff sim exits 1 whenever a row misses (rows set at one corner are judged at every crossing
# here), so only an exit above 1 stops the target; the table then lists every figure.
crossings: build/requirements.stamp layout model
	@status=0; \
	signoff sim signoff/crossings/katydid.toml threshold leakage powerup discharge stability negative \
		--corner hot_crossing,cold_crossing,fast_low_supply --samples 0 --out build/crossings || status=$$?; \
	if [ $$status -gt 1 ]; then echo "crossings: signoff sim stopped (exit $$status)"; exit 1; fi
	@cat build/crossings/spec/table.md
