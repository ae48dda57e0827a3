# papyx: build, simulate and sign off.
#   make          the main job: the typical closed transistor loop and its results
#   make test     every test, ending in `signoff run signoff/papyx.toml`
SHELL := /bin/bash
CELLS := vbias vco obuf mmd hm lim pfd cp lf dac cmp lodiv
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CONFIG := signoff/papyx.toml

.PHONY: all setup netlist osdi loop model sim rtl calibrate model-tests plots signoff test clean

all: setup loop plots

# The Python packages that the project imports (model/edges.py, model/plot_lock.py).
setup: build/.python-packages
build/.python-packages: requirements.txt
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/cells/%.sch xschem/sym/*.sym scripts/netlist.tcl xschemrc
	tclsh scripts/netlist.tcl $<

# Compiled Verilog-A (build/osdi) and the Icarus images of the MASH (build/cosim): the sequence
# the loop decks and spur.py read, and the d_cosim image the playback test compares with.
osdi:
	$(MAKE) -C model all

# The whole transistor loop at the typical corner against the model, through signoff's own
# runner (about 35 min of two threads). The job succeeds when the row lock is met; the log
# build/loop_tt.txt keeps every figure, the rows model_vctrl and model_settle included.
loop: netlist osdi calibrate
	@mkdir -p build
	signoff sim $(CONFIG) loop --corner tt | tee build/loop_tt.txt || true
	@grep -q '^row lock, met' build/loop_tt.txt || { echo "make: the row lock is not met at tt"; exit 1; }

# The behavioural loop (the seed of the model) at the typical corner.
model sim: osdi
	$(MAKE) -C model loop CORNER=tt

# The logic: lint, the MASH's unit test, bench rtl, and the calibration tool the model uses.
rtl:
	$(MAKE) -C rtl test

calibrate:
	$(MAKE) -C rtl calibrate

# Tests of the model's measurement code (edges, spurs, relock, MASH playback, budget).
model-tests: osdi
	$(MAKE) -C model test
	python3 tests/model/test_budget.py

# Each block's own testbench at its corners, logs in build/blocks (make -j blocks).
include benches/blocks/blocks.mk

# The lock transient of the last `make loop` run, to build/lock_tt.png (doc/lock_tt.png is the
# same plot of the CI run named in the README).
LOOP_RUN := build/signoff/papyx.sim.loop/spec/loop/tt_flo_ghz_1.46
plots:
	python3 model/plot_lock.py $(LOOP_RUN)/whole/loop_wave.txt build/lock_tt.png --flo 1.46e9 --frac 24123 \
	    --title "whole transistor loop woken at tt (bench loop)"
	@echo "lock transient: build/lock_tt.png" 

signoff: netlist osdi calibrate
	signoff run $(CONFIG)

test: setup netlist osdi rtl model-tests sim signoff

clean:
	rm -rf build spec
