# cesura-cells build, sign-off and tests

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

.PHONY: all venv cells signoff test unit-tests doc clean

all: signoff doc

venv: $(STAMP)

# Hdl21 goes in on its own, so that a failed install leaves the plain SPICE writer
$(STAMP): requirements.txt requirements-hdl21.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements-hdl21.txt \
	  || echo "Hdl21 did not install: netlists are written as plain SPICE"
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-deps -e .
	touch $@

cells: $(STAMP)
	$(PY) -m cesura.build --out build

signoff: cells
	signoff run signoff/primitives.toml

doc: $(STAMP)
	$(PY) -m cesura.report build/signoff/primitives/report.json doc/cap_ratio.rst

unit-tests: cells
	$(PY) -m pytest -q -m "not signed"

# Run the whole suite after sign-off, because some tests read its figures
test: signoff
	$(PY) -m pytest -q

clean:
	rm -rf build
