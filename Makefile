# ================================================================
# Makefile  benches, tests and plots of towrel
# ================================================================

CONFIG  := signoff/towrel.toml
SIGNOFF ?= signoff
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: loop loop-stand-in bench test pytest signoff plots clean

# main job: the transistor loop at the typical corner
loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# behavioural PFD, pump and oscillator around the transistor filter
loop-stand-in:
	$(SIGNOFF) sim $(CONFIG) loop_stand_in --corner tt

# one block bench at one corner, e.g. make bench BENCH=ring CORNER=slow
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# lock transient plot from the last main job
plots:
	$(PYTHON) model/plot_lock.py build/signoff/towrel.sim.loop/spec/loop/tt/lock.wrdata 1.8 doc/lock_tt.png

clean:
	rm -rf build
