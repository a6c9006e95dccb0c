# The sources are read from src/ on every run, so a patched copy of the
# project builds from its own code whatever the virtual environment holds.
PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)
AMAPUMP = PYTHONPATH=src $(PYTHON) -m amapump
DESIGN ?= designs/indoor_pump.json
CONFIG ?= signoff/indoor_pump.toml
SPEC ?= specs/indoor_pump.yaml

.PHONY: all setup layout netlist test test-extracted signoff pending clean characterise size check-size extract logic-runs logic-check \
	bench-compare mc-full settle extract-pump stress drc-own control-table

all: layout netlist

BASE_PYTHON ?= python3

setup:
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check ".[test]"

layout:
	$(AMAPUMP) tile $(DESIGN) -o build/gds

netlist:
	$(AMAPUMP) netlist $(DESIGN) --spec $(SPEC) -o build/spice

test:
	PYTHONPATH=src $(PYTHON) -m pytest -q -p no:cacheprovider -m "not extracted"

# the tests that read the extracted pump, once make extract extract-pump has run
test-extracted:
	PYTHONPATH=src $(PYTHON) -m pytest -q -p no:cacheprovider -m extracted

signoff: all
	signoff run $(CONFIG)

characterise: all
	$(AMAPUMP) characterise --config $(CONFIG)

size:
	$(AMAPUMP) size $(SPEC) --corners tt,ss,ff --temps 0,27,60 -o build/size

# the committed sizing must be what the tool makes of the specification today
check-size: size
	cmp build/size/pump.json $(DESIGN)

EXTRACTED = indoor_pump_logic_strip indoor_pump_switch_strip indoor_pump_cap_array

extract: all
	signoff extract $(CONFIG) $(EXTRACTED)

# every transistor-level run of the logic strip; about 40 minutes of ngspice on one core
logic-runs: extract
	$(AMAPUMP) logic-runs $(DESIGN) --spec $(SPEC) -o build/logic --work build/logic

# the dead-time check at the fast corner and the top rail, and the strip's leakage with EN low
logic-check: extract
	$(AMAPUMP) logic-runs $(DESIGN) --spec $(SPEC) --only deadtime,leak --corners ff_60 --rails 1.8 --check \
		-o build/logic-check --work build/logic-check

# the load and leak figures of the last signoff run, one point each, against the sizing model and a second simulation
bench-compare:
	$(AMAPUMP) bench-compare $(DESIGN) --spec $(SPEC) -o build/bench-compare

# 500 mismatch samples of the mc bench, the same way signoff runs its 40; hours of ngspice
mc-full: layout netlist
	$(AMAPUMP) mc --runs 500 -o build/mc-full

# the load bench at ss_0 started 100 mV above and below the predicted steady state, against the
# predicted start; run by hand on the final design, a few minutes of ngspice on three cores
settle: layout netlist
	$(AMAPUMP) settle --corner ss_0 -o build/settle --work build/settle

extract-pump: all
	signoff extract $(CONFIG) indoor_pump

# the control logic's switched loads and the array's plate wiring, read from the extracted pump
# into the committed data/control/indoor_pump.json
control-table: extract extract-pump
	$(AMAPUMP) control-table $(DESIGN) --spec $(SPEC) --extracted build/extracted -o data/control/indoor_pump.json

# voltage stress on every device of the extracted pump, 24 runs; CI narrows them with STRESS_ARGS
# (.ci/run), and their time is in doc/stress.md
STRESS_JOBS ?= 2
STRESS_WORK ?= build/stress
STRESS_ARGS ?=
stress: extract-pump
	$(AMAPUMP) stress $(DESIGN) --spec $(SPEC) --jobs $(STRESS_JOBS) -o build/stress --work $(STRESS_WORK) $(STRESS_ARGS)

# Magic's full DRC rules on the flat pump, run again after a crash: it stands in for signoff's
# drc while Magic crashes at random there (indoor_pump:drc:run in signoff/pending)
drc-own:
	$(AMAPUMP) drc build/gds/indoor_pump.gds indoor_pump --work build/drc-own

pending:
	@cat signoff/pending

clean:
	rm -rf build
