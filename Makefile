# senslice: make builds the library, make check runs the unit tests and sign-off

PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.spice)))
FILLS := $(filter senslice_fill_%,$(CELLS))
# cells drawn by the project's own placer and router, whose placement files list columns
COLUMNS := $(basename $(notdir $(shell grep -l '"columns"' cells/placement/*.json)))
LOGIC := $(filter-out $(FILLS) $(COLUMNS),$(CELLS))
ARRAY := senslice_offset_array


.PHONY: all env layouts lef array views test functional signoff check clean
.DELETE_ON_ERROR:

all: lef array

env: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

layouts: $(CELLS:%=$(BUILD)/gds/%.gds)

$(LOGIC:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: cells/%.spice cells/placement/%.json senslice/tech/sg13g2_hv.py \
		senslice/slice.py senslice/layout/lcinput.py senslice/layout/generate.py senslice/layout/finish.py \
		senslice/layout/pins.py $(VENV)/.installed
	$(BIN)/senslice --build $(BUILD) layout $*

$(COLUMNS:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: cells/%.spice cells/placement/%.json senslice/slice.py \
		senslice/layout/columns.py senslice/layout/finish.py senslice/layout/pins.py $(VENV)/.installed
	$(BIN)/senslice --build $(BUILD) layout $*

$(FILLS:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: cells/%.spice senslice/slice.py senslice/layout/fill.py \
		senslice/layout/finish.py $(VENV)/.installed
	$(BIN)/senslice --build $(BUILD) layout $*

# the offset array of every pair of row cells; its schematic is committed under
# cells/arrays by 'make views', and signoff's rebuilt check holds the two equal
array: $(BUILD)/arrays/$(ARRAY).gds

$(BUILD)/arrays/$(ARRAY).gds: $(CELLS:%=$(BUILD)/gds/%.gds) signoff/senslice.toml senslice/layout/arrays.py
	$(BIN)/senslice --build $(BUILD) array

# LEF is built under build/lef; 'make views' copies it to the committed lef/,
# and signoff's rebuilt check holds the two equal
lef: $(BUILD)/lef/senslice_hv_site.lef $(CELLS:%=$(BUILD)/lef/%.lef)

$(BUILD)/lef/senslice_hv_site.lef: senslice/slice.py senslice/views/lef.py $(VENV)/.installed
	mkdir -p $(dir $@)
	$(BIN)/senslice --build $(BUILD) lef --site $@

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds senslice/views/lef.py
	$(BIN)/senslice --build $(BUILD) lef --out $(BUILD)/lef $*

views: lef array
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/arrays/$(ARRAY).spice cells/arrays/

test: $(VENV)/.installed
	$(BIN)/python -m pytest -q

# the flip-flops' functional cases on their schematics at tt, before any layout
functional: $(VENV)/.installed
	$(BIN)/senslice functional --corner tt

signoff: lef array
	signoff run signoff/senslice.toml

# the unit tests and functional cases first, then the whole sign-off, each with its wall time
check:
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory test || status=$$?; \
	echo "=== unit tests: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory functional || status=$$?; \
	echo "=== functional cases: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo "=== signoff run: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf $(BUILD)
