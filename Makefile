# Haclamp build and checks

CONFIG := signoff/haclamp.toml
CORNER ?= typical
PYTHON ?= python3
LAYOUT_PYTHON ?= python3

.PHONY: sim test layout signoff check pending crossings clean

# run the main bench at one corner
sim:
	signoff sim $(CONFIG) vdd_pulse --corner $(CORNER) --samples 0

# measurement unit tests
test:
	$(PYTHON) -m pytest -q tests

# GDS of every leaf block and the whole cell
layout:
	$(LAYOUT_PYTHON) layout/draw.py --out build/gds

# whole sign-off on every configuration
signoff: layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# every bench at the crossings outside CI, into crossings/results.md
crossings:
	$(PYTHON) crossings/run.py

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
