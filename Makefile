# weavelock build, tests and sign-off
PYTHON ?= python3
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all requirements build netlists loop behavioural model logic-cases test signoff check clean
all: loop

# the Python packages that the benches, the model and the tests import
requirements:
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

build: netlists cosim model-build

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch weavelock/netlist.py $(wildcard cells/asap7/*.sym)
	$(PYTHON) -m weavelock.netlist $< $@

-include rtl/logic.mk

# the model's Verilator build, shared by the benches and tests of this checkout; the runner rebuilds
# it whenever the RTL's digest changes, and a bench builds its own copy for other parameters
.PHONY: model-build
model-build:
	$(PYTHON) -m weavelock.model.runner

# the typical closed loop through signoff, which prints the bench's stages and figures, then judges the
# loop rows
loop: requirements build
	signoff sim signoff/weavelock.toml loop --corner typical

# the loop as one 56-cycle run on transistors by hand at SIGNOFF_CORNER (typical unless set), in
# runs/loop-whole/<corner>; figures only, outside CI
.PHONY: loop-whole
loop-whole: requirements build
	$(PYTHON) -m weavelock.loop --whole

# loop on behavioural blocks with the real logic: cold starts through the wrap
behavioural: cosim
	mkdir -p runs/behavioural
	$(PYTHON) -m weavelock.benches.behavioural --folder runs/behavioural

# model bench by hand at SIGNOFF_CORNER (typical unless set), in runs/model/<corner>
model: netlists
	$(PYTHON) -m weavelock.benches.model

# The model runs that feed no row, at the three corners in runs/model-noise-supply/<corner>: each noise
# source alone with the weakened floor run, beside the bench's own runs. Their figures go to
# doc/model/noise_supply.csv, and the model plots are drawn from the typical run.
.PHONY: model-noise-supply
model-noise-supply: netlists
	for corner in typical slow fast; do \
	    $(MODEL_CASE_ENV) SIGNOFF_CORNER=$$corner $(PYTHON) -m weavelock.benches.model --noise-supply || exit 1; \
	done
	$(PYTHON) -m weavelock.benches.model --record runs/model-noise-supply doc/model/noise_supply.csv
	$(PYTHON) -m weavelock.plots runs/model-noise-supply/typical

# the logic bench's parameter cases, measured on the schematic at the three corners; each records
# the digest of the cell files it measured, which tests/test_model_params.py checks
MODEL_CASE_ENV := env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_VDD -u SIGNOFF_DIR
logic-cases: netlists
	for corner in typical slow fast; do \
	    $(MODEL_CASE_ENV) SIGNOFF_CORNER=$$corner $(PYTHON) -m weavelock.benches.model \
	        --params-only tests/cases/model_params_$$corner.json || exit 1; \
	done

# QFD up onset from +27% to +30% on the schematic at the three corners, by hand outside CI, in
# runs/qfd-onset/<corner>; prints each point's net and up_onset_pct
.PHONY: qfd-onset
qfd-onset: netlists
	@for corner in typical slow fast; do echo "== qfd onset, $$corner"; \
	    $(MODEL_CASE_ENV) SIGNOFF_CORNER=$$corner $(PYTHON) -m weavelock.benches.qfd --grid onset --workers 3 || exit 1; done

# DCO tuning curves of the schematic at the three corners, in runs/tuning, and doc/dco_tuning.png.
# A corner is swept again only when the cells or the DCO bench are newer than its table.
TUNING_TABLES := $(foreach corner,typical slow fast,runs/tuning/$(corner)/tuning.csv)
.PHONY: tuning-plot
tuning-plot: $(TUNING_TABLES)
	$(PYTHON) -m weavelock.plots --tuning runs/tuning

runs/tuning/%/tuning.csv: $(NETLISTS) weavelock/benches/dco.py
	$(MODEL_CASE_ENV) SIGNOFF_CORNER=$* $(PYTHON) -m weavelock.plots --tuning-run runs/tuning/$*

test:
	$(PYTHON) -m pytest -q tests

# Every configuration whole, all started at once so that the longest bench of each starts first. Each
# run's output goes to its own log, printed when both have ended, and the pending list is printed even
# when a run fails.
signoff: build
	@mkdir -p build/signoff; status=0; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/signoff/$$(basename $$config .toml).log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# every spec row at the three corners with every local net at two wire loads, in place of a layout.
# The run has its own folder so that the default run in build/signoff/weavelock stays, and its
# failures are results, so the copy and the report go ahead whatever its verdict.
.PHONY: margins margins-baseline margins-report
MARGINS_RUN := signoff run signoff/weavelock.toml --only spec -D wires=2 --out build/signoff/weavelock-wires2
margins: build
	rm -rf build/signoff/weavelock-wires2
	-$(MARGINS_RUN)
	$(PYTHON) -m weavelock.margins save build/signoff/weavelock-wires2 doc/margins/wires2.csv \
	    --wires 2 --command "$(MARGINS_RUN)"
	$(MAKE) margins-report

# the default sign-off run (make signoff) as the one-wire-load side; copy it before the tree moves on
margins-baseline:
	$(PYTHON) -m weavelock.margins save build/signoff/weavelock doc/margins/wires1.csv \
	    --wires 1 --command "signoff run signoff/weavelock.toml"

margins-report:
	$(PYTHON) -m weavelock.margins

# the datasheet's tables from the default sign-off run (make signoff)
.PHONY: datasheet
datasheet:
	$(PYTHON) -m weavelock.datasheet build/signoff/weavelock/report.json

# the README's results table from doc/results/signoff.csv, the hand runs' record and
# doc/model/noise_supply.csv; readme-results-save first copies a sign-off run's figures into that record
# (RUN, the run's folder; RUN_COMMAND, as the table names it; RUN_TEXT, where and how it ran)
RUN ?= build/signoff/weavelock
RUN_COMMAND ?= make signoff
RUN_TEXT ?= a run of make signoff
.PHONY: readme-results readme-results-save
readme-results:
	$(PYTHON) -m weavelock.results

readme-results-save:
	$(PYTHON) -m weavelock.results save $(RUN) --command "$(RUN_COMMAND)" --run "$(RUN_TEXT)"

# the logic through the stock ORFS flow by hand, in build/flow, then its layout plot
.PHONY: flow layout-plot
flow:
	$(PYTHON) -m weavelock.benches.flow

# PYTHON_EXE is the flow's own Python, the one with the klayout module
layout-plot:
	@test -n "$$PYTHON_EXE" || { echo "layout-plot: PYTHON_EXE is not set; it must name the Python with the klayout module" >&2; exit 1; }
	"$$PYTHON_EXE" flow/plot_layout.py

# .ci/run on a clean clone of REV with an empty HOME, its CPU time by bench, corner and fault in
# doc/margins/cpu-NAME.csv. Process accounting needs root and accton (Debian's acct package).
# CORES (such as 0,1) pins the run with taskset.
REV ?= HEAD
.PHONY: ci-cpu cpu-table
ci-cpu:
	$(PYTHON) -m weavelock.cputime measure $(REV) $(NAME) $(if $(CORES),--cores $(CORES))

# the table of two such runs on one machine in doc/margins.rst, against the CPU budget through SLOWER,
# the run of the BEFORE benches on the slower machine
cpu-table:
	$(PYTHON) -m weavelock.cputime table doc/margins/cpu-$(BEFORE).csv doc/margins/cpu-$(AFTER).csv \
	    doc/margins/cpu-$(SLOWER).csv

check: requirements
	$(MAKE) build test behavioural signoff

clean:
	rm -rf build runs
