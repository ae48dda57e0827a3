# papyx: build, simulate and sign off.
#   make          the main job: the typical closed transistor loop and its results
#   make test     every test, ending in `signoff run signoff/papyx.toml`
SHELL := /bin/bash
CELLS := vbias trk vco obuf mmd hm lim pfd cp lf dac cmp lodiv
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CONFIG := signoff/papyx.toml

PYTHON_EXE ?= python3

.PHONY: flow layout-plot all setup netlist osdi loop model sim rtl calibrate model-tests plots signoff test clean wire-table tuning-plot osc-range track trim-temp crossings

all: setup loop plots

# The Python packages that the project imports (model/edges.py, model/plot_lock.py).
setup: build/.python-packages
build/.python-packages: requirements.txt
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/cells/%.sch xschem/sym/*.sym scripts/netlist.tcl xschemrc
	tclsh scripts/netlist.tcl $<

# Compiled Verilog-A (build/osdi) and the MASH's images (build/cosim): the Icarus sequence the
# loop decks read, the d_cosim image the playback test compares with, and the Verilator build
# that spur.py runs every word through.
osdi:
	$(MAKE) -C model all

# The whole transistor loop at the typical corner against the model, through signoff's own
# runner (15 to 25 min, mostly one thread). The job succeeds when the row lock is met; the log
# build/loop_tt.txt keeps every figure, the rows model_vctrl and model_settle included.
# signoff prints nothing until the bench ends, so the bench's own log is followed meanwhile.
LOOP_SIM := build/signoff/papyx.sim.loop
LOOP_RUN := $(LOOP_SIM)/spec/loop/tt_flo_ghz_1.46
loop: netlist osdi calibrate
	@mkdir -p build
	@rm -rf $(LOOP_SIM)
	@echo "make: bench loop at tt started; its log is $(LOOP_RUN)/command.log"
	@signoff sim $(CONFIG) loop --corner tt > build/loop_tt.txt 2>&1 & sim=$$!; \
	    until [ -f $(LOOP_RUN)/command.log ] || ! kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	    if [ -f $(LOOP_RUN)/command.log ]; then tail -n +1 -F --pid=$$sim $(LOOP_RUN)/command.log 2>/dev/null; fi; \
	    wait $$sim; echo "make: bench loop at tt ended"; cat build/loop_tt.txt
	@grep -q '^row lock, met' build/loop_tt.txt || { echo "make: the row lock is not met at tt"; exit 1; }

# The behavioural loop (the seed of the model) at the typical corner.
model sim: osdi
	$(MAKE) -C model loop CORNER=tt

# The logic: lint, the MASH's unit test, bench rtl, and the calibration tool the model uses.
rtl:
	$(MAKE) -C rtl test

calibrate:
	$(MAKE) -C rtl calibrate

# Tests of the model's measurement code (edges, spurs, relock, MASH playback, budget, track)
# and of the front end's analysis and the benches' deck procedures.
model-tests: osdi
	$(MAKE) -C model test
	python3 tests/model/test_budget.py
	python3 tests/model/test_track.py
	python3 tests/measure/test_analyse.py
	tclsh tests/measure/test_decks.tcl
	tclsh tests/measure/test_ring_gain.tcl

# Each block's own testbench at its corners, logs in build/blocks (make -j blocks).
include benches/blocks/blocks.mk

# Each block's shortest bench at the crossings of the ranges, outside CI (make -j2 crossings).
include benches/crossings.mk

# The ratio hand-off from the kit-cell MASH to the divider at ss and ff, outside CI (make -j8 handoff).
include benches/handoff/handoff.mk

# Drift of the locked loop, outside CI, with its logs kept in build/drift. Target track runs the
# tracking path under a temperature ramp after a calibration at 25 C, on the blocks measured at
# tt; TRACK_ARGS carries the track DAC's measured step, drift and authority. Target trim-temp
# runs the gain trim made at -20 C and used at 105 C, and the reverse, at every corner and LO end.
DRIFT := build/drift
TRACK_ARGS ?=
track: netlist calibrate
	@mkdir -p $(DRIFT)
	set -o pipefail; tclsh benches/trim_temp.tcl --temps 25 --flo 1.46 $(DRIFT)/blocks 2>&1 | tee $(DRIFT)/track.log
	set -o pipefail; python3 model/track.py $(DRIFT)/blocks/tt_1.46_25/blocks/blocks.json $(TRACK_ARGS) \
	    --out $(DRIFT)/track 2>&1 | tee -a $(DRIFT)/track.log

trim-temp: netlist calibrate
	@mkdir -p $(DRIFT)
	set -o pipefail; tclsh benches/trim_temp.tcl --corners "tt ss ff" $(DRIFT)/trim_temp 2>&1 | tee $(DRIFT)/trim_temp.log

# The lock transient of the last `make loop` run, to build/lock_tt.png (doc/lock_tt.png is the
# same plot of the CI run named in the README).
plots:
	python3 model/plot_lock.py $(LOOP_RUN)/whole/loop_wave.txt build/lock_tt.png --flo 1.46e9 --frac 24123 \
	    --title "whole transistor loop at tt, preset at its own lock (bench loop)"
	@echo "lock transient: build/lock_tt.png" 

# The table of margins at the specification's 0.15 fF against the locked corners' 0.30 fF: every
# bench with corners at 0.15 fF (make -j4 wire-table, logs in build/wire), then the table in
# doc/datasheet.md from those runs and the values.csv of a whole signoff run of the same commit.
WIRE_REF ?= build/signoff/papyx/spec/values.csv
WIRE_BENCHES = $(shell tclsh scripts/wiretable.tcl --benches)
wire-table: netlist osdi calibrate
	@test -f $(WIRE_REF) || { echo "wire-table: no $(WIRE_REF); run make test first or set WIRE_REF"; exit 1; }
	rm -rf build/wire
	$(MAKE) $(patsubst %,build/wire/%.log,$(WIRE_BENCHES))
	tclsh scripts/wiretable.tcl $(WIRE_REF) build/wire doc/datasheet.md 2>&1 | tee build/wire/table.log; exit $${PIPESTATUS[0]}

# signoff sim exits 1 when a row misses, so its status is logged; a run that gave no figure
# leaves no values.csv and shows as "not run" in the table.
build/wire/%.log:
	@mkdir -p build/wire
	@echo "wire-table: $* at 0.15 fF started"
	@signoff sim $(CONFIG) $* --at cwire=0.15e-15 --out build/wire/$* -j 2 > $@.tmp 2>&1; \
	    echo "signoff sim exit status $$?" >> $@.tmp; mv $@.tmp $@
	@echo "wire-table: $* at 0.15 fF done"

# Every band's tuning curve at tt, ss and ff from bench osc of a whole signoff run.
OSC_RUNS ?= build/signoff/papyx/spec/osc
tuning-plot:
	python3 model/plot_tuning.py $(OSC_RUNS) doc/tuning.png

# Bench osc between the temperature's ends (0, 45, 60 and 80 C) at every process and supply, and
# at each crossing of the ranges in benches/crossings.txt, outside CI; logs in build/osc_range.
OSC_RANGE := build/osc_range
osc-range: netlist calibrate
	@rm -rf $(OSC_RANGE); mkdir -p $(OSC_RANGE)
	@echo "osc-range: bench osc at 0, 45, 60 and 80 C at every corner and supply, started"
	@signoff sim $(CONFIG) osc --at temp=0,45,60,80 --at vdd=0.665,0.70,0.735 --out $(OSC_RANGE)/temps \
	    -j $$(nproc) > $(OSC_RANGE)/temps.log 2>&1; echo "signoff sim exit status $$?" >> $(OSC_RANGE)/temps.log
	@sed -n 's/^\([a-z][a-z0-9_]*\)[[:space:]]\{1,\}\([a-z]*\)[[:space:]]\{1,\}\(.*\)$$/\1 \2 \3/p' benches/crossings.txt | \
	    while read name corner overrides; do \
	        echo "osc-range: bench osc at $$name ($$corner $$overrides)"; \
	        signoff sim $(CONFIG) osc --corner $$corner $$(for o in $$overrides; do printf -- '--at %s ' $$o; done) \
	            --out $(OSC_RANGE)/$$name > $(OSC_RANGE)/$$name.log 2>&1; \
	        echo "signoff sim exit status $$?" >> $(OSC_RANGE)/$$name.log; \
	    done
	@echo "osc-range: ended"; grep -h '^row' $(OSC_RANGE)/*.log

# signoff starts the points of the benches in the order of the locked rows, one a core unless
# told otherwise, so the loop's whole deck at tt would wait for every osc, model, power and duty
# point. At three points a core they all start at once, and the loop bench, the only one not
# under nice, keeps a core for its whole deck.
SIGNOFF_JOBS ?= $(shell echo $$(( 3 * $$(nproc) )))
signoff: netlist osdi calibrate
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

# The tests before sign-off run side by side (one log per target); signoff starts when all pass.
test:
	$(MAKE) -j4 -O setup netlist osdi rtl model-tests sim
	$(MAKE) signoff

clean:
	rm -rf build spec

# The logic through the kit's stock OpenROAD flow, the script of bench flow on every core of the
# machine (log build/flow/flow.log).
flow:
	@mkdir -p build/flow
	set -o pipefail; FLOW_CORES=$$(nproc) tclsh benches/flow.tcl 2>&1 | tee build/flow/flow.log

# The routed logic of the last `make flow` run, drawn by KLayout (doc/layout.png is the same
# plot of the run named in the README).
layout-plot:
	$(PYTHON_EXE) model/plot_layout.py build/flow/orfs/results/asap7/papyx_ctrl/base/6_final.gds build/layout.png --size 600
