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

LAYOUT  := build/layout

.PHONY: setup demo test meas layout picture signoff pending crossed lock clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

# Typical transient, its SQNR and the spectrum plot
demo: setup
	$(SIGNOFF) sim $(CONFIG) mod --corner tt
	$(PYTHON) -m meas.plot $(DEMO) doc/spectrum.png --label "mod bench, typical, schematic"

# Everything that CI runs
test: setup meas layout signoff

# Drawn first complex integrator, its pieces, and its extracted netlist with
# the gate fingers of each transistor joined
layout:
	$(PYTHON) layout/cint1.py $(LAYOUT)
	$(SIGNOFF) extract -D netlist= signoff/cint1.toml cint1
	$(PYTHON) layout/merge.py build/extracted/cint1.spice $(LAYOUT)/cint1.spice $(LAYOUT)/cint1.wells

# Picture of the drawn first integrator for the datasheet
picture: layout
	$(PYTHON) layout/plot.py $(LAYOUT)/cint1.gds doc/cint1_layout.png

meas:
	$(PYTHON) -m pytest -q tests

# The open items are printed whatever the verdict
signoff:
	status=0; \
	$(SIGNOFF) run signoff/cint1.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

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
