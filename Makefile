# easel-front: benches, tests and sign-off
CONFIG := signoff/easel_front.toml
BENCHES := sp noise power func testmode twin iip3 sp_testmode detector model sp_lg noise_lg iip3_lg modes \
	package stress stress_lg
B ?= sp
C ?= tt
PYTHON ?= python3
VENV := build/venv
JOBS ?= $(shell nproc)

.PHONY: test pytest signoff setup typical sim cal layout layout-png extract model

# Python packages in a venv of the checkout, then the layout, its extraction and the model
setup: export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
setup: $(VENV)/bin/activate extract model

$(VENV)/bin/activate:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q numpy scikit-rf pytest klayout matplotlib

# what CI runs
test: extract model pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/lna_core.toml
	signoff run signoff/sf_buffer.toml
	signoff run signoff/test_switch.toml
	signoff run signoff/env_detector.toml
	signoff run signoff/lna_bias.toml
	signoff run $(CONFIG)
	@echo "--- signoff/pending: rows not met and parts not built ---"
	@cat signoff/pending

# the drawn leaves in build/gds/
layout:
	$(PYTHON) -m layout.lna_core
	$(PYTHON) -m layout.sf_buffer
	$(PYTHON) -m layout.test_switch
	$(PYTHON) -m layout.env_detector
	$(PYTHON) -m layout.lna_bias

layout-png: layout
	$(PYTHON) -m layout.plot

# Magic's netlists, then our own: a resistor in series with the gate of every finger of M1, M2
# and the follower, and the core without the p-well overlap that the pw2dn diode carries
extract: layout
	signoff extract signoff/lna_core.toml lna_core -D own_netlist= --out build/extract \
		--to build/extracted/magic
	$(PYTHON) -m layout.own_netlist build/gds/lna_core.gds build/extracted/magic/lna_core.spice \
		build/extracted/lna_core.own.spice --top lna_core --gates RFG VG2 --tub
	signoff extract signoff/sf_buffer.toml sf_buffer -D own_netlist= --out build/extract \
		--to build/extracted/magic
	$(PYTHON) -m layout.own_netlist build/gds/sf_buffer.gds build/extracted/magic/sf_buffer.spice \
		build/extracted/sf_buffer.own.spice --top sf_buffer --gates IN

# the Verilog-A model, compiled from source
model:
	mkdir -p build/model
	openvaf model/easel_front.va -o build/model/easel_front.osdi

# every bench at the typical corner, no mismatch, side by side on the machine's cores
# signoff sim exits 1 on a missed row too, so the log decides: every bench must print its
# line and no row may be left without a value.
typical: export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
typical: $(VENV)/bin/activate extract model
	@rm -rf build/typical
	@signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/typical \
		> build/typical.log 2>&1; rc=$$?; grep -v '^Not a sign-off' build/typical.log; \
	if [ $$rc -gt 1 ]; then echo "typical: signoff sim failed (exit $$rc)"; exit 1; fi; \
	for bench in $(BENCHES); do \
		grep -q "^$$bench tt[ :]" build/typical.log || { echo "typical: $$bench printed nothing"; exit 1; }; \
	done; \
	if grep -q 'not measured' build/typical.log; then echo "typical: a row has no value"; exit 1; fi

# one bench at one corner, e.g. make sim B=noise C=ss_hot
sim:
	signoff sim $(CONFIG) $(B) --corner $(C)

# one-point test-gain calibration at tt, written to tester/calibration.toml
cal:
	$(PYTHON) tester/calibrate.py

# records outside CI, written to doc/
# The benches' post scripts need scikit-rf, so run these with PYTHON=build/venv/bin/python.
.PHONY: crossings mismatch plots datasheet records safe-input

crossings:
	$(PYTHON) -m sweeps.crossings

mismatch:
	$(PYTHON) -m sweeps.mismatch

# the stress benches at ss_cold and 1.89 V from -18 to 0 dBm, in doc/safe_input.md (about 8 minutes)
safe-input:
	$(PYTHON) -m sweeps.safe_input

# every bench at the four corners on the extracted core, then doc/*.png (about 6 minutes)
# The test-error plot also reads the samples that make mismatch leaves in build/mismatch.
plots:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) -m doc.plots

# the model bench at the four corners and the iip3 and iip3_lg benches at tt, then the model's
# sweeps in both gains in doc/records.md and doc/records_*.png (about 12 minutes)
records: model
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) -m model.records

# the schematic run, then the results table in doc/datasheet.md from it and from what
# make plots, make mismatch and make records leave
datasheet:
	$(PYTHON) -m doc.results
