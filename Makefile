PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include rtl/logic.mk

.PHONY: all generated sim test pytest signoff study write-margin periphery-standby power-blocks dr8 crossings hold-sweep model-sweep accuracy datasheet switch-driver
all: logic generated

# GENERATED NETLISTS AND DECKS
generated:
	$(PYTHON) cells/gen_levels.py
	$(PYTHON) benches/host.py
	git diff --exit-code -- cells/column.spice cells/pirstandbyram.spice cells/row_decoder.spice benches/pattern.sp benches/power.sp benches/accuracy.sp benches/accuracy_fine.sp \
		benches/pattern_vectors.sp benches/power_vectors.sp benches/accuracy_vectors.sp benches/sense_deck.sp \
		|| (echo "generated files differ from their generators"; exit 1)

sim: all
	$(SIGNOFF) sim signoff/pirstandbyram.toml pattern --corner tt

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all layout rules
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# SWITCH STUDY, THREE ATTEMPTS AT THE STANDBY STRETCH
study:
	mkdir -p runs
	$(PYTHON) tools/switch_study.py --corners ff_hot --jobs 4 --main-p 2,0.4 2,0.8 2,1.5 1,0.4 \
		--main-n 1.5,0.13 0.8,0.13 1.5,1 1.5,2 --weak-p 0.3,0.4 0.15,1 --out runs/switch_study_1.csv
	$(PYTHON) tools/switch_study.py --corners ff_hot --jobs 4 --main-p 2,0.4 4,0.8 7.5,1.5 --main-n 1.5,0.13 0.8,0.13 \
		--weak-p 0.15,1 0.15,2 --weak-n 0.15,0.13 0.15,1 0.15,2 --out runs/switch_study_2.csv
	$(PYTHON) tools/switch_study.py --jobs 4 --weak-p 0.3,0.4 0.15,2 0.15,4 --out runs/switch_study_3.csv

write-margin: all
	mkdir -p runs
	$(SIGNOFF) sim signoff/pirstandbyram.toml write_margin --corner sf_cold --samples 100 -j 2 --out build/sim/write_margin \
		| tee runs/write_margin.txt

periphery-standby: all
	mkdir -p runs
	$(PYTHON) tools/periphery_standby.py --corners tt ff_hot > runs/periphery_standby.csv

# ACTIVE POWER BLOCK BY BLOCK
power-blocks: all layout
	mkdir -p runs
	$(PYTHON) tools/power_blocks.py --corner tt --out runs/power_blocks.csv

# LAYOUT OF THE COLUMN
COLUMN_GDS := build/layout/column.gds

.PHONY: layout
# The kit's PCell library writes its preprocessed modules under a fixed name in TMPDIR, so two
# layout builds at once (planted faults) each get their own.
layout:
	@scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON) layout/column.py --out $(COLUMN_GDS); \
		status=$$?; rm -rf $$scratch; exit $$status

# KIT RULES MEASURED BY OUR OWN SCRIPT (LU.b AND WIDE-METAL SPACING)
.PHONY: rules
rules: layout
	$(PYTHON) layout/rules.py $(COLUMN_GDS) --top column

# RECORDED RUNS OUTSIDE CI
dr8: all layout
	mkdir -p runs
	$(PYTHON) tools/dr8.py --corner ff_hot | tee runs/dr8_last.txt

crossings: all layout
	mkdir -p runs
	tools/crossings.sh | tee runs/crossings.txt

# SWITCH GATE DRIVER ALONE, ITS STANDBY CURRENT AND EDGES AT EVERY CORNER
# The driver's deck holds no generated netlist, so the target needs no other.
switch-driver:
	mkdir -p runs
	$(PYTHON) tools/switch_driver.py --jobs 2 > runs/switch_driver.txt.partial
	mv runs/switch_driver.txt.partial runs/switch_driver.txt

# HOLD SNM AGAINST CELL VOLTAGE, FOR THE HOLD FAILURE MODEL
# A cell that loses its data at a low voltage fails its run, so the status of signoff sim is not
# used; tools/hold_sweep.py counts those runs and fails on any other.
HOLD_SWEEP_CORNERS := tt ss_cold fs_hot
hold-sweep: all layout
	mkdir -p runs
	for corner in $(HOLD_SWEEP_CORNERS); do \
		$(SIGNOFF) sim signoff/pirstandbyram.toml hold_at --corner $$corner --samples 30 \
			--at vcell=0.2,0.3,0.4,0.5,0.6,0.7,0.8 -j 2 --out build/sim/hold_sweep_$$corner; \
	done
	$(PYTHON) tools/hold_sweep.py $(foreach corner,$(HOLD_SWEEP_CORNERS),build/sim/hold_sweep_$(corner)/spec) > runs/hold_sweep.csv

# MODEL AT EVERY CORNER AND THREE TEMPERATURES
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
model-sweep: all layout
	mkdir -p runs
	for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim signoff/pirstandbyram.toml model --corner $$corner --at temp=-20,27,85 -j 3 \
			--out build/sim/model_sweep_$$corner || exit 1; \
	done
	$(PYTHON) tools/model_sweep.py $(foreach corner,$(MODEL_CORNERS),build/sim/model_sweep_$(corner)/spec) > runs/model_sweep.csv

# CI'S SIMULATOR TOLERANCE AGAINST A TENFOLD TIGHTER ONE
# The four runs go side by side, so the target takes one core each.
ACCURACY_CORNERS := tt ss_cold
accuracy: all layout
	mkdir -p runs
	mkdir -p build/sim; pids=""; \
	for bench in accuracy accuracy_fine; do \
		for corner in $(ACCURACY_CORNERS); do \
			$(SIGNOFF) sim signoff/pirstandbyram.toml $$bench --corner $$corner --out build/sim/$${bench}_$$corner \
				> build/sim/$${bench}_$$corner.log 2>&1 & pids="$$pids $$!"; \
		done; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	$(PYTHON) tools/accuracy.py --corners $(ACCURACY_CORNERS) \
		--ci $(foreach corner,$(ACCURACY_CORNERS),build/sim/accuracy_$(corner)) \
		--reference $(foreach corner,$(ACCURACY_CORNERS),build/sim/accuracy_fine_$(corner)) > runs/accuracy.csv

# DATASHEET TABLES AND PLOTS FROM THE LAST SIGNOFF RUN
# RUN names that run in the generated tables, for example RUN="the CI run of 5274a1f".
datasheet:
	@test -n "$(RUN)" || { echo "make datasheet RUN=\"...\" names the run that made the figures"; exit 1; }
	$(PYTHON) tools/datasheet_tables.py --run "$(RUN)" > doc/datasheet_results.rst.partial
	$(PYTHON) tools/model_report.py --rst "$(RUN)" > doc/model_results.rst.partial
	mv doc/datasheet_results.rst.partial doc/datasheet_results.rst
	mv doc/model_results.rst.partial doc/model_results.rst
	$(PYTHON) tools/plots.py
