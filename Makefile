PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
# run the package from this folder, which a copy of the project (a planted fault) needs too
SNOPIX := $(BIN)/python -m snopix.cli
DESCRIPTIONS := $(wildcard cells/*.yaml)
SCHEMATICS := $(wildcard xschem/*.sch)
export PDK ?= ihp-sg13g2

.PHONY: all cells test pytest signoff sweep bench views check clean

all: cells

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

cells: $(VENV)/installed
	$(SNOPIX) build --out build $(DESCRIPTIONS)
	$(BIN)/python -m snopix.cards --out build/models/dantenna_no_breakdown.lib
	$(BIN)/python -m snopix.schematic --out build/spice $(SCHEMATICS)

test: pytest check signoff sweep

pytest: cells
	$(BIN)/pytest -q

signoff: cells
	signoff run signoff/pfm.toml

# the generators over the size cases of the tests, judged by DRC and LVS
sweep: $(VENV)/installed
	rm -rf build/sweep
	$(MAKE) --no-print-directory $(DOUBLE)/pfm_pixel_double_pd.yaml $(APERTURE)/pfm_pixel_aperture_space.yaml
	$(BIN)/python -m snopix.sweep --out build/sweep --required $(DESCRIPTIONS) tests/cases/sweep/*.yaml \
		$(DOUBLE)/pfm_pixel_double_pd.yaml $(APERTURE)/pfm_pixel_aperture_space.yaml \
		--optional tests/cases/descriptions/*.yaml
	$(SNOPIX) check --cells build/sweep/cells build/sweep/gds/*.gds
	signoff run build/sweep/sweep.toml --only drc
	signoff run build/sweep/sweep_lvs.toml --only lvs

# the pixel of the double_pd_area fault, as a sweep case that must build clean through DRC and LVS
DOUBLE := build/sweep/double
$(DOUBLE)/pfm_pixel_double_pd.yaml: cells/pfm_pixel.yaml xschem/pfm_pixel.sch tests/faults/double_pd_area.patch
	mkdir -p $(DOUBLE)/cells $(DOUBLE)/xschem
	cp cells/pfm_pixel.yaml $(DOUBLE)/cells/
	cp xschem/pfm_pixel.sch $(DOUBLE)/xschem/
	patch -s -d $(DOUBLE) -p1 < tests/faults/double_pd_area.patch
	cp $(DOUBLE)/xschem/pfm_pixel.sch $(DOUBLE)/pfm_pixel_double_pd.sch
	sed -e 's/^cell: pfm_pixel$$/cell: pfm_pixel_double_pd/' \
		-e 's#^schematic: .*#schematic: $(DOUBLE)/pfm_pixel_double_pd.sch#' $(DOUBLE)/cells/pfm_pixel.yaml > $@

# the pixel with an aperture of one Metal5 space, under a schematic of its own name
APERTURE := build/sweep/aperture
$(APERTURE)/pfm_pixel_aperture_space.yaml: tests/cases/descriptions/pfm_pixel_aperture_space.yaml xschem/pfm_pixel.sch
	mkdir -p $(APERTURE)
	cp xschem/pfm_pixel.sch $(APERTURE)/pfm_pixel_aperture_space.sch
	sed -e 's#^schematic: .*#schematic: $(APERTURE)/pfm_pixel_aperture_space.sch#' $< > $@

bench: $(VENV)/installed
	$(BIN)/python -m snopix.benchmark $(DESCRIPTIONS)

check: cells
	$(SNOPIX) check build/gds/*.gds

# copy freshly built views over the committed ones, after a change to a generator
views: cells
	mkdir -p views/spice views/lef
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/

clean:
	rm -rf build
