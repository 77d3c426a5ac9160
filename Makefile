# bijou-rows: library views, sign-off and tests
PYTHON ?= python3
CONFIG := signoff/bijou.toml

.PHONY: all library gds views cdl verilog lef signoff test clean

all: library signoff

library: gds views

gds:
	$(PYTHON) -m bijou.gds

views: gds
	$(PYTHON) -m bijou.schematic
	$(PYTHON) -m bijou.verilog
	$(PYTHON) -m bijou.lef

signoff: library
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
