# smidgen-wake: tests, sign-off and the main run

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test pytest signoff pending run soa gatedrive crossings cases layout layout-png model-sweep clean

test: pending pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; OPEN (all failures pending) exits 0, FAIL exits 1
signoff: layout
	@set -e; for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the whole circuit charging at typ, then the rectifier's settled PCE
run:
	signoff sim signoff/smidgen-wake.toml startup --corner typ --samples 0
	signoff sim signoff/smidgen-wake.toml pce --corner typ --samples 0

# device voltages of the four cases at typ; no row uses them, so the sign-off skips this bench
soa:
	signoff sim signoff/smidgen-wake.toml soa --corner typ --samples 0

# rectifier GDS from the PDK's PCells, and beside it the list of its n-well junctions; built, never committed
layout: build/gds/rectifier.gds

# The PDK's PCell library writes its preprocessed sources into the temporary folder under fixed names, so
# two builds at once (the sign-off builds each layout fault in a copy of its own) need a folder each.
KLAYOUT_TMP := $(CURDIR)/build/tmp

build/gds/rectifier.gds: layout/rectifier.py
	mkdir -p $(KLAYOUT_TMP)
	TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout RECTIFIER_GDS=$@ klayout -zz -r layout/rectifier.py

# the layout picture in the datasheet, drawn from the built GDS
layout-png: build/gds/rectifier.gds
	mkdir -p $(KLAYOUT_TMP)
	TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/layout_png.py

# drive of main device 5 and the charge its auxiliary moves, settled at -15 and -10 dBm with and without the
# auxiliaries, on the drawn chain at typ; no row uses it, so the sign-off skips this bench
gatedrive: layout
	signoff sim signoff/smidgen-wake.toml gatedrive --corner typ --samples 0 --out build/signoff/gatedrive

# Block benches at the crossing corners, run once and never in CI, one simulation at a time. The other
# benches hold their own supply, so at fast_hot_low they would repeat the fast_hot runs of the sign-off.
CROSSINGS := crossings/crossings.toml
CROSSING_BLOCKS := refstart reflevel trip tbuf clamp header lowsupply leak weakfield
CROSSING_RUNS := lowsupply:fast_hot_low weakfield:fast_hot_low \
	$(foreach bench,$(CROSSING_BLOCKS),$(bench):slow_cold $(bench):fast_hot_rc_wcs $(bench):slow_cold_rc_bcs)

crossings: layout
	@failed=""; for run in $(CROSSING_RUNS); do \
		bench=$${run%%:*}; corner=$${run##*:}; \
		echo "== $$bench at $$corner"; \
		signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 -j 1 || failed="$$failed $$run"; \
	done; \
	if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi

# the model fitted at typ, swept from -25 to -10 dBm and charging 100 nF; the table is committed as doc/model_sweep.md
model-sweep: layout
	signoff sim signoff/smidgen-wake.toml model --corner typ --samples 0 --out build/signoff/model
	$(PYTHON) -m measure.model_sweep build/signoff/model/spec/model/typ/parameters.spice --out build/model --copy doc/model_sweep.md

# regenerates the known-answer waveforms in tests/cases
cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build

# Datasheet: the runs behind its curves and area, collected into build/datasheet. Never part of CI.
# About 55 minutes, one simulation at a time; the startup run alone takes about 20. The curves are then
# drawn by doc/plots.py, which needs matplotlib.
.PHONY: datasheet-data datasheet-plots
DATASHEET_RUNS := build/signoff

datasheet-data: layout
	signoff sim signoff/smidgen-wake.toml startup --corner typ --samples 0 -j 1 --out $(DATASHEET_RUNS)/ds_startup
	signoff sim signoff/smidgen-wake.toml trip --corner typ,slow_cold,fast_hot --samples 0 -j 1 --out $(DATASHEET_RUNS)/ds_trip
	signoff sim signoff/smidgen-wake.toml trip --corner typ --samples 50 -j 1 --out $(DATASHEET_RUNS)/ds_trip_mismatch
	signoff sim signoff/smidgen-wake.toml soa --corner typ --samples 0 -j 1 --out $(DATASHEET_RUNS)/ds_soa
	signoff run signoff/rectifier.toml -j 1
	$(PYTHON) doc/datasheet_data.py --out build/datasheet

datasheet-plots:
	$(PYTHON) doc/plots.py startup trip mismatch
