# drover-sizer
PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := sar10_cdac
N ?= 400

# Print the end of every stage, so that a CI log gives each stage's minutes
STAMP = @echo "make: $@ done at $$(date +%H:%M:%S)"

.PHONY: all build cells size solve couplings views picture test pytest rules signoff check-prediction check-weights \
	bootstrap mc pending clean

all: build

$(PYTHON): pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $(PYTHON)
	@echo "make: install done at $$(date +%H:%M:%S)"

# Write the sizing and the worked example into build/, where [[rebuilt]] holds the committed ones equal to them
build: cells
	$(PYTHON) -m drover.cli solve --out build/docs/worked-example.md
	@echo "make: solve done at $$(date +%H:%M:%S)"
	$(PYTHON) -m drover.cli size --out build/design/sar10.json --page build/docs/sizing.md
	$(STAMP)

cells: $(PYTHON)
	$(PYTHON) -m drover.cli build
	$(STAMP)

# Rewrite the committed sizing, from which the cells are built
size: $(PYTHON)
	$(PYTHON) -m drover.cli size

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
	$(PYTHON) -m pytest -q -n auto --dist worksteal
	$(STAMP)

rules: cells
	$(PYTHON) rules/guard_shield.py $(CELLS:%=build/gds/%.gds)
	$(PYTHON) rules/implants.py $(CELLS:%=build/gds/%.gds)
	$(STAMP)

signoff: build
	signoff run signoff/sar10.toml
	$(STAMP)

# Hold the sizing's predictions against the figures and logs of the last sign-off run; nothing is simulated again
check-prediction: $(PYTHON)
	$(PYTHON) -m drover.prediction
	$(STAMP)

# Run the linearity bench at tt through signoff sim and hold its weights against the sizing
check-weights: $(PYTHON)
	$(PYTHON) -m drover.prediction --weights

# Simulate the chosen bootstrapped input switch at every corner and check every device's terminal voltages
bootstrap: $(PYTHON)
	$(PYTHON) benches/bootstrap.py --folder build/bootstrap
	$(STAMP)

# Run N more linearity samples at tt for a study; it gates nothing
mc: cells
	signoff sim signoff/sar10.toml linearity --corner tt --samples $(N)
	$(PYTHON) -m drover.prediction --study build/signoff/sar10.sim.linearity/spec/values.csv

pending:
	@echo "signoff/pending: rows still open"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

test: build pytest rules signoff check-prediction bootstrap pending

clean:
	rm -rf build
