# Biopotential amplifier

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac tran tran10 noise cmrr idd loop_dm loop_cm ramp enable headroom model pseudores ota_open
ELEMENTS := pseudores ota_open
CORNERS := tt ss_cold ff_hot
CORNER ?= tt
# parallel runs for the sweeps outside CI
JOBS ?= 2
# crossings of the specification's ranges: a locked corner with another supply or temperature,
# or a corner of bench/crossings.toml with the passives at the opposite extreme
CROSSINGS := ss_cold:temp=70 ff_hot:vdd=1.7 ff_hot:temp=0 ss_rclow: ff_rchigh:
CROSSING_BENCHES := ota_open pseudores loop_cm enable tran
# electrode common-mode steps after the reset, V
STEPS := -0.6,-0.4,-0.2,0.1,0.2,0.25,0.3,0.4

.PHONY: all tables netlists layout layout-png antenna model records plots benches elements crossings steps test pytest signoff clean

all: netlists layout model benches

tables:
	$(PYTHON) sizing/gmid.py --out build/gmid

netlists:
	$(PYTHON) sizing/caparray.py --out spice

# OTA and CMFB core cells, drawn by script
layout:
	$(PYTHON) layout/core.py --out build/gds

# Magic's antenna check on every drawn cell, since signoff runs no antenna rules. Magic prints no violation,
# so each cell's saved feedback is read, and a missing log line or feedback file fails too, as does a hung run.
CELLS := ota cmfb
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
antenna: layout
	@rm -rf build/antenna; mkdir -p build/antenna; status=0; \
	for cell in $(CELLS); do \
	  (cd build/antenna && CELL=$$cell GDS=../gds/$$cell.gds timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/antenna.tcl > $$cell.log 2>&1 < /dev/null); \
	  if ! grep -q "antennacheck finished on $$cell" build/antenna/$$cell.log; then \
	    echo "antenna $$cell: no result, see build/antenna/$$cell.log"; status=1; continue; fi; \
	  if [ ! -f build/antenna/$$cell.feedback ]; then \
	    echo "antenna $$cell: no feedback file"; status=1; continue; fi; \
	  errors=$$(grep -c "Antenna error" build/antenna/$$cell.feedback); \
	  echo "antenna $$cell: $$errors violations"; \
	  if [ "$$errors" -ne 0 ]; then grep "Antenna error" build/antenna/$$cell.feedback | sort | uniq -c; status=1; fi; \
	done; \
	exit $$status

# behavioural model, loaded by every simulation through signoff's [spice] osdi
model: build/model/bioamp.osdi

build/model/bioamp.osdi: model/bioamp.va
	@mkdir -p build/model
	openvaf $< -o $@

# pictures for the documentation, committed with their generator
PYTHON_EXE ?= /opt/eda/bin/python3
layout-png: layout
	$(PYTHON_EXE) layout/png.py --gds build/gds --out doc

# datasheet curves from the run folders of the last whole signoff run, or from
# signoff sim --out folders (RUNS=build/plots-runs)
# and the model records of make records
RUNS ?= build/signoff/bioamp/spec
RECORDS ?= build/records
plots: layout-png
	$(PYTHON) -m bioamp.plots --runs $(RUNS) --records $(RECORDS) --out doc/plots

# one corner, every bench, then the table that signoff leaves
benches:
	@status=0; for bench in $(BENCHES); do \
	  signoff sim signoff/bioamp.toml $$bench --corner $(CORNER) || status=1; \
	done; \
	for bench in $(BENCHES); do cat build/signoff/bioamp.sim.$$bench/spec/table.md 2>/dev/null; done; \
	exit $$status

# element benches that no row reads, at every corner
elements:
	@mkdir -p build; status=0; for bench in $(ELEMENTS); do for corner in $(CORNERS); do \
	  signoff sim signoff/bioamp.toml $$bench --corner $$corner > build/element.log 2>&1 || status=1; \
	  grep "^$$bench " build/element.log; \
	done; done; \
	exit $$status

# each block's shortest bench once at every crossing, failures included, into build/crossings
crossings:
	@mkdir -p build/crossings; : > build/crossings/summary.txt; status=0; \
	for case in $(CROSSINGS); do corner=$${case%%:*}; at=$${case#*:}; \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim bench/crossings.toml $$bench --corner $$corner $${at:+--at $$at} \
	      --out build/crossings/$$bench > build/crossings/run.log 2>&1 || status=1; \
	    echo "== $$corner $$at $$bench" >> build/crossings/summary.txt; \
	    grep -E "^$$bench |^row |failed|error" build/crossings/run.log >> build/crossings/summary.txt; \
	  done; \
	done; \
	cat build/crossings/summary.txt; \
	exit $$status

# model records with their transistor points, at every corner, into build/records
records: layout model
	@rm -rf build/records; signoff sim signoff/bioamp.toml records --corner tt,ss_cold,ff_hot --samples 0 \
	  -j $(JOBS) --out build/records > build/records.log 2>&1; status=$$?; \
	grep -E "^records |failed|error" build/records.log; exit $$status

# gain and THD at 1 kHz after an electrode common-mode step, at every corner, into build/steps
steps:
	@mkdir -p build/steps; status=0; for corner in $(CORNERS); do \
	  signoff sim signoff/bioamp.toml cmstep --corner $$corner --samples 0 -j $(JOBS) --at estep=$(STEPS) \
	    --out build/steps/$$corner > build/steps/$$corner.log 2>&1 || status=1; \
	  grep -E "^cmstep |failed|error" build/steps/$$corner.log; \
	done; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

test: netlists layout model antenna pytest elements signoff

clean:
	rm -rf build
