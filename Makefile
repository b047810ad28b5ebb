# ============================================================================
# Makefile : builds, benches and sign-off of Dapwatt
# ============================================================================

CONFIG  ?= signoff/dapwatt.toml
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3

.PHONY: all setup build sizing test pytest signoff pending bench modulator clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# The gm/ID tables are rebuilt in build/sizing; sizing/ holds the committed copy.

build: sizing

sizing:
	mkdir -p build/sizing
	cp sizing/gmid.sp sizing/gmid_tables.py build/sizing/
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/
	cd build/sizing && PDK=ihp-sg13g2 ngspice -b gmid.sp > gmid.log 2>&1
	$(PYTHON) build/sizing/gmid_tables.py
	diff -q build/sizing/gmid.txt sizing/gmid.txt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: setup build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole; the pending list is printed in any case, and
# anything but SIGNOFF PASS or OPEN fails.
signoff:
	mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1; \
	  cat $$log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Single benches while designing
# ----------------------------------------------------------------------------

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

modulator: setup
	signoff sim $(CONFIG) modulator --corner $(CORNER)

clean:
	rm -rf build
