# Biopotential amplifier

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac tran noise cmrr idd loop_dm loop_cm ramp enable headroom pseudores ota_open
CORNER ?= tt

.PHONY: all tables netlists benches test pytest signoff clean

all: netlists benches

tables:
	$(PYTHON) sizing/gmid.py --out build/gmid

netlists:
	$(PYTHON) sizing/caparray.py --out spice

# one corner, every bench, then the table that signoff leaves
benches:
	@status=0; for bench in $(BENCHES); do \
	  signoff sim signoff/bioamp.toml $$bench --corner $(CORNER) || status=1; \
	done; \
	for bench in $(BENCHES); do cat build/signoff/bioamp.sim.$$bench/spec/table.md 2>/dev/null; done; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

test: netlists pytest signoff

clean:
	rm -rf build
