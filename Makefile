# easel-front: benches, tests and sign-off
CONFIG := signoff/easel_front.toml
BENCHES := sp noise power func testmode twin iip3 sp_testmode detector
B ?= sp
C ?= tt
PYTHON ?= python3

.PHONY: test pytest signoff typical sim cal

# what CI runs
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)
	@echo "--- signoff/pending: rows not met and parts not built ---"
	@cat signoff/pending

# every bench at the typical corner, no mismatch
typical:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 | grep -v '^Not a sign-off' || exit 1; \
	done

# one bench at one corner, e.g. make sim B=noise C=ss_hot
sim:
	signoff sim $(CONFIG) $(B) --corner $(C)

# one-point test-gain calibration at tt, written to tester/calibration.toml
cal:
	$(PYTHON) tester/calibrate.py
