# thrush-ring build and test targets

IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout layout-plot staircase crossed mismatch linearity test test-logic test-scripts signoff plots

all: rtl

rtl: build/rtl/correction_cosim.vvp

build/rtl/correction_cosim.vvp: rtl/correction_cosim.sv rtl/correction.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# stage 1 layout and its picture for the design note
layout: build/layout/stage1.gds

build/layout/stage1.gds: layout/stage1.py
	$(PYTHON) layout/stage1.py

layout-plot: layout
	$(KLAYOUT) -zz -r scripts/layout_plot.py

# short benches once at every crossed corner, recorded in doc/crossed.rst (outside CI)
CROSSINGS = $(shell $(PYTHON) -c "import tomllib; print(','.join(corner['name'] for corner in tomllib.load(open('signoff/crossed.toml', 'rb'))['corner']))")
CROSSED_BENCHES = staircase stage settling stability clock_check bootstrap_check strongarm_timing

crossed: rtl layout
	@# the sim exits non-zero when a crossing misses; the record keeps the misses
	-$(SIGNOFF) sim signoff/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossed -j 6
	$(PYTHON) scripts/crossed_record.py --run build/crossed

# stage deck, settling and stability under mismatch, 50 seeds each, recorded in doc/mismatch.rst
# (outside CI)
mismatch: rtl layout
	@# the sim exits non-zero when a seed misses; the record keeps the misses
	-$(SIGNOFF) sim scripts/mismatch.toml stage settling stability --out build/mismatch -j 6
	$(PYTHON) scripts/mismatch_record.py --run build/mismatch \
		--made-by "the run of make mismatch of $$(date +%Y-%m-%d) on commit $$(git rev-parse --short HEAD)"

# model linearity and spectra at the four corners, recorded in doc/linearity.rst (outside CI)
CORNERS = tt,ss_hot,ss_cold,ff_cold

linearity: rtl layout
	@# the sim exits non-zero when a corner misses; the record keeps the misses
	-$(SIGNOFF) sim signoff/thrush_ring.toml model --corner $(CORNERS) --out build/model-corners -j 4
	$(PYTHON) scripts/linearity.py --runs build/model-corners/spec/model --corners $(CORNERS) \
		--run "make linearity of $$(date +%Y-%m-%d) on commit $$(git rev-parse --short HEAD)"

# converter staircase at the typical corner
staircase: rtl
	$(SIGNOFF) sim signoff/thrush_ring.toml staircase --corner tt

# everything that CI runs
test: test-scripts test-logic signoff

test-logic:
	$(PYTHON) benches/logic.py

test-scripts:
	$(PYTHON) -m unittest discover -s tests -v

signoff: rtl layout
	@# run the configurations side by side: the converter on eight jobs, the crossed corners on
	@# two, since their two staircases alone take about half an hour, and stage 1 on one
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		jobs=1; [ "$$name" = thrush_ring ] && jobs=8; [ "$$name" = crossed ] && jobs=2; \
		( $(SIGNOFF) run $$config -j $$jobs > build/logs/$$name.log 2>&1; \
		  echo $$? > build/logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# datasheet plots from the last signoff run (needs matplotlib)
plots:
	$(PYTHON) scripts/plots.py build/signoff/thrush_ring doc/plots
