# drover-sizer
PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := sar10_cdac

.PHONY: all build views picture test pytest rules signoff pending clean

all: build

$(PYTHON): pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $(PYTHON)

build: $(PYTHON)
	$(PYTHON) -m drover.cli build

# Copy the built LEF into views/, where [[rebuilt]] holds it equal to the next build
views: build
	cp $(CELLS:%=build/lef/%.lef) views/

picture: build
	$(PYTHON) -m drover.picture build/gds/sar10_cdac.gds docs/sar10_cdac.png

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q

rules: build
	$(PYTHON) rules/guard_shield.py $(CELLS:%=build/gds/%.gds)

signoff: build
	signoff run signoff/sar10.toml

pending:
	@echo "signoff/pending: rows still open"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

test: build pytest rules signoff pending

clean:
	rm -rf build
