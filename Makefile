export PDK := ihp-sg13g2

PYTHON ?= python3
SPEC ?= specs/pa35.toml
DESIGN := design/pa35

.PHONY: pa35 test deps size signoff clean

pa35: deps size signoff

test: deps
	$(PYTHON) -m pytest -q

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'

size:
	$(PYTHON) -m lipwend size $(SPEC) --out $(DESIGN)

signoff:
	signoff run signoff/pa35.toml

clean:
	rm -rf build
