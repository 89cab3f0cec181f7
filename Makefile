PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
DESCRIPTIONS := $(wildcard cells/*.yaml)
export PDK ?= ihp-sg13g2

.PHONY: all cells test pytest signoff sweep bench views clean

all: cells

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

cells: $(VENV)/installed
	$(BIN)/snopix build --out build $(DESCRIPTIONS)

test: pytest signoff sweep

pytest: cells
	$(BIN)/pytest -q

signoff: cells
	signoff run signoff/pfm.toml

# the generators over the size cases of the tests, judged by DRC and LVS
sweep: $(VENV)/installed
	rm -rf build/sweep
	$(BIN)/python -m snopix.sweep --out build/sweep $(DESCRIPTIONS) tests/cases/descriptions/*.yaml tests/cases/sweep/*.yaml
	signoff run build/sweep/sweep.toml --only drc,lvs

bench: $(VENV)/installed
	$(BIN)/python -m snopix.benchmark $(DESCRIPTIONS)

# copy freshly built views over the committed ones, after a change to a generator
views: cells
	mkdir -p views/spice
	cp build/spice/*.spice views/spice/

clean:
	rm -rf build
