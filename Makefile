# bijou-rows: library views, characterisation, sign-off and tests
CONFIG := signoff/bijou.toml
VIEWS := build/views
JOBS ?= $(shell nproc)

# The project's own Python environment, made from pyproject.toml on first use. Its bin folder
# goes first on PATH, because the sign-off runs the bench commands as python3.
VENV := build/venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all library gds views extract liberty refresh bench kit-reference area paths datasheets flow-home pdk-root platform block signoff test clean

all: library liberty kit-reference block latchup signoff

$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

library: gds views

gds: $(INSTALLED)
	$(PYTHON) -m bijou.gds --out build/gds

# views rebuilt into build/, which the sign-off compares with the committed ones
views: gds
	$(PYTHON) -m bijou.schematic --out $(VIEWS)/cdl
	$(PYTHON) -m bijou.verilog --out $(VIEWS)/verilog
	$(PYTHON) -m bijou.lef --gds build/gds --out $(VIEWS)/lef

# the kit cells that the drive benches simulate beside ours
KIT_TWINS := sg13g2_inv_1 sg13g2_inv_4 sg13g2_buf_2 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_mux2_1 sg13g2_xor2_1

# the library's cells; the routed block is extracted by make block
LIBRARY_CELLS = $$($(PYTHON) -c 'from bijou.cells import cell_table; print(*(cell.name for cell in cell_table()))')

extract: gds
	signoff extract $(CONFIG) $(LIBRARY_CELLS)
	signoff extract $(CONFIG) $(KIT_TWINS)

liberty: extract
	$(PYTHON) -m bijou.characterise --jobs $(JOBS) --out build/lib

# rewrite the committed views after a change to a cell
refresh: gds
	$(PYTHON) -m bijou.schematic
	$(PYTHON) -m bijou.lef --gds build/gds
	signoff extract $(CONFIG) $(LIBRARY_CELLS)
	$(PYTHON) -m bijou.characterise --jobs $(JOBS) --out lib
	$(PYTHON) -m bijou.verilog

# the run count, wall and CPU time of the library's and the kit reference's characterisation
bench: extract
	$(PYTHON) -m bijou.characterise --jobs $(JOBS) --out build/lib --report reports/characterisation.txt
	signoff extract signoff/kit_reference.toml
	$(PYTHON) -m bijou.characterise --cells kit --jobs $(JOBS) --out build/kit_reference --report reports/characterisation.txt

# our characteriser on the kit's own layouts, for signoff/kit_reference.toml
kit-reference: $(INSTALLED)
	signoff extract signoff/kit_reference.toml
	$(PYTHON) -m bijou.characterise --cells kit --jobs $(JOBS) --out build/kit_reference

# exits 2 when a cell misses its kit twin's area or drive, 1 when bijou_inv_1 fails a check of its edges
area: extract
	$(PYTHON) -m bijou.area --extracted build/extracted --jobs $(JOBS)

# exits 2 when a path of a complex gate is weaker than bijou_inv_1 by more than 10%
paths: extract
	$(PYTHON) -m bijou.benches.paths --jobs $(JOBS)
	$(PYTHON) -m bijou.benches.paths --jobs $(JOBS) --header transistor --out reports/paths_header.txt

datasheets: gds
	$(PYTHON) -m bijou.datasheet

# exits 2 when Activ of the routed block lies beyond the kit's LU.a or LU.b from its nearest tie
.PHONY: latchup
LATCHUP_GDS := build/block/results/ihp-sg13g2/matcher/base/6_final.gds
latchup: $(INSTALLED)
	$(PYTHON) -m bijou.block.latchup $(LATCHUP_GDS) --check

# OpenROAD-flow-scripts platform from our views, in build/platform/bijou
platform: flow-home gds
	$(PYTHON) -m bijou.block.platform --out build/platform/bijou

# The matcher from RTL to GDS, each time from scratch, then its track check and report. The flow
# runs with the machine's own python3, which has the PyYAML that the flow's scripts import.
BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/matcher/base
BLOCK_REPORT ?= reports/block.txt
FLOW_PATH := $(subst $(CURDIR)/$(VENV)/bin:,,$(PATH))

# checked before anything is built, by the first prerequisite of platform
flow-home:
	@test -n "$(FLOW_HOME)" || \
		{ echo "FLOW_HOME is not set; make platform and make block need OpenROAD-flow-scripts under it" >&2; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || \
		{ echo "FLOW_HOME ($(FLOW_HOME)) holds no Makefile of OpenROAD-flow-scripts" >&2; exit 1; }

block: flow-home platform
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	start=$$(date +%s) && \
	PATH="$(FLOW_PATH)" TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/blocks/matcher/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) \
		NUM_CORES=$(JOBS) finish && \
	printf 'seconds %s\ncores %s\ndate %s\n' $$(( $$(date +%s) - start )) $(JOBS) $$(date +%F) \
		> $(BLOCK_WORK)/flow_time.txt
	$(PYTHON) -m bijou.block.tracks $(BLOCK_RESULTS)/6_final.odb
	$(PYTHON) -m bijou.block.cdl $(BLOCK_RESULTS)/6_final.v --out $(BLOCK_WORK)/matcher.cdl
	signoff extract $(CONFIG) matcher
	$(PYTHON) -m bijou.block.report --work $(BLOCK_WORK) --out $(BLOCK_REPORT)

# signs off what was last built, the library and the characteriser on the kit's cells; `make` builds first
signoff: $(INSTALLED)
	signoff run $(CONFIG)
	signoff run signoff/kit_reference.toml

# the tests read the kit when they start
pdk-root:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; make test needs the IHP SG13G2 kit under it" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT ($(PDK_ROOT)) holds no ihp-sg13g2 kit" >&2; exit 1; }

test: pdk-root $(INSTALLED)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
