PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all lock netlist layout signoff test clean

all: netlist layout signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

netlist:
	$(PYTHON) -m azomid netlist

layout: netlist
	$(PYTHON) layout/bsamp_core.py

signoff:
	$(SIGNOFF) run signoff/bsamp.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
