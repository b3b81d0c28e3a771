# ashen-duet build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := macro/ashen_duet.spice benches/pattern.sp benches/read.sp benches/write.sp \
             benches/power.sp benches/leakage.sp benches/no_options.sp benches/sleep.sp \
             benches/macro_read.sp

.PHONY: all setup generate regenerate tables layout layout_plots m1_wide_space test sim signoff check crossings clean

all: generate

# Python packages that the generators, the layout script and the tests import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy gdstk klayout

generate:
	$(PYTHON) tools/gen_macro.py
	$(PYTHON) tools/benchgen.py

# generated files are committed, so a fresh build must reproduce them exactly
regenerate: generate
	git diff --exit-code -- $(GENERATED)

tables:
	$(PYTHON) tools/tables.py

# every block script, then the macro that places them and its LEF abstract, written by Magic
BLOCK_LAYOUTS := $(filter-out layout/sheet.py layout/plot.py layout/macro.py,$(wildcard layout/*.py))

layout:
	@for script in $(BLOCK_LAYOUTS); do $(PYTHON) $$script || exit 1; done
	$(PYTHON) layout/macro.py
	tools/write_lef.sh ashen_duet

# the kit's rule M1.e on every drawn block and the macro: its KLayout deck, as signoff runs it, does not report it
DRAWN_GDS := $(patsubst layout/%.py,build/gds/%.gds,$(BLOCK_LAYOUTS)) build/gds/ashen_duet.gds

m1_wide_space: layout
	$(PYTHON) tools/m1_wide_space.py $(DRAWN_GDS)

# pictures of the word pair and the whole macro for doc/, from the GDS
layout_plots: layout
	$(PYTHON_EXE) layout/plot.py --gds build/gds/wordpair.gds --out doc/wordpair.png
	$(PYTHON_EXE) layout/plot.py --gds build/gds/ashen_duet.gds --out doc/macro.png --width 1000

test:
	$(PYTHON) -m pytest -q tests

sim: generate layout
	signoff sim signoff/ashen_duet.toml pattern --corner tt

# The configurations run side by side, since the long one (ashen_duet) would otherwise hold up the rest;
# each one's output is printed whole once all have ended.
signoff: generate layout
	@mkdir -p build/runs; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/runs/$$name.log 2>&1; echo $$? > build/runs/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/runs/$$name.log; \
	  [ "$$(cat build/runs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

check: regenerate test m1_wide_space signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# each block's shortest bench at the range crossings that no corner covers, outside CI
CROSSING_BENCHES ?= hold wm strobe read write
CROSSINGS := ss:temp=-40:vdd=1.32 ss:temp=105:vdd=1.08 ff:temp=105:vdd=1.08 ff:temp=-40:vdd=1.32

crossings: generate
	@mkdir -p build/crossings
	@for point in $(CROSSINGS); do \
	  corner=$${point%%:*}; rest=$${point#*:}; temp=$${rest%%:*}; vdd=$${rest#*:}; \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim signoff/ashen_duet.toml $$bench --corner $$corner --at $$temp --at $$vdd --samples 0 -j 1 \
	      --out build/crossings/$$bench-$$corner-$${temp#temp=}-$${vdd#vdd=} | grep "^$$bench " || echo "$$bench $$corner $$temp $$vdd: no figures"; \
	  done; \
	done | tee build/crossings/summary.txt

# March C- sequencer and model standby benches in Icarus; a missing figure line fails the target
.PHONY: march reset sleep_model
march: LOGIC_BENCH = benches/march_tb.sv benches/faulty_memory.sv rtl/march_c.sv
march: LOGIC_FIGURES = failures reads_checked faults_planted faults_caught
reset: LOGIC_BENCH = benches/reset_tb.sv rtl/march_c.sv
reset: LOGIC_FIGURES = unknown_outputs
sleep_model: LOGIC_BENCH = benches/sleep_model_tb.sv
sleep_model: LOGIC_FIGURES = sleep_model_errors sleep_model_checks
march reset sleep_model:
	@mkdir -p build/logic
	@iverilog -g2012 -o build/logic/$@.vvp $(LOGIC_BENCH) model/ashen_duet_model.sv
	@vvp -N build/logic/$@.vvp > build/logic/$@.log; status=$$?; cat build/logic/$@.log; exit $$status
	@for figure in $(LOGIC_FIGURES); do \
	  grep -q "^$$figure = [0-9][0-9]*$$" build/logic/$@.log || { echo "$@: no $$figure line" >&2; exit 1; }; \
	done

# March C- sequencer through the stock ORFS flow, timed at slow and fast
.PHONY: flow
flow:
	@bash flow/run_flow.sh

# datasheet plots in doc/plots from a whole run's folder, outside CI (needs matplotlib)
.PHONY: plots
PLOT_RUN ?= build/signoff/ashen_duet
PLOT_OUT ?= doc/plots
plots:
	$(PYTHON) tools/plots.py $(PLOT_RUN) --out $(PLOT_OUT)

clean:
	rm -rf build
