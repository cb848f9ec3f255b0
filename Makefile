# ================================================================
# Makefile  benches, tests and plots of towrel
# ================================================================

CONFIG     := signoff/towrel.toml
PRESCALER  := signoff/prescaler.toml
GDS        := build/layout/bddr.gds
CROSSINGS  := signoff/crossings.toml
SIGNOFF    ?= signoff
CORNER     ?= tt
VENV       := .venv
PYTHON_EXE ?= /opt/eda/bin/python3

# benches run "python3 model/...", which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: loop model logic ramp flow bench test pytest signoff signoff-towrel signoff-prescaler crossings plots cases report layout layout-plot clean

# ---------------------------------------------------------------- environment

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------- runs

# main job: the transistor loop at the typical corner, showing each stage's
# line from the run's command.log as the bench writes it, then its figures
LOOP_LOG := build/signoff/towrel.sim.loop/spec/loop/tt/command.log
loop: $(VENV)/ready $(GDS)
	python3 model/follow.py $(LOOP_LOG) -- $(SIGNOFF) sim $(CONFIG) loop --corner tt

# the phase-domain model at one corner, e.g. make model CORNER=slow
model: $(VENV)/ready $(GDS)
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# the reset test and the cases of towrel_ctrl around the committed plants
logic: $(VENV)/ready $(GDS)
	$(SIGNOFF) sim $(CONFIG) logic

# the temperature ramps of towrel_ctrl around the committed plants
ramp: $(VENV)/ready $(GDS)
	$(SIGNOFF) sim $(CONFIG) ramp

# towrel_ctrl through the stock OpenROAD flow, timed at slow and fast
flow: $(VENV)/ready $(GDS)
	$(SIGNOFF) sim $(CONFIG) flow

# one bench at one corner, e.g. make bench BENCH=ring CORNER=slow
bench: $(VENV)/ready $(GDS)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# pytest beside the sign-off runs, which take far longer
test: $(VENV)/ready $(GDS)
	$(MAKE) --no-print-directory -j3 -Otarget pytest signoff-towrel signoff-prescaler

# at the lowest priority, so that beside signoff it takes only idle cores
pytest: $(VENV)/ready
	nice -n 19 python3 -m pytest -q tests

signoff: $(VENV)/ready $(GDS)
	$(MAKE) --no-print-directory -j2 -Otarget signoff-towrel signoff-prescaler

signoff-towrel: $(VENV)/ready $(GDS)
	$(SIGNOFF) run $(CONFIG)

# The drawn prescaler's configuration runs beside towrel's at a lower
# priority, so that it takes the cores that towrel's loop runs leave idle.
signoff-prescaler: $(VENV)/ready $(GDS)
	nice -n 10 $(SIGNOFF) run $(PRESCALER)

# each block's shortest bench at the crossings of the ranges, outside CI
# Every bench runs at both crossings before the target fails, naming each run
# that failed and each row that was not met.
CROSSING_BENCHES := pfd cp lf ldo ring ckgen bddr counters retime divider bias prescaler vwin buffer
CROSSING_CORNERS := cold_slow hot_fast
crossings: $(VENV)/ready $(GDS)
	mkdir -p build/crossings
	@rm -f build/crossings/misses.txt; \
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    log=build/crossings/$$bench.$$corner.txt; \
	    echo "$$bench at $$corner"; \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner > $$log 2>&1; \
	    status=$$?; \
	    cat $$log; \
	    if [ $$status -ne 0 ]; then \
	      echo "crossings: $$bench at $$corner exited $$status" >> build/crossings/misses.txt; \
	    fi; \
	    if ! grep -q '^row ' $$log; then \
	      echo "crossings: $$bench at $$corner printed no row" >> build/crossings/misses.txt; \
	    fi; \
	    grep '^row ' $$log | grep -v '^row [^,]*, met ' \
	      | sed "s|^|crossings: $$bench at $$corner: |" >> build/crossings/misses.txt; \
	  done; \
	done; \
	touch build/crossings/misses.txt; \
	if [ -s build/crossings/misses.txt ]; then \
	  cat build/crossings/misses.txt; exit 1; \
	fi; \
	echo "crossings: every run finished and every row was met"

# plots of doc/ from the last signoff run's folders
plots: $(VENV)/ready
	python3 model/plots.py build/signoff doc

# the logic's and ramps' test plants from the plant bench of this tree at
# each corner, each naming the commit and the digests of the files it read
# (one signoff sim for all three, as each empties its run folder first)
cases: $(VENV)/ready $(GDS)
	$(SIGNOFF) sim signoff/cases.toml plant --corner tt,slow,fast
	python3 model/cases.py build/signoff/cases.sim.plant tests/cases

# the datasheet's results tables from the last signoff run
report: $(VENV)/ready
	python3 model/report.py build/signoff/towrel/spec doc/results.rst

# ---------------------------------------------------------------- layout

# bddr's GDS from its script, under a Python that has klayout
layout: $(GDS)

$(GDS): layout/bddr.py
	mkdir -p $(@D)
	$(PYTHON_EXE) layout/bddr.py $@

# the committed picture of bddr's layout
layout-plot: doc/bddr_layout.png

doc/bddr_layout.png: $(GDS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

clean:
	rm -rf build
