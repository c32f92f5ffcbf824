# ---------------------------------------------------------------------------
# Makefile  set-up, demonstration and tests of osaquad
# ---------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/osaquad.toml
DEMO    := build/signoff/osaquad.sim.mod/spec/mod/tt

.PHONY: setup demo test meas signoff pending lock clean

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

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
