# Snavel

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/snavel.toml

.PHONY: test sim cv mc crossings unit clean

# Run the measurement tests and the whole sign-off
test: unit
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

unit:
	$(PYTHON) -m pytest -q tests

# Simulate the whole VCO at the typical corner
sim:
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

# Map the PMOS capacitance over bias, temperature and process
cv:
	$(PYTHON) benches/pmos_cv.py

# Run 200 mismatch samples of the start-up bench at ss_hot
mc:
	$(SIGNOFF) sim $(CONFIG) startup --corner ss_hot --samples 200 | tee doc/mc_ss_hot.log

clean:
	rm -rf build
