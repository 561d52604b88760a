PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include rtl/logic.mk

.PHONY: all generated sim test pytest signoff study write-margin periphery-standby
all: logic generated

# GENERATED NETLISTS AND DECKS
generated:
	$(PYTHON) cells/gen_levels.py
	$(PYTHON) benches/host.py
	git diff --exit-code -- cells/column.spice cells/pirstandbyram.spice cells/row_decoder.spice benches/pattern.sp benches/read.sp benches/power.sp \
		|| (echo "generated files differ from their generators"; exit 1)

sim: all
	$(SIGNOFF) sim signoff/pirstandbyram.toml pattern --corner tt

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

study:
	mkdir -p runs
	$(PYTHON) tools/switch_study.py --jobs 4 --weak-p 0.3,0.4 0.15,1 --main-n 1.5,0.13 1,0.13 --out runs/switch_study.csv

write-margin: all
	mkdir -p runs
	$(SIGNOFF) sim signoff/pirstandbyram.toml write_margin --corner sf_cold --samples 100 -j 2 --out build/sim/write_margin \
		| tee runs/write_margin.txt

periphery-standby: all
	mkdir -p runs
	$(PYTHON) tools/periphery_standby.py --corners tt ff_hot > runs/periphery_standby.csv
