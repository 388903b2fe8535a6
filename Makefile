# Haclamp build and checks

CONFIG := signoff/haclamp.toml
VARIANTS := base wide esd
CORNER ?= typical
PYTHON ?= python3
LAYOUT_PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
LOGIC_BUILD := build/logic

.PHONY: sim test layout model hbm flow ring signoff check pending crossings clean selftest-bench selftest-reset selftest-cosim-build

# run the main bench at one corner
sim: layout
	signoff sim $(CONFIG) vdd_pulse --corner $(CORNER) --samples 0

# measurement unit tests
test:
	$(PYTHON) -m pytest -q tests

# GDS of every leaf block and the whole cell, for each pad ring variant
# Magic cannot extract the kit's ESD diodes, so the esd variant's whole cell and diode block
# get their own netlists: Magic's extraction of the wiring, through signoff extract, and the
# ESD diodes that the kit's LVS deck finds.
layout:
	for variant in $(VARIANTS); do \
	  $(LAYOUT_PYTHON) layout/draw.py --variant $$variant --out build/gds/$$variant || exit 1; \
	done
ifneq ($(filter esd,$(VARIANTS)),)
	$(PYTHON) layout/extract_own.py build/gds/esd/haclamp.gds --cell haclamp --out build/gds/esd/haclamp_extracted.spice \
	  --schematic cells/haclamp.spice cells/pads_esd.spice cells/pad_diodes_esd.spice cells/tgate.spice \
	  cells/detector.spice cells/driver.spice cells/clamp.spice cells/level_up.spice cells/level_down.spice
	$(PYTHON) layout/extract_own.py build/gds/esd/pad_diodes_esd.gds --cell pad_diodes_esd \
	  --schematic cells/pad_diodes_esd.spice --out build/gds/esd/pad_diodes_esd_extracted.spice
endif

# Verilog-A clamp model for the clamp_model bench
model: build/model/clamp.osdi build/model/clamp.va.sha256

build/model/clamp.osdi build/model/clamp.va.sha256 &: model/clamp.va
	mkdir -p build/model
	openvaf model/clamp.va -o build/model/clamp.osdi
	sha256sum model/clamp.va | cut -d ' ' -f 1 > build/model/clamp.va.sha256

# HBM sweep on the clamp model at every corner and both rise times, into model/hbm_results.md
# and doc/hbm.png (HBM_OPTIONS=--schematic extracts the model from the schematic leaves)
HBM_OPTIONS ?=
hbm: layout model
	$(PYTHON) model/hbm_sweep.py $(HBM_OPTIONS)

# self-test controller through the stock flow, timed at slow and fast
flow:
	$(PYTHON) flow/run.py

# base variant's views, drawn alone when make layout has not run
RING_VIEWS := build/gds/base/haclamp.lef build/gds/base/haclamp.gds build/gds/base/haclamp.v

$(RING_VIEWS) &: $(wildcard layout/*.py)
	$(LAYOUT_PYTHON) layout/draw.py --variant base --out build/gds/base

# two Haclamp cells in the stock flow's pad ring, through pad placement, with the ring check
ring: $(RING_VIEWS)
	$(PYTHON) flow/ring.py

# whole sign-off on every configuration, the whole cell once for each variant
# The runs go side by side and each prints its log once done, because one after another they
# took 32 minutes. Each takes a share of the cores by its weight, rounded up: the esd whole cell
# and the models run took about half as long again as base or wide, and blocks a tenth.
signoff: layout model selftest-cosim-build
	@mkdir -p build/logs; runs=""; \
	weight() { case $$1 in signoff/blocks.toml:-) echo 1;; signoff/haclamp.toml:-|*:esd) echo 3;; *) echo 2;; esac; }; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  variants="-"; [ $$config = signoff/haclamp_cell.toml ] && variants="$(VARIANTS)"; \
	  for variant in $$variants; do runs="$$runs $$config:$$variant"; done; \
	done; \
	total=0; for run in $$runs; do total=$$(( total + $$(weight $$run) )); done; \
	for run in $$runs; do \
	  config=$${run%%:*}; variant=$${run##*:}; \
	  cores=$$(( ($$(nproc) * $$(weight $$run) + total - 1) / total )); \
	  option=""; [ $$variant = - ] || option="-D variant=$$variant"; \
	  [ $$variant = esd ] && option="$$option -D extracted=build/gds/esd/haclamp_extracted.spice"; \
	  log=build/logs/$$(basename $$config .toml)-$$variant.log; \
	  echo "signoff run $$config $$option -j $$cores, log in $$log"; \
	  ( signoff run $$config $$option -j $$cores > $$log 2>&1; echo $$? > $$log.status ) & \
	done; wait; \
	status=0; for run in $$runs; do \
	  config=$${run%%:*}; variant=$${run##*:}; \
	  log=build/logs/$$(basename $$config .toml)-$$variant.log; \
	  cat $$log; [ "$$(cat $$log.status)" = 0 ] || status=1; \
	done; exit $$status

# self-test controller against the pad model
selftest-bench:
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -o $(LOGIC_BUILD)/selftest_bench.vvp tb/selftest_bench.sv tb/pad_model.sv rtl/selftest.sv
	$(VVP) -n -l $(LOGIC_BUILD)/selftest_bench.log $(LOGIC_BUILD)/selftest_bench.vvp
	@grep -q '^failures = [0-9][0-9]*$$' $(LOGIC_BUILD)/selftest_bench.log || { echo "selftest-bench: no failures line"; exit 1; }

# self-test controller reset in Icarus
selftest-reset:
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -o $(LOGIC_BUILD)/selftest_reset.vvp tb/selftest_reset.sv rtl/selftest.sv
	$(VVP) -n -l $(LOGIC_BUILD)/selftest_reset.log $(LOGIC_BUILD)/selftest_reset.vvp
	@grep -q '^unknown_outputs = [0-9][0-9]*$$' $(LOGIC_BUILD)/selftest_reset.log || { echo "selftest-reset: no unknown_outputs line"; exit 1; }

# self-test controller compiled for ngspice's d_cosim
selftest-cosim-build:
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s selftest -o $(LOGIC_BUILD)/selftest_cosim rtl/selftest.sv

# every bench at the crossings outside CI, into crossings/results.md
crossings:
	$(PYTHON) crossings/run.py

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff ring pending

clean:
	rm -rf build
