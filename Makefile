# senslice: make builds the library, make check runs the unit tests and sign-off

PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.spice)))


.PHONY: all env layouts lef views test signoff check clean
.DELETE_ON_ERROR:

all: lef

env: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

layouts: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: cells/%.spice cells/placement/%.json senslice/tech/sg13g2_hv.py senslice/slice.py \
		senslice/layout/lcinput.py senslice/layout/generate.py senslice/layout/finish.py $(VENV)/.installed
	$(BIN)/senslice --build $(BUILD) layout $*

# LEF is built under build/lef; 'make views' copies it to the committed lef/,
# and signoff's rebuilt check holds the two equal
lef: $(BUILD)/lef/senslice_hv_site.lef $(CELLS:%=$(BUILD)/lef/%.lef)

$(BUILD)/lef/senslice_hv_site.lef: senslice/slice.py senslice/views/lef.py $(VENV)/.installed
	mkdir -p $(dir $@)
	$(BIN)/senslice --build $(BUILD) lef --site $@

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds senslice/views/lef.py
	$(BIN)/senslice --build $(BUILD) lef --out $(BUILD)/lef $*

views: lef
	cp $(BUILD)/lef/*.lef lef/

test: $(VENV)/.installed
	$(BIN)/python -m pytest -q

signoff: lef
	signoff run signoff/senslice.toml

# the unit tests first, then the whole sign-off, each with its wall time
check:
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory test || status=$$?; \
	echo "=== unit tests: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo "=== signoff run: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf $(BUILD)
