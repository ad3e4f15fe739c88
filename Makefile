# Eight-phase strobe PLL

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: signoff test unit plots clean loop-whole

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
loop-whole:
	LOOP_WHOLE_US=4.5 signoff sim signoff/pll.toml loop --corner typical | tee doc/runs/loop-whole.txt
