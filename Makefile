# Bacrys build, tests and sign-off

PYTHON := /usr/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all measure tables test unit signoff pending run clean logic-bench loop-fine loop-sweep count-sweep crossings study-ideal-branch study-divider gds extracted layout-plot plots tuning-plot lock-plot noise-plot flow

all: measure model

# the oscillator core's layout: the kit's PCells through the klayout module of $(PYTHON_EXE),
# placed and wired with gdstk from PyPI in a virtual environment under build/
LAYOUT_PYTHON := build/venv/bin/python
$(LAYOUT_PYTHON):
	$${PYTHON_EXE:-/opt/eda/bin/python3} -m venv --system-site-packages build/venv
	build/venv/bin/pip install -q gdstk==1.0.2

gds: $(LAYOUT_PYTHON)
	$(LAYOUT_PYTHON) layout/vco_core.py

# Magic's extraction of the core through signoff, then its fingers joined into the schematic's units
extracted: gds
	signoff extract -D joined= signoff/vco_core.toml vco_core
	@mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py build/extracted/vco_core.spice cells/vco_core.spice build/merged/vco_core.spice

# the layout plot in doc/, from the built GDS
layout-plot: gds
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/plot.py build/gds/vco_core.gds doc/vco_core_layout.png

# plots in doc/: the layout, both bands' tuning curves from a vco bench run at tt with the tank
# fit, a lock from reset in the loop model, and the phase noise by source at ss; matplotlib from
# PyPI in the same environment
PLOT_STAMP := build/venv/.matplotlib
$(PLOT_STAMP): $(LAYOUT_PYTHON)
	build/venv/bin/pip install -q matplotlib==3.9.2
	touch $@

plots: layout-plot tuning-plot lock-plot noise-plot

tuning-plot: $(PLOT_STAMP) measure model extracted
	$(LAYOUT_PYTHON) doc/plots/tuning.py

lock-plot: $(PLOT_STAMP) model
	$(LAYOUT_PYTHON) doc/plots/lock.py

# phase noise by source from a noise bench run at ss, drawn with ImageMagick's magick
noise-plot: measure extracted
	$(PYTHON) doc/plots/phase_noise.py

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

# every configuration, whole, side by side (the core's is short); each one's output after both end
# signoff counts each bench point as one core and runs as many points at once as it has cores, and
# gives each planted fault's copy an equal share of them. With the 8 cores, the clock-gate fault's
# ten gate samples ran two at a time for 20 minutes on an otherwise idle machine, and the loop
# points waited 13 to 21 minutes behind the oscillator and divider benches. Twelve lets the loop
# points start with the first benches and the fault run four samples at a time; the loop,
# inj, noise and divider points already run two to four ngspice processes each, so the 8 cores
# stay full either way. Twelve points at three processes each would hold about 15 GB, at the 0.42 GB
# an ngspice process held here, of the machine's 23 GB.
SIGNOFF_JOBS := 12
signoff: measure model extracted
	@mkdir -p build/logs; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "signoff: running $$config"; \
	  (signoff run -j $(SIGNOFF_JOBS) $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.rc) & \
	done; wait; status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "signoff: $$config"; cat build/logs/signoff-$$name.log; \
	  test "$$(cat build/logs/signoff-$$name.rc 2>/dev/null)" = 0 || status=1; done; exit $$status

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
run: measure model extracted
	signoff sim signoff/bacrys.toml loop --corner tt

# the loop bench at tt with its ten-cycle runs at 200 steps an oscillator cycle, outside CI
loop-fine: measure model extracted
	TEN_CYCLE_STEPS=200 RUN=loop_fine_tt CORNER=tt $(PYTHON) benches/loop.py

# the loop bench at tt over the reference range, outside CI, its table in doc/loop_sweep.md
loop-sweep: measure model extracted
	$(PYTHON) benches/loop_sweep.py

# the count bench's full sweep of both bands at the corners and crossings, without mismatch and with
# three mismatch seeds, outside CI, its table in doc/divider_count.md
count-sweep: measure extracted
	$(PYTHON) benches/count_sweep.py

# each block's shortest bench at the corner crossings, outside CI
crossings: measure model extracted
	$(PYTHON) benches/crossings.py

# the ideal-branch hold study at ss, outside CI, its record in doc/ideal_branch_study.md: the extracted
# core of the old commit (built under build/study) and the working tree's; CORE=old or CORE=new runs one, and
# CORE=lock VCTL=V runs the working tree's core at that V_Ctrl
CORE ?= both
study-ideal-branch: measure extracted $(LAYOUT_PYTHON)
	CORE=$(CORE) $(PYTHON) benches/ideal_branch.py

# the divide-by-2 latch study, outside CI, its record in doc/divider_study.md: the hold loop's gain at
# balance and the lowest sine drive it divides, before and after its present sizing
study-divider: measure
	$(PYTHON) benches/divider_study.py

# the control logic through the stock OpenROAD flow and the kit's DRC deck, in build/flow
flow:
	$(PYTHON) flow/flow.py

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
