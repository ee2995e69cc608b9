# drover-sizer
PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := sar10_cdac

.PHONY: all build cells solve couplings views picture test pytest rules signoff pending clean

all: build

$(PYTHON): pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $(PYTHON)

build: cells
	$(PYTHON) -m drover.cli solve --out build/docs/worked-example.md

cells: $(PYTHON)
	$(PYTHON) -m drover.cli build

# Rewrite the committed worked example, which [[rebuilt]] holds equal to the built one
solve: $(PYTHON)
	$(PYTHON) -m drover.cli solve

# Extract the built array with signoff and rewrite the weights and foreign couplings in docs/
couplings: cells
	$(PYTHON) -m drover.cli couplings

# Copy the built LEF into views/, where [[rebuilt]] holds it equal to the next build
views: cells
	cp $(CELLS:%=build/lef/%.lef) views/

picture: cells
	$(PYTHON) -m drover.picture build/gds/sar10_cdac.gds docs/sar10_cdac.png

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q

rules: cells
	$(PYTHON) rules/guard_shield.py $(CELLS:%=build/gds/%.gds)

signoff: build
	signoff run signoff/sar10.toml

pending:
	@echo "signoff/pending: rows still open"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

test: build pytest rules signoff pending

clean:
	rm -rf build
