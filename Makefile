# Eight-phase strobe PLL

# Python packages of requirements.txt in a virtual environment of the project's own, made on first use. Its
# python3 comes first on PATH, so the benches that signoff starts run in it too.
VENV := $(abspath build/venv)
export PATH := $(VENV)/bin:$(PATH)
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PYTHONDONTWRITEBYTECODE := 1
SHELL := /bin/bash

.PHONY: venv signoff test unit plots clean loop-whole settle block build layout flow drift supply-ramp supply-step spur-ring datasheet gain-count

$(VENV)/ready: requirements.txt
	@echo "making the Python environment in build/venv"
	test -x $(VENV)/bin/python3 || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	@touch $@

venv: $(VENV)/ready

# sign-off and its table of results, the configurations side by side, each log printed when all have ended
signoff: venv
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/signoff-$$name.log; \
	  [ "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; exit $$status
	@cat build/signoff/pll/spec/table.md 2>/dev/null || true

# drawn blocks, written under build/
build: layout

layout:
	$(PYTHON_EXE) layout/ring.py build/layout/ring.gds

# control logic through the stock OpenROAD flow, under build/flow (the flow bench runs it in CI)
flow:
	$(PYTHON) flow/run.py

# unit tests, then the whole sign-off, then the open items
# The unit tests run beside the sign-off, which takes most of the time, and either failing fails the target. They
# run from the shell, not under make -j, whose job server the flow bench's own make would inherit.
test: build venv
	@rm -f build/unit.status; \
	($(PYTHON) -m pytest -v -p no:cacheprovider tests > build/unit.log 2>&1; echo $$? > build/unit.status) & \
	$(MAKE) --no-print-directory signoff; status=$$?; wait; \
	cat build/unit.log; \
	[ "$$(cat build/unit.status)" = 0 ] || { echo "unit tests failed"; status=1; }; \
	exit $$status
	@echo "open items (signoff/pending):"
	@cat signoff/pending

unit: venv
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

# plots committed under doc/
PLOT_RUN ?= the slow corner's jitter run of the last make signoff, extracted ring

plots:
	$(PYTHON) tools/plots.py
	$(PYTHON) tools/cold_start_plot.py
	$(PYTHON) tools/phase_noise_plot.py --run build/signoff/pll/spec/jitter/slow --title "$(PLOT_RUN)"
	$(PYTHON_EXE) tools/layout_plot.py build/layout/ring.gds doc/ring_layout.png --size 640 1000 --labels --hide-markers
	$(PYTHON_EXE) tools/layout_plot.py build/flow/results/ihp-sg13g2/pll_ctrl/base/6_final.gds doc/flow_layout.png

clean:
	rm -rf build

# Runs outside CI go through signoff sim on runs/long.toml, one corner and one core at a time.
# Each record in doc/runs/ keeps the bench's own log under the command that wrote it, its paths given from the
# project's root.
TO_PROJECT := sed -e 's|$(CURDIR)/||g'
LONG := runs/long.toml
CORNER ?= slow

# whole transistor loop at the typical corner, 4.5 us after closing (hours of CPU)
loop-whole:
	@mkdir -p build
	@echo "# written by make loop-whole (signoff sim $(LONG) loop_whole --corner typical -j 1), schematic, typical corner" > doc/runs/loop-whole.txt
	signoff sim $(LONG) loop_whole --corner typical -j 1 | tee build/loop-whole.txt; \
	status=$${PIPESTATUS[0]}; \
	$(TO_PROJECT) build/signoff/long.sim.loop_whole/spec/loop_whole/typical/command.log >> doc/runs/loop-whole.txt; \
	$(TO_PROJECT) build/loop-whole.txt >> doc/runs/loop-whole.txt; exit $$status

# VREG settling after the largest band steps on the loaded oscillator, at one corner
settle:
	@mkdir -p build
	@echo "# written by make settle CORNER=$(CORNER) (signoff sim $(LONG) settle --corner $(CORNER) -j 1), schematic" > doc/runs/settle-$(CORNER).txt
	signoff sim $(LONG) settle --corner $(CORNER) -j 1 | tee build/settle-$(CORNER).txt; \
	status=$${PIPESTATUS[0]}; \
	$(TO_PROJECT) build/signoff/long.sim.settle/spec/settle/$(CORNER)/command.log >> doc/runs/settle-$(CORNER).txt; \
	$(TO_PROJECT) build/settle-$(CORNER).txt >> doc/runs/settle-$(CORNER).txt; exit $$status

# whole transistor loop in lock with a 10 mV step on VDD, at one corner (about 1.5 hours of CPU)
supply-step: layout
	@mkdir -p build
	@echo "# written by make supply-step CORNER=$(CORNER) at commit $$(git rev-parse --short HEAD) (signoff sim $(LONG) supply_step --corner $(CORNER) -j 1), extracted ring (build/layout/ring.gds, parasitics c), every other block schematic" > doc/runs/supply-step-$(CORNER).txt
	signoff sim $(LONG) supply_step --corner $(CORNER) -j 1 | tee build/supply-step-$(CORNER).txt; \
	status=$${PIPESTATUS[0]}; \
	$(TO_PROJECT) build/signoff/long.sim.supply_step/spec/supply_step/$(CORNER)/command.log >> doc/runs/supply-step-$(CORNER).txt; \
	$(TO_PROJECT) build/supply-step-$(CORNER).txt >> doc/runs/supply-step-$(CORNER).txt; exit $$status

# reference spur at N = 12 with the running ring on VCTRL beside the capacitor-loaded run, at one corner
spur-ring: layout
	@mkdir -p build
	@echo "# written by make spur-ring CORNER=$(CORNER) at commit $$(git rev-parse --short HEAD) (signoff sim $(LONG) spur_ring --corner $(CORNER) -j 1 --out build/spur-ring-$(CORNER)), extracted ring (build/layout/ring.gds, parasitics c), every other block schematic" > doc/runs/spur-running-ring-$(CORNER).txt
	signoff sim $(LONG) spur_ring --corner $(CORNER) -j 1 --out build/spur-ring-$(CORNER) | tee build/spur-ring-$(CORNER).txt; \
	status=$${PIPESTATUS[0]}; \
	$(TO_PROJECT) build/spur-ring-$(CORNER)/spec/spur_ring/$(CORNER)/command.log >> doc/runs/spur-running-ring-$(CORNER).txt; \
	$(TO_PROJECT) build/spur-ring-$(CORNER).txt >> doc/runs/spur-running-ring-$(CORNER).txt; exit $$status

# one block bench at one corner, for example make block BENCH=ring_tune CORNER=slow
block:
	@test -n "$(BENCH)" || { echo "name a bench: make block BENCH=ring_tune"; exit 1; }
	signoff sim $(LONG) $(BENCH) --corner $(CORNER) -j 1
	@grep -h " = " build/signoff/long.sim.$(BENCH)/spec/$(BENCH)/$(CORNER)/run.log

# Drift cases on the model. The drift bench measures the blocks at each point CORNER_TEMP_VDD, kept under
# build/DRIFT/POINT and reused while it is there, then benches/drift.py calibrates the model at the first point
# of each ramp and ramps it to the second without a recalibration. doc/runs/CASE.txt keeps the record.
DRIFT := build/drift
drift_words = $(subst _, ,$(1))
drift_points = $(sort $(subst :, ,$($(1)_RAMPS)))
drift_measure = signoff sim $(LONG) drift --corner $(word 1,$(call drift_words,$(1))) \
  --at temp=$(word 2,$(call drift_words,$(1))) --at vdd=$(word 3,$(call drift_words,$(1))) -j 1 --out $(DRIFT)/$(1)
drift_ramp = python3 benches/drift.py --model $(addprefix $(DRIFT)/,$(subst :, ,$(1))) --ramp-us $(2) \
  --out $(DRIFT)/$(subst :,-to-,$(1))

# make drift: the fast process from 1.26 V and -40 C to 1.14 V and 125 C
drift_RAMPS := fast_-40_1.26:fast_125_1.14
drift_RAMP_US := 200

# make supply-ramp: the typical process at 27 C from each supply end to the other
# A board supply moves over a few hundred microseconds and the loop settles in a few, so 300 us is quasi-static.
supply-ramp_RAMPS := typical_27_1.26:typical_27_1.14 typical_27_1.14:typical_27_1.26
supply-ramp_RAMP_US := 300

$(DRIFT)/%/measured: | layout
	$(call drift_measure,$*)
	@touch $@

.SECONDEXPANSION:
drift supply-ramp: layout $$(foreach point,$$(call drift_points,$$@),$(DRIFT)/$$(point)/measured)
	@{ echo "# written by make $@ at commit $$(git rev-parse --short HEAD)"; \
	  $(foreach point,$(call drift_points,$@),echo "# $(call drift_measure,$(point))";) \
	  $(foreach ramp,$($@_RAMPS),echo "# $(call drift_ramp,$(ramp),$($@_RAMP_US))";) \
	  echo "# block measurements on the extracted ring (build/layout/ring.gds, parasitics c) with every other block on its schematic;"; \
	  echo "# the ramp on the real-number model in Icarus with rtl/pll_ctrl.sv"; } > doc/runs/$@.txt
	@$(foreach point,$(call drift_points,$@),{ echo "## $(point) point, drift bench log"; \
	  $(TO_PROJECT) $(DRIFT)/$(point)/spec/drift/*/command.log; } >> doc/runs/$@.txt;)
	@status=0; \
	$(foreach ramp,$($@_RAMPS),echo "## model ramp from $(subst :, to ,$(ramp))" >> doc/runs/$@.txt; \
	  $(call drift_ramp,$(ramp),$($@_RAMP_US)) | tee $(DRIFT)/$(subst :,-to-,$(ramp)).txt; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; $(TO_PROJECT) $(DRIFT)/$(subst :,-to-,$(ramp)).txt >> doc/runs/$@.txt;) \
	exit $$status

# crossover spread over N for each placement of the gain count, from the model bench's parameter sets, for example
# make gain-count GAIN_PARAMS="build/signoff/pll/spec/model/typical/model.params build/signoff/pll/spec/model/slow/model.params"
GAIN_PARAMS ?= $(wildcard build/signoff/pll/spec/model/*/model.params)

gain-count: venv
	@test -n "$(GAIN_PARAMS)" || { echo "no model parameter sets: run make signoff or name them in GAIN_PARAMS"; exit 1; }
	$(PYTHON) tools/gain_count.py $(GAIN_PARAMS)

# datasheet from a sign-off run's tables, for example make datasheet RUN=build/signoff COMMIT=abc1234
RUN ?= build/signoff
COMMIT ?= $(shell git rev-parse --short HEAD)

datasheet: layout
	$(PYTHON_EXE) tools/datasheet.py --run pll=$(RUN)/pll --run ring=$(RUN)/ring \
	  --command "pll=signoff run signoff/pll.toml" --command "ring=signoff run signoff/ring.toml" \
	  --commit $(COMMIT) --invocation "make datasheet RUN=$(RUN) COMMIT=$(COMMIT)"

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
