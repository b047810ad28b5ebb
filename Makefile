# ============================================================================
# Makefile : builds, benches and sign-off of Dapwatt
# ============================================================================

CONFIG  ?= signoff/dapwatt.toml
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
# the kit's Python, which has the klayout module that draws the PCells
LAYOUT_PYTHON ?= $(PYTHON_EXE)

# ngspice runs outside signoff read the IHP kit's set-up
export PDK := ihp-sg13g2

# drawn leaves, each made by layout/CELL.py and simulated from build/merged
DRAWN := mult_core mult_replica mult_tail bias dac ota icmfb int1_cap chop_in chop_out

.PHONY: all setup build sizing gds extracted test pytest signoff pending bench modulator model decimator flow datasheet outside-ci swing full-scale idle-mismatch offset-300 crossings ref-span chop-residual clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(LAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check -r layout/requirements.txt

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# The gm/ID tables are rebuilt in build/sizing; sizing/ holds the committed copy.
# Each layout script writes build/gds/CELL.gds and redraws its picture. The
# configurations simulate build/merged/CELL.spice, Magic's extraction with the
# parallel fingers of each device merged and every capacitor kept.

build: sizing extracted

gds:
	@[ -n "$(LAYOUT_PYTHON)" ] || { echo "make: set PYTHON_EXE to the kit's Python with the klayout module, then run make gds"; exit 1; }
	for cell in $(DRAWN); do $(LAYOUT_PYTHON) layout/$$cell.py || exit 1; done

extracted: gds
	signoff extract -D merged= signoff/dapwatt.toml $(DRAWN)
	mkdir -p build/merged
	for cell in $(DRAWN); do $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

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

# Every target that simulates builds the drawn leaves first. The modulator's
# summary is printed from its bench log at the end.

bench: extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

modulator: setup extracted
	signoff sim $(CONFIG) modulator --corner $(CORNER) --out build/sim/modulator-$(CORNER)
	@sed -n '/^Modulator summary/,$$p' build/sim/modulator-$(CORNER)/spec/modulator/$(CORNER)/command.log

model: setup extracted
	signoff sim $(CONFIG) model --corner $(CORNER)

# The decimator's benches have no transistor corner; signoff runs them once.
decimator: setup extracted
	signoff sim $(CONFIG) decimator_bench --corner tt

flow: setup extracted
	signoff sim $(CONFIG) decimator_flow --corner tt

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# The plots are redrawn from the outputs of a sign-off run, by default the
# last one of the modulator's configuration.

RUN ?= build/signoff/dapwatt

datasheet:
	$(PYTHON) doc/datasheet_plots.py $(RUN)

# Own rows that CI cannot hold within its CPU budget: the loop offset at zero
# inputs, the DAC current scatter and the common-mode tolerance rows at the
# three corners.
outside-ci: setup extracted
	for corner in tt slow fast; do \
	  signoff sim benches/outside_ci.toml idle --corner $$corner --out build/outside-ci/idle-$$corner || exit 1; \
	  signoff sim benches/outside_ci.toml dac_op --corner $$corner --out build/outside-ci/dac_op-$$corner || exit 1; \
	  signoff sim benches/outside_ci.toml mult_dc --corner $$corner --samples 0 --out build/outside-ci/mult_dc-$$corner || exit 1; \
	  signoff sim benches/outside_ci.toml mult_sat --corner $$corner --out build/outside-ci/mult_sat-$$corner || exit 1; \
	done

# Linear range of the integrator OTAs at 3.0 V, and the whole modulator at
# +-FS with an overload and its recovery, the three corners side by side.
# Both records are kept in doc/records.rst.
swing: setup extracted
	for corner in tt_low slow fast_low fs_cold; do \
	  signoff sim benches/swing.toml int_swing --corner $$corner --out build/swing/$$corner || exit 1; \
	done

full-scale: setup extracted
	mkdir -p build
	status=0; pids=""; \
	for corner in tt slow fast; do \
	  signoff sim benches/swing.toml full_scale --corner $$corner --out build/full-scale/$$corner \
	    > build/full-scale-$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in tt slow fast; do \
	  sed -n '/^Full-scale summary/,$$p' build/full-scale/$$corner/spec/full_scale/$$corner/command.log; \
	done; \
	exit $$status

# Residual offset of chopped mode at zero inputs over two chop periods, on the
# five mismatch samples of mult_dc with the largest plain offsets at tt; the
# record is kept in doc/records.rst. The other samples of the residual bench
# run nothing, so its row reads as not measured and signoff exits 1; the
# table then fails unless each chosen sample gave its figures.
chop-residual: setup extracted
	signoff sim benches/chop_residual.toml mult_dc mult_chop --corner tt --out build/chop-residual/plain
	$(PYTHON) benches/chop_residual.py --choose build/chop-residual/plain
	-signoff sim benches/chop_residual.toml residual --corner tt -j 5 --out build/chop-residual/chopped
	$(PYTHON) benches/chop_residual.py --table build/chop-residual

# Records kept in doc/, outside CI: the loop offset at zero inputs over 10
# mismatch samples at tt, the multiplier offset over 300 samples at its worst
# corner, and the shortest bench of each block at the crossing corners.
idle-mismatch: setup extracted
	signoff sim benches/idle_mismatch.toml idle --corner tt --samples 10 --out build/idle-mismatch

offset-300: setup extracted
	signoff sim $(CONFIG) mult_dc --corner fast --samples 300 --out build/offset-300

crossings: setup extracted
	$(PYTHON) benches/crossings.py

# Full-scale mapping at reference spans of 1.188 V and 1.212 V, and its
# sensitivity to the span, at the three corners.
ref-span: setup extracted
	for corner in tt slow fast; do \
	  signoff sim benches/ref_span.toml ref_span --corner $$corner --samples 0 -j 1 --out build/ref-span/$$corner || exit 1; \
	done

clean:
	rm -rf build
