# Eight-phase strobe PLL

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PYTHONDONTWRITEBYTECODE := 1
SHELL := /bin/bash

.PHONY: signoff test unit plots clean loop-whole settle block build layout

# sign-off and its table of results
signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@cat build/signoff/pll/spec/table.md 2>/dev/null || true

# drawn blocks, written under build/
build: layout

layout:
	$(PYTHON_EXE) layout/ring.py build/layout/ring.gds

# unit tests, then the whole sign-off, then the open items
test: build unit signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

# plots committed under doc/
PLOT_RUN ?= the slow corner's jitter run of the last make signoff, extracted ring

plots:
	$(PYTHON) tools/plots.py
	$(PYTHON) tools/cold_start_plot.py
	$(PYTHON) tools/phase_noise_plot.py --run build/signoff/pll/spec/jitter/slow --title "$(PLOT_RUN)"
	$(PYTHON_EXE) tools/ring_layout_plot.py

clean:
	rm -rf build

# Runs outside CI go through signoff sim on runs/long.toml, one corner and one core at a time.
# Each record in doc/runs/ keeps the bench's own log under the command that wrote it.
LONG := runs/long.toml
CORNER ?= slow

# whole transistor loop at the typical corner, 4.5 us after closing (hours of CPU)
loop-whole:
	@mkdir -p build
	@echo "# written by make loop-whole (signoff sim $(LONG) loop_whole --corner typical -j 1), schematic, typical corner" > doc/runs/loop-whole.txt
	signoff sim $(LONG) loop_whole --corner typical -j 1 | tee build/loop-whole.txt; \
	status=$${PIPESTATUS[0]}; \
	cat build/signoff/long.sim.loop_whole/spec/loop_whole/typical/command.log >> doc/runs/loop-whole.txt; \
	cat build/loop-whole.txt >> doc/runs/loop-whole.txt; exit $$status

# VREG settling after the largest band steps on the loaded oscillator, at one corner
settle:
	@mkdir -p build
	@echo "# written by make settle CORNER=$(CORNER) (signoff sim $(LONG) settle --corner $(CORNER) -j 1), schematic" > doc/runs/settle-$(CORNER).txt
	signoff sim $(LONG) settle --corner $(CORNER) -j 1 | tee build/settle-$(CORNER).txt; \
	status=$${PIPESTATUS[0]}; \
	cat build/signoff/long.sim.settle/spec/settle/$(CORNER)/command.log >> doc/runs/settle-$(CORNER).txt; \
	cat build/settle-$(CORNER).txt >> doc/runs/settle-$(CORNER).txt; exit $$status

# one block bench at one corner, for example make block BENCH=ring_tune CORNER=slow
block:
	@test -n "$(BENCH)" || { echo "name a bench: make block BENCH=ring_tune"; exit 1; }
	signoff sim $(LONG) $(BENCH) --corner $(CORNER) -j 1
	@grep -h " = " build/signoff/long.sim.$(BENCH)/spec/$(BENCH)/$(CORNER)/run.log

# Each block's shortest bench once at the crossings of the specification's ranges, records in doc/runs/crossings/.
# make -j2 crossings runs two at a time. The table is written even when a run stops, and the target then fails.
CROSSING_BENCHES := ring_phase buffer_duty regulator_static pfd_transfer charge_pump_dc loop_filter_ac \
  divider_count divider_need lock_window
CROSSING_POINTS := typical slow-cold fast-hot-low slow-bcs fast-wcs
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach point,$(CROSSING_POINTS),crossing.$(bench).$(point)))

.PHONY: crossings $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)
	$(PYTHON) tools/crossings.py table

$(CROSSING_RUNS): crossing.%: layout
	$(PYTHON) tools/crossings.py run $*
