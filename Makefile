# Eight-phase strobe PLL

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: signoff test unit plots clean loop-whole settle block

# sign-off and its table of results
signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@cat build/signoff/pll/spec/table.md 2>/dev/null || true

# unit tests, then the whole sign-off, then the open items
test: unit signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

# plots committed under doc/
plots:
	$(PYTHON) tools/plots.py

clean:
	rm -rf build

# whole transistor loop at the typical corner, 4.5 us after closing (hours of CPU)
WHOLE := build/loop-whole
loop-whole:
	$(PYTHON) tools/hand_inputs.py typical $(WHOLE)
	echo "# written by make loop-whole (benches/loop.py), schematic, typical corner" > doc/runs/loop-whole.txt
	SIGNOFF_HEADER=$(WHOLE)/header.spice SIGNOFF_NETLIST=$(WHOLE)/cells.spice SIGNOFF_DIR=$(CURDIR)/$(WHOLE) \
	SIGNOFF_CORNER=typical LOOP_WHOLE_US=4.5 $(PYTHON) benches/loop.py >> doc/runs/loop-whole.txt; \
	status=$$?; cat doc/runs/loop-whole.txt; exit $$status

# VREG settling after the largest band steps, regulator and ring, at one corner
CORNER ?= slow
settle:
	$(PYTHON) tools/hand_inputs.py $(CORNER) build/settle-$(CORNER)
	echo "# written by make settle CORNER=$(CORNER) (benches/settle.py), schematic" > doc/runs/settle-$(CORNER).txt
	SIGNOFF_HEADER=build/settle-$(CORNER)/header.spice SIGNOFF_NETLIST=build/settle-$(CORNER)/cells.spice \
	SIGNOFF_DIR=build/settle-$(CORNER) SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/settle.py >> doc/runs/settle-$(CORNER).txt; \
	status=$$?; cat doc/runs/settle-$(CORNER).txt; exit $$status

# one block bench at one corner, for example make block BENCH=ring_tune CORNER=slow
block:
	@test -n "$(BENCH)" || { echo "name a bench: make block BENCH=ring_tune"; exit 1; }
	$(PYTHON) tools/hand_inputs.py $(CORNER) build/blocks/$(BENCH)-$(CORNER) --block
	cd build/blocks/$(BENCH)-$(CORNER) && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/$(BENCH).sp
