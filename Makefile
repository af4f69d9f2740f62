export PDK := ihp-sg13g2

PYTHON ?= python3
SPEC ?= specs/pa35.toml
DESIGN := design/pa35

.PHONY: pa35 test deps size draw signoff compare clean

pa35: deps size signoff compare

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
	$(PYTHON) -m lipwend compare $(DESIGN)/sizing.toml build/signoff/pa35/spec/values.csv

clean:
	rm -rf build
