# Snavel

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/snavel.toml
CROSSINGS = ss_bcs ff_wcs ff_hot_low ss_cold_high

.PHONY: test unit sim cv mc crossings plots clean

# Run the measurement tests and the whole sign-off
test: unit
	@echo "---- open items (signoff/pending) ----"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

unit:
	$(PYTHON) -m pytest -q tests

# Simulate the whole VCO at the typical corner
sim:
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --samples 0

# Map the PMOS capacitance over bias, temperature and process (needs matplotlib)
cv:
	$(PYTHON) benches/pmos_cv.py

# Run 200 mismatch samples of the start-up bench at ss_hot and record the yield
mc:
	$(SIGNOFF) sim $(CONFIG) startup --corner ss_hot --samples 200 --out build/signoff/mc | tail -n 3
	$(PYTHON) benches/mc_yield.py build/signoff/mc | tee doc/mc_ss_hot.txt

# Run each block's shortest bench at the crossings of the ranges and record the results
crossings:
	for corner in $(CROSSINGS); do \
	  for bench in tailtau startup swing tc; do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 --out build/signoff/crossings/$$corner-$$bench; \
	  done; \
	done 2>&1 | tee doc/crossings.txt

# Draw the datasheet's curves from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build
