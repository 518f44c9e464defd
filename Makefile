# Bacrys build, tests and sign-off

PYTHON := /usr/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all measure tables test unit signoff pending run clean logic-bench loop-fine crossings

all: measure model

# measurement program
measure:
	$(MAKE) -C measure

# sizing tables, written to build/tables
tables:
	@mkdir -p build/tables
	@set -e; for script in benches/tables/*.py; do \
	  echo "tables: running $$script"; $(PYTHON) $$script; done

# unit tests of the product code: measurement program, loop model, logic
unit: measure model
	$(MAKE) -C measure test
	$(MAKE) -C model test
	$(MAKE) -C rtl lint synth check

# every configuration, whole
signoff: measure model
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff: running $$config"; signoff run $$config; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit signoff pending

# logic bench for signoff: reset test in Icarus, then the bench on the loop model with the
# filter taken from its cell at tt
logic-bench: model
	@$(MAKE) -s -C rtl reset_unknowns
	@mkdir -p build/work/logic
	@$(PYTHON) benches/logic_params.py build/work/logic/nominal.params
	@$(MAKE) -s -C model logic PARAMS=$(CURDIR)/build/work/logic/nominal.params

# locked loop at tt, with its figures
run: measure model
	signoff sim signoff/bacrys.toml loop --corner tt

# the loop bench at tt with its ten-cycle runs at 200 steps an oscillator cycle, outside CI
loop-fine: measure model
	TEN_CYCLE_STEPS=200 RUN=loop_fine_tt CORNER=tt $(PYTHON) benches/loop.py loop

# each block's shortest bench at the corner crossings, outside CI
crossings: measure model
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build

# loop model around the Verilated logic, its tests, and one whole lock timed
.PHONY: model model-test benchmark

model:
	$(MAKE) -C model

model-test:
	$(MAKE) -C model test

benchmark:
	$(MAKE) -C model benchmark
