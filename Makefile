# bijou-rows: library views, sign-off and tests
PYTHON ?= python3
CONFIG := signoff/bijou.toml
VIEWS := build/views

.PHONY: all library gds views refresh signoff test clean

all: library signoff

library: gds views

gds:
	$(PYTHON) -m bijou.gds --out build/gds

# views rebuilt into build/, which the sign-off compares with the committed ones
views: gds
	$(PYTHON) -m bijou.schematic --out $(VIEWS)/cdl
	$(PYTHON) -m bijou.verilog --out $(VIEWS)/verilog
	$(PYTHON) -m bijou.lef --gds build/gds --out $(VIEWS)/lef

# rewrite the committed views after a change to a cell
refresh: gds
	$(PYTHON) -m bijou.schematic
	$(PYTHON) -m bijou.verilog
	$(PYTHON) -m bijou.lef --gds build/gds

signoff: library
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
