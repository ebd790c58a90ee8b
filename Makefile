CORNER ?= typical
SEED ?= 7
PYTHON ?= python3

.PHONY: all sim cal test deps signoff layout model datasheet clean

all: sim

include rtl/rtl.mk

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest, gdstk, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy gdstk pytest matplotlib

sim: deps cosim
	@$(PYTHON) tools/report.py sim --corner $(CORNER)

cal: deps cosim
	@$(PYTHON) tools/report.py cal --corner $(CORNER) --seed "$(SEED)"

test: deps cosim
	$(PYTHON) -m pytest -q tests

signoff: deps cosim
	signoff run signoff/slarim.toml

benches/headroom_probes.inc: tools/headroom_probes.py spice/*.cir benches/analog_top.inc
	$(PYTHON) tools/headroom_probes.py

layout: deps
	$(PYTHON) layout/core.py

model datasheet:
	@echo "make $@: the $@ is not built yet" >&2; exit 1

clean:
	rm -rf build
