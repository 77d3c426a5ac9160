# bijou-rows: library views, characterisation, sign-off and tests
PYTHON ?= python3
CONFIG := signoff/bijou.toml
VIEWS := build/views
JOBS ?= $(shell nproc)

.PHONY: all library gds views extract liberty refresh bench drive area datasheets signoff test clean

all: library liberty signoff

library: gds views

gds:
	$(PYTHON) -m bijou.gds --out build/gds

# views rebuilt into build/, which the sign-off compares with the committed ones
views: gds
	$(PYTHON) -m bijou.schematic --out $(VIEWS)/cdl
	$(PYTHON) -m bijou.verilog --out $(VIEWS)/verilog
	$(PYTHON) -m bijou.lef --gds build/gds --out $(VIEWS)/lef

extract: gds
	signoff extract $(CONFIG)

liberty: extract
	$(PYTHON) -m bijou.characterise --jobs $(JOBS) --out build/lib

# rewrite the committed views after a change to a cell
refresh: gds
	$(PYTHON) -m bijou.schematic
	$(PYTHON) -m bijou.lef --gds build/gds
	signoff extract $(CONFIG)
	$(PYTHON) -m bijou.characterise --jobs $(JOBS) --out lib
	$(PYTHON) -m bijou.verilog

bench: extract
	$(PYTHON) -m bijou.characterise --jobs $(JOBS) --out build/lib --report reports/characterisation.txt

drive:
	$(PYTHON) -m bijou.drive

# exits 2 when a cell misses its kit twin's area or drive
area:
	$(PYTHON) -m bijou.area

datasheets: gds
	$(PYTHON) -m bijou.datasheet

signoff: library liberty
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
