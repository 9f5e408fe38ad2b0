# weavelock build, tests and sign-off
PYTHON ?= python3
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists loop behavioural test signoff check clean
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

test:
	$(PYTHON) -m pytest -q tests

# every configuration whole; the pending list is printed even when a run fails
signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: build test behavioural signoff

clean:
	rm -rf build runs
