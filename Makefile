# Biopotential amplifier

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac tran noise cmrr idd loop_dm loop_cm ramp enable headroom pseudores ota_open
ELEMENTS := pseudores ota_open
CORNERS := tt ss_cold ff_hot
CORNER ?= tt

.PHONY: all tables netlists layout layout-png benches elements test pytest signoff clean

all: netlists benches

tables:
	$(PYTHON) sizing/gmid.py --out build/gmid

netlists:
	$(PYTHON) sizing/caparray.py --out spice

# OTA and CMFB core cells, drawn by script
layout:
	$(PYTHON) layout/core.py --out build/gds

# pictures for the documentation, committed with their generator
PYTHON_EXE ?= /opt/eda/bin/python3
layout-png: layout
	$(PYTHON_EXE) layout/png.py --gds build/gds --out doc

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

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

test: netlists layout pytest elements signoff

clean:
	rm -rf build
