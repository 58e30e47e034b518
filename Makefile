# narrow-quad

PYTHON ?= python3
CONFIG := signoff/pll.toml

.PHONY: all build test signoff table model clean

all: signoff table

build:
	@echo "nothing to compile yet: every block is a SPICE netlist"

test:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)

table:
	@cat build/signoff/pll/spec/table.md

model:
	$(PYTHON) model/loop.py

clean:
	rm -rf build
