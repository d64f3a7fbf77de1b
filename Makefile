PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout -zz -r
CELLS := bsamp_core bsamp_vgen bsamp
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all setup lock netlist layout extract signoff test unit-time units tables figures mismatch finger-study second-cut crossings gain equations detect-study mc200 clean

all: signoff

setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p build && touch $@

lock:
	rsync -rl --exclude pending ../shared/lock/ .

netlist: setup
	$(PYTHON) -m azomid netlist

layout: netlist
	$(foreach cell,$(CELLS),$(KLAYOUT) layout/$(cell).py &&) true

extract: layout
	$(SIGNOFF) extract signoff/bsamp.toml $(CELLS)

signoff: layout
	$(SIGNOFF) run signoff/bsamp.toml

test: extract
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

unit-time: extract
	$(PYTHON) -m azomid unit-time build/extracted/bsamp.spice

units: setup
	$(PYTHON) -m azomid units build/signoff/bsamp

tables: setup
	$(PYTHON) -m azomid tables

figures: setup
	$(PYTHON) -m azomid figures

mismatch: setup
	$(PYTHON) -m azomid mismatch --jobs 3

finger-study: setup
	$(PYTHON) -m azomid finger-study

second-cut: extract
	$(PYTHON) -m azomid second-cut

crossings: netlist
	$(PYTHON) -m azomid crossings

gain: extract
	$(PYTHON) -m azomid gain-study

equations: setup
	$(PYTHON) -m azomid equations

detect-study: extract
	$(PYTHON) -m azomid detect-study --jobs 3

mc200: extract
	$(PYTHON) -m azomid mc200 --jobs 6
