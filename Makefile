# ---------------------------------------------------------------------------
# Makefile  set-up, demonstration and tests of osaquad
# ---------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/osaquad.toml
CROSSED := benches/crossed.toml
XCORNER := ss_cold_high,ff_hot_low,sf_low,fs_low,ss_bcs,ff_wcs
JOBS    ?= 8
DEMO    := build/signoff/osaquad.sim.mod/spec/mod/tt

.PHONY: setup demo test meas signoff pending crossed lock clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

# Typical transient, its SQNR and the spectrum plot
demo: setup
	$(SIGNOFF) sim $(CONFIG) mod --corner tt
	$(PYTHON) -m meas.plot $(DEMO) doc/spectrum.png --label "mod bench, typical, schematic"

# Everything that CI runs
test: setup meas signoff

meas:
	$(PYTHON) -m pytest -q tests

# The open items are printed whatever the verdict
signoff:
	$(SIGNOFF) run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending

# Crossed corners, a design run outside CI; the clock generator has no row there,
# so its figures are printed only
crossed: setup
	$(SIGNOFF) run $(CROSSED) -j $(JOBS); status=$$?; \
	$(SIGNOFF) sim $(CROSSED) clkgen --corner $(XCORNER) -j $(JOBS) || status=1; \
	exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
