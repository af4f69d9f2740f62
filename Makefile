export PDK := ihp-sg13g2

# the project's own Python environment; signoff's post steps and commands call python3, so its bin leads PATH
VENV ?= .venv
BASE_PYTHON ?= python3
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

# cores for every parallel step: lipwend's workers, signoff's -j and the tests' runs
JOBS ?= $(shell nproc)
export LIPWEND_JOBS := $(JOBS)
SPEC ?= specs/pa35.toml
DESIGN := design/pa35
PROBES := --probe D --probe X --probe G --probe VDD --probe RFOUT
BUDGET ?= 250
SEED ?= 1
# the optimiser's point, where one has been committed, replaces the power-based sizing
POINT := $(wildcard $(DESIGN)/optimized.toml)

DRIVER_PROBES := --probe D --probe G --probe RFIN --probe VB --probe VDD

.PHONY: pa35 test deps size draw extract signoff compare stage output predistort optimize specs clean

# the sizing rewrites design/pa35, which every later step reads, so they run in a second pass after it
pa35: size
	$(MAKE) --no-print-directory signoff compare output predistort

# the stage and extraction tests run on the cells of the committed sizing
test: deps extract
	$(PYTHON) -m pytest -q

deps: $(VENV)/installed

$(VENV)/bin/python:
	$(BASE_PYTHON) -m venv $(VENV)

$(VENV)/installed: pyproject.toml | $(VENV)/bin/python
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

size: deps
	$(PYTHON) -m lipwend size $(SPEC) --out $(DESIGN) --build build/size --workers $(JOBS) $(if $(POINT),--point $(POINT))
	$(PYTHON) -m lipwend driver $(DESIGN)/sizing.toml --spec $(SPEC) --out $(DESIGN) --root build/driver --workers $(JOBS)
	$(PYTHON) -m lipwend bias $(DESIGN)/driver.toml --spec $(SPEC) --out $(DESIGN) --root build/bias --workers $(JOBS)

# outside make pa35: a few minutes at the default budget; its result is committed and read by size
optimize: deps
	$(PYTHON) -m lipwend optimize $(SPEC) --budget $(BUDGET) --seed $(SEED) --out $(DESIGN) --root build/optimize --workers $(JOBS)

draw: deps
	$(PYTHON) -m lipwend draw $(DESIGN)/sizing.toml --out build/gds

# signoff's Magic cannot extract a coil, so pa35_output is signed off on our own netlist
extract: draw
	signoff extract -j $(JOBS) signoff/pa35.toml pa35_switch
	$(PYTHON) -m lipwend extract pa35_output --out build/own $(PROBES)
	$(PYTHON) -m lipwend extract pa35_driver --out build/own $(DRIVER_PROBES)

signoff: extract
	signoff run -j $(JOBS) signoff/pa35.toml

compare: signoff
	$(PYTHON) -m lipwend compare $(DESIGN)/sizing.toml build/signoff/pa35/spec/values.csv

# outside make pa35: the ideal gate pulse takes the drain efficiency of the committed stage above 100 %, which
# fails the run (a listed miss in tests/test_stagebench.py)
stage: extract
	$(PYTHON) -m lipwend stage $(DESIGN)/sizing.toml --switch $(DESIGN)/pa35_switch.spice --root build/stage/schematic --workers $(JOBS)
	$(PYTHON) -m lipwend stage $(DESIGN)/sizing.toml --switch build/extracted/pa35_switch.spice --root build/stage/extracted --workers $(JOBS)

# signoff refuses K lines in an extracted netlist, so the coils' coupling is simulated here
output: extract
	$(PYTHON) -m lipwend output $(DESIGN)/sizing.toml --netlist build/own/pa35_output.spice --root build/output --workers $(JOBS)

# the interstage from fitted sweeps on the extracted switch, and its two-tone check
predistort: extract
	$(PYTHON) -m lipwend predistort $(DESIGN)/sizing.toml --switch build/extracted/pa35_switch.spice --out $(DESIGN) --root build/predistort --workers $(JOBS)

# outside make pa35 and make test: every case of tests/cases/specs sized, drawn, signed off and benched
SPEC_WORKERS ?= $(JOBS)
specs: deps
	$(PYTHON) -m lipwend.specs --cases tests/cases/specs --root build/specs --doc doc/specs.rst --workers $(SPEC_WORKERS)

clean:
	rm -rf build
