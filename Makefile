# weavelock build, tests and sign-off
PYTHON ?= python3
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists loop behavioural model logic-cases test signoff check clean
all: build loop

build: netlists cosim

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch weavelock/netlist.py $(wildcard cells/asap7/*.sym)
	$(PYTHON) -m weavelock.netlist $< $@

-include rtl/logic.mk

# typical closed loop by hand, in runs/loop/typical
loop: build
	$(PYTHON) -m weavelock.loop

# loop on behavioural blocks with the real logic: cold starts through the wrap
behavioural: cosim
	mkdir -p runs/behavioural
	$(PYTHON) -m weavelock.benches.behavioural --folder runs/behavioural

# model bench by hand at SIGNOFF_CORNER (typical unless set), in runs/model/<corner>
model: netlists
	$(PYTHON) -m weavelock.benches.model

# the logic bench's parameter cases, measured on the schematic at the typical and fast corners
MODEL_CASE_ENV := env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_VDD -u SIGNOFF_DIR
logic-cases: netlists
	$(MODEL_CASE_ENV) SIGNOFF_CORNER=typical $(PYTHON) -m weavelock.benches.model \
	    --params-only tests/cases/model_params_typical.json
	$(MODEL_CASE_ENV) SIGNOFF_CORNER=fast $(PYTHON) -m weavelock.benches.model \
	    --params-only tests/cases/model_params_fast.json

test:
	$(PYTHON) -m pytest -q tests

# every configuration whole; the pending list is printed even when a run fails
signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: build test behavioural signoff

clean:
	rm -rf build runs
