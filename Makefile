# The sources are read from src/ on every run, so a patched copy of the
# project builds from its own code whatever the virtual environment holds.
PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)
AMAPUMP = PYTHONPATH=src $(PYTHON) -m amapump
DESIGN ?= designs/indoor_pump.json
CONFIG ?= signoff/indoor_pump.toml
SPEC ?= specs/indoor_pump.yaml

.PHONY: all setup layout netlist test signoff pending clean characterise size check-size

all: layout netlist

BASE_PYTHON ?= python3

setup:
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check ".[test]"

layout:
	$(AMAPUMP) tile $(DESIGN) -o build/gds

netlist:
	$(AMAPUMP) netlist $(DESIGN) -o build/spice

test:
	PYTHONPATH=src $(PYTHON) -m pytest -q -p no:cacheprovider

signoff: all
	signoff run $(CONFIG)

characterise: all
	$(AMAPUMP) characterise --config $(CONFIG)

size:
	$(AMAPUMP) size $(SPEC) --corners tt,ss,ff --temps 0,27,60 -o build/size

# the committed sizing must be what the tool makes of the specification today
check-size: size
	cmp build/size/pump.json $(DESIGN)

pending:
	@cat signoff/pending

clean:
	rm -rf build
