# cesura-cells build, sign-off and tests

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

.PHONY: all venv budget cells switches signoff test unit-tests doc clean check-geometry ring-gap ring-gap-caught \
	characterise tables

RING_GAP_CELL := guard_ring_p_6u
JOBS ?= $(shell nproc)
RING_GAP_GDS ?= build/ring_gap
RING_GAP_RECORD ?= build/record

# Write the docs from the committed results of make characterise, without running it
all: budget cells check-geometry signoff doc

venv: $(STAMP)

# Hdl21 goes in on its own, so that a failed install leaves the plain SPICE writer
$(STAMP): requirements.txt requirements-hdl21.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements-hdl21.txt \
	  || echo "Hdl21 did not install: netlists are written as plain SPICE"
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-deps -e .
	touch $@

# Budgets come before any simulation and stop the build when a binding row is exceeded
budget: $(STAMP)
	$(PY) -m cesura.sizing.budget --rst doc/budget.rst

cells: $(STAMP)
	$(PY) -m cesura.build --out build

signoff: cells
	signoff run signoff/primitives.toml
	signoff run signoff/pga.toml -j $(JOBS)

# Check the built GDS as it is, so that a planted fault is not rebuilt away
check-geometry:
	$(PY) -m cesura.checks.geometry --gds build/gds --record build/record

# Cut a ring in a copy of the build: the checker must find it open, DRC and LVS must pass
ring-gap: cells
	rm -rf build/ring_gap && mkdir -p build/ring_gap && cp build/gds/*.gds build/ring_gap/
	$(PY) tests/faults/ring_gap.py build/ring_gap/$(RING_GAP_CELL).gds
	$(MAKE) --no-print-directory ring-gap-caught RING_GAP_GDS=build/ring_gap RING_GAP_RECORD=build/record
	signoff run signoff/primitives.toml --only drc,lvs -D gds=build/ring_gap

# Count only an open ring as caught, never any other failure of the checker
ring-gap-caught:
	@if $(PY) -m cesura.checks.geometry --gds $(RING_GAP_GDS) --record $(RING_GAP_RECORD) \
	    $(RING_GAP_CELL) > $(RING_GAP_GDS)/geometry.txt 2>&1; then \
	  cat $(RING_GAP_GDS)/geometry.txt; echo "ring-gap: the checker passed the cut ring"; exit 1; fi
	@cat $(RING_GAP_GDS)/geometry.txt
	@grep -Eq "^$(RING_GAP_CELL): FAIL ring on [a-z0-9]+ at .* is open$$" $(RING_GAP_GDS)/geometry.txt \
	  || { echo "ring-gap: the checker failed without finding the ring open"; exit 1; }
	@echo "ring-gap: the checker found the ring of $(RING_GAP_CELL) open"

# Commit what these write into doc/results, with the docs that make doc writes from it
characterise: cells
	$(PY) -m cesura.characterise --out doc/results/tgate.json
	$(PY) -m cesura.mismatch run --out doc/results/mismatch.json
	$(PY) -m cesura.capmismatch --out doc/results/capmismatch.json
	$(PY) -m cesura.pga.characterise_ota run --out doc/results/ota.json
	$(PY) -m cesura.pga.review
	$(PY) -m cesura.pga.benchcheck

switches: cells
	$(PY) -m cesura.sizing.switches --rst doc/amplifier.rst

# Regenerate the gm/ID tables into the build, for comparison with the committed ones
tables: $(STAMP)
	$(PY) -m cesura.sizing.gmid --out build/sizing/tables

doc: $(STAMP)
	$(PY) -m cesura.report caparray build/signoff/primitives/report.json doc/cap_ratio.rst
	$(PY) -m cesura.report tgate doc/results/tgate.json doc/tgate.rst
	$(PY) -m cesura.mismatch doc doc/results/mismatch.json doc/mismatch.rst
	$(PY) -m cesura.pga.characterise_ota doc doc/results/ota.json doc/ota.rst

unit-tests: cells
	$(PY) -m pytest -q -m "not signed"

# Run the whole suite after sign-off, because some tests read its figures; the
# characterisation's figures come from doc/results, which a test holds to the build
test: budget cells check-geometry ring-gap signoff
	$(PY) -m cesura.pga.offsets build/signoff/pga
	$(PY) -m pytest -q

clean:
	rm -rf build
