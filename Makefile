export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

PYTHON ?= python3
SPEC ?= specs/pa35.toml
DESIGN := design/pa35

.PHONY: pa35 test deps size draw signoff compare clean

pa35: deps size draw signoff compare

test: deps
	$(PYTHON) -m pytest -q

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'

size:
	$(PYTHON) -m lipwend size $(SPEC) --out $(DESIGN)

draw:
	$(PYTHON) -m lipwend draw $(DESIGN)/sizing.toml --out build/gds

signoff:
	signoff run signoff/pa35.toml

compare:
	$(PYTHON) -m lipwend compare $(DESIGN)/sizing.toml spec/values.csv

clean:
	rm -rf build
