# senslice: make builds the library, make check runs the unit tests and sign-off

PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin
BUILD := build
# the library's cells, as signoff/senslice.toml lists them under [library] cells
CELLS := $(shell $(PYTHON) -c 'import tomllib; print(*tomllib.load(open("signoff/senslice.toml", "rb"))["library"]["cells"])')
$(if $(CELLS),,$(error no cells read from [library] cells in signoff/senslice.toml))
FILLS := $(filter senslice_fill_%,$(CELLS))
# cells drawn by the project's own placer and router, whose placement files list columns
COLUMNS := $(basename $(notdir $(shell grep -l '"columns"' cells/placement/*.json)))
LOGIC := $(filter-out $(FILLS) $(COLUMNS),$(CELLS))
# the offset arrays that signoff/senslice.toml lists; 'senslice array' fails unless the row cells give exactly these
ARRAYS := $(shell sed -n 's/^name = "\(senslice_offset_array_[a-z0-9_]*\)"$$/\1/p' signoff/senslice.toml)


.PHONY: all env layouts lef array core antenna timing extract characterise benches views test signoff check clean
.DELETE_ON_ERROR:

all: lef array core characterise benches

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

# the offset arrays of every pair of row cells; their schematics are committed
# under cells/arrays by 'make views', and signoff's rebuilt check holds them equal
array: $(ARRAYS:%=$(BUILD)/arrays/%.gds)

$(ARRAYS:%=$(BUILD)/arrays/%.gds) $(ARRAYS:%=$(BUILD)/arrays/%.spice) &: $(CELLS:%=$(BUILD)/gds/%.gds) \
		$(CELLS:%=cells/%.spice) signoff/senslice.toml senslice/layout/arrays.py
	$(BIN)/senslice --build $(BUILD) array

# the core block: structural Verilog, OpenROAD, then the GDS with the cells' own layouts
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
CORE_ENV := SENSLICE_TECH_LEF=$(TECH_LEF) SENSLICE_NETLIST=$(BUILD)/core/senslice_core.v SENSLICE_OUT=$(BUILD)/core \
	SENSLICE_CELLS="$(CELLS)" SENSLICE_FILLS="$(FILLS)"

core: $(BUILD)/core/core.gds

$(BUILD)/core/senslice_core.v: senslice/block/core.py senslice/library.py $(CELLS:%=cells/%.spice) $(VENV)/.installed
	$(BIN)/senslice --build $(BUILD) core --out $@

$(BUILD)/core/core.odb: $(BUILD)/core/senslice_core.v flow/core.tcl lef/senslice_hv_site.lef $(CELLS:%=lef/%.lef)
	$(CORE_ENV) openroad -exit -no_init -threads 2 flow/core.tcl > $(BUILD)/core/openroad.log 2>&1 \
		|| { tail -20 $(BUILD)/core/openroad.log; exit 1; }
	grep "Number of violations" $(BUILD)/core/openroad.log | tail -1 | grep -q "= 0\.$$" \
		|| { echo "detailed routing left violations; see $(BUILD)/core/openroad.log"; exit 1; }

$(BUILD)/core/core.gds: $(BUILD)/core/core.odb flow/stream.py $(CELLS:%=$(BUILD)/gds/%.gds)
	$(CORE_ENV) $(BIN)/python flow/stream.py $(BUILD)/core/core.def lef $(BUILD)/gds $@

# the kit's antenna deck on the routed block's GDS and OpenROAD's check_antennas on its
# database; every run starts afresh, and any marker or violation stops make
antenna: $(BUILD)/core/core.gds
	$(BIN)/senslice antenna $(BUILD)/core/core.gds --top senslice_core --odb $(BUILD)/core/core.odb \
		--out $(BUILD)/core/antenna

# the routed core block's timing at ss and ff, extracted with the flow platform's
# rules; the reports of every run replace the last, and 'senslice timing' judges them
TIMING_ENV := SENSLICE_ODB=$(BUILD)/core/core.odb SENSLICE_LIB=$(BUILD)/lib SENSLICE_OUT=$(BUILD)/timing \
	SENSLICE_RCX=$(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules

timing: $(BUILD)/core/core.odb $(BUILD)/lib/senslice_ss.lib $(BUILD)/lib/senslice_ff.lib flow/timing.tcl \
		flow/core.sdc $(VENV)/.installed
	rm -rf $(BUILD)/timing
	mkdir -p $(BUILD)/timing
	$(TIMING_ENV) openroad -exit -no_init -threads 2 flow/timing.tcl > $(BUILD)/timing/openroad.log 2>&1 \
		|| { tail -20 $(BUILD)/timing/openroad.log; exit 1; }
	$(BIN)/senslice timing --reports $(BUILD)/timing

# Liberty at every corner from the netlists that signoff extracts, then the Verilog
# models with specify blocks from the tt Liberty; 'make views' commits both
CORNERS := tt ss ff
LIBERTY_CELLS := $(filter-out $(FILLS),$(CELLS))

extract: $(LIBERTY_CELLS:%=$(BUILD)/extracted/%.spice)

$(LIBERTY_CELLS:%=$(BUILD)/extracted/%.spice): $(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds cells/%.spice
	signoff extract signoff/senslice.toml $*

characterise: $(CORNERS:%=$(BUILD)/lib/senslice_%.lib) $(LIBERTY_CELLS:%=$(BUILD)/verilog/%.v)

$(BUILD)/char/.done: $(LIBERTY_CELLS:%=$(BUILD)/extracted/%.spice) $(wildcard senslice/characterise/*.py)
	$(BIN)/senslice --build $(BUILD) characterise $(CORNERS:%=--corner %)
	touch $@

$(CORNERS:%=$(BUILD)/lib/senslice_%.lib): $(BUILD)/lib/senslice_%.lib: $(BUILD)/char/.done $(LIBERTY_CELLS:%=$(BUILD)/lef/%.lef)
	$(BIN)/senslice --build $(BUILD) liberty --corner $* --out $(BUILD)/lib --lef $(BUILD)/lef

$(LIBERTY_CELLS:%=$(BUILD)/verilog/%.v): $(BUILD)/lib/senslice_tt.lib senslice/views/verilog.py
	$(BIN)/senslice verilog --lib $(BUILD)/lib/senslice_tt.lib --out $(BUILD)/verilog

# the specification's bench decks, generated; 'make views' commits them under benches/
benches: $(BUILD)/benches/.done

$(BUILD)/benches/.done: senslice/study/decks.py senslice/characterise/benches.py senslice/characterise/search.py \
		senslice/block/core.py senslice/library.py $(BUILD)/lib/senslice_tt.lib $(VENV)/.installed
	$(BIN)/senslice decks --out $(BUILD)/benches --lib $(BUILD)/lib/senslice_tt.lib
	touch $@

# LEF is built under build/lef; 'make views' copies it to the committed lef/,
# and signoff's rebuilt check holds the two equal
lef: $(BUILD)/lef/senslice_hv_site.lef $(CELLS:%=$(BUILD)/lef/%.lef)

$(BUILD)/lef/senslice_hv_site.lef: senslice/slice.py senslice/views/lef.py $(VENV)/.installed
	mkdir -p $(dir $@)
	$(BIN)/senslice --build $(BUILD) lef --site $@

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds senslice/views/lef.py
	$(BIN)/senslice --build $(BUILD) lef --out $(BUILD)/lef $*

views: lef array characterise benches
	cp $(BUILD)/benches/*.sp $(BUILD)/benches/*.inc benches/
	cp $(BUILD)/lef/*.lef lef/
	rm -f cells/arrays/*.spice
	cp $(BUILD)/arrays/*.spice cells/arrays/
	mkdir -p lib
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v cells/

# one xdist worker for each core that this process may use
test: $(VENV)/.installed
	$(BIN)/python -m pytest -q -n auto

signoff: lef array core characterise benches
	signoff run signoff/senslice.toml

# the unit tests first, then the whole sign-off, each with its wall time
check:
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory test || status=$$?; \
	echo "=== unit tests: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo "=== signoff run: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf $(BUILD)
