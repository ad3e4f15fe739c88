# Eight-phase strobe PLL

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PYTHONDONTWRITEBYTECODE := 1
SHELL := /bin/bash

.PHONY: signoff test unit plots clean loop-whole settle block build layout flow drift datasheet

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

# control logic through the stock OpenROAD flow, under build/flow (the flow bench runs it in CI)
flow:
	$(PYTHON) flow/run.py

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
	$(PYTHON_EXE) tools/layout_plot.py build/layout/ring.gds doc/ring_layout.png --size 640 1000 --labels --hide-markers
	$(PYTHON_EXE) tools/layout_plot.py build/flow/results/ihp-sg13g2/pll_ctrl/base/6_final.gds doc/flow_layout.png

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

# Calibrated at the fast corner's 1.26 V and -40 C, then ramped on the model to 125 C and 1.14 V without a
# recalibration. Each end's measurement is kept under build/drift and reused while it is there.
DRIFT := build/drift
DRIFT_CALIBRATION := signoff sim $(LONG) drift --corner fast --at temp=-40 --at vdd=1.26 -j 1 --out $(DRIFT)/calibration
DRIFT_END := signoff sim $(LONG) drift --corner fast --at temp=125 --at vdd=1.14 -j 1 --out $(DRIFT)/drift
DRIFT_MODEL := python3 benches/drift.py --model $(DRIFT)/calibration $(DRIFT)/drift --out $(DRIFT)/model

$(DRIFT)/calibration/spec/drift/fast_temp_-40.0_vdd_1.26/model.params:
	$(DRIFT_CALIBRATION)

$(DRIFT)/drift/spec/drift/fast_temp_125.0_vdd_1.14/model.params:
	$(DRIFT_END)

drift: layout $(DRIFT)/calibration/spec/drift/fast_temp_-40.0_vdd_1.26/model.params \
       $(DRIFT)/drift/spec/drift/fast_temp_125.0_vdd_1.14/model.params
	@{ echo "# written by make drift at commit $$(git rev-parse --short HEAD)"; \
	  echo "# $(DRIFT_CALIBRATION)"; \
	  echo "# $(DRIFT_END)"; \
	  echo "# $(DRIFT_MODEL)"; \
	  echo "# block measurements on the extracted ring (build/layout/ring.gds, parasitics c) with every other block on its schematic;"; \
	  echo "# the ramp on the real-number model in Icarus with rtl/pll_ctrl.sv"; } > doc/runs/drift.txt
	@for end in calibration drift; do \
	  echo "## $$end point, drift bench log" >> doc/runs/drift.txt; \
	  cat $(DRIFT)/$$end/spec/drift/*/command.log >> doc/runs/drift.txt; \
	done
	@echo "## model ramp" >> doc/runs/drift.txt
	$(DRIFT_MODEL) | tee $(DRIFT)/model.txt; \
	status=$${PIPESTATUS[0]}; \
	cat $(DRIFT)/model.txt >> doc/runs/drift.txt; exit $$status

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
