VENV := build/venv
PYTHON ?= $(VENV)/bin/python
CONFIG := signoff/cdac7.toml
# the venv is made only when it is the python in use
SETUP := $(filter $(VENV)/bin/python,$(PYTHON))

.PHONY: all gds netlists test pytest signoff study sizing clean

all: gds netlists

$(VENV)/bin/python: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir -e ".[test]"
	touch $@

gds: $(SETUP)
	$(PYTHON) -m shimtile.build --out build/gds

netlists: gds
	signoff extract $(CONFIG)

test: all pytest signoff

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

# exits non-zero on SIGNOFF FAIL or ERROR, zero on PASS or OPEN
signoff: gds
	signoff run $(CONFIG)

# rewrites doc/thesis_study.md and doc/linearity_7bit.png
study: $(SETUP)
	$(PYTHON) -m pip install -q --no-cache-dir -e ".[study]"
	PYTHONPATH=. $(PYTHON) benches/studies/thesis/study.py

# runs the characterisation benches, then rewrites cells/sizing.json, doc/sizing.md and the sized schematics
sizing: gds $(SETUP)
	$(PYTHON) -m shimtile.sizing measure
	$(PYTHON) -m shimtile.sizing
	$(PYTHON) cells/cdac7_strip_spice.py
	$(PYTHON) cells/carray7_spice.py

clean:
	rm -rf build
