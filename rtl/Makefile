# rtl: lint, the MASH unit test, the logic bench and the calibration tool.
# Build products go to ../build/rtl, never into rtl/.

BUILD   := ../build/rtl
TB_IMG  := $(BUILD)/mash2_tb.vvp
TB_LOG  := $(BUILD)/mash2_tb.log
RTL     := mash2.sv
CTRL    := sync2.sv clock_gate.sv divider.sv multiplier.sv regs.sv fll.sv trim.sv lockdet.sv seq.sv track.sv mash2.sv papyx_ctrl.sv
TB_CPP  := tb/plant.h tb/sim.h
VFLAGS  := --cc --exe --build -j 2 --top-module papyx_ctrl -Wno-fatal -CFLAGS -O1

IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator

.PHONY: test lint sim bench calibrate clean
.DEFAULT_GOAL := test

test: lint sim bench calibrate

# -Wall lint of the synthesisable RTL (no output files beyond the Mdir scratch).
lint: $(CTRL) | $(BUILD)
	$(VERILATOR) --lint-only -Wall --top-module mash2 --Mdir $(BUILD)/verilator $(RTL)
	$(VERILATOR) --lint-only -Wall --top-module papyx_ctrl --Mdir $(BUILD)/verilator $(CTRL)

# Calibration tool: the logic's own band search and trim against the analog model
calibrate: $(BUILD)/calibrate

$(BUILD)/calibrate: $(CTRL) tb/calibrate.cpp $(TB_CPP) | $(BUILD)
	$(VERILATOR) $(VFLAGS) --Mdir $(abspath $(BUILD))/calibrate_obj -o calibrate \
	  $(abspath $(CTRL)) $(abspath tb/calibrate.cpp) > $(BUILD)/calibrate_build.log
	cp $(BUILD)/calibrate_obj/calibrate $@

$(TB_IMG): mash2_tb.sv $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s mash2_tb mash2_tb.sv $(RTL)

# Fails on a non-zero exit of the test, and also when its last line is not "N passed, 0 failed"
# (a simulator that dies early leaves no such line).
sim: $(TB_IMG)
	@$(VVP) -n $(TB_IMG) > $(TB_LOG); rc=$$?; cat $(TB_LOG); \
	 if [ $$rc -ne 0 ]; then echo "mash2_tb: simulator exit code $$rc" >&2; exit 1; fi; \
	 tail -n 1 $(TB_LOG) | grep -Eq '^[0-9]+ passed, 0 failed$$' || \
	   { echo "mash2_tb: no clean summary line" >&2; exit 1; }

# Logic bench and reset test; fails on a failed check, an unknown output or low coverage
bench: | $(BUILD)
	@cd .. && tclsh benches/rtl.tcl > build/rtl/rtl_bench.log; rc=$$?; \
	 grep -E '^(rtl:|case |  FAIL|[0-9]+ passed|failures|line_coverage|reset_unknown)' build/rtl/rtl_bench.log; \
	 if [ $$rc -ne 0 ]; then echo "rtl bench: exit code $$rc" >&2; exit 1; fi; \
	 grep -qx 'failures = 0' build/rtl/rtl_bench.log && \
	 grep -qx 'reset_unknown_outputs = 0' build/rtl/rtl_bench.log && \
	 awk '/^line_coverage_pct = / { exit !($$3 >= 90) }' build/rtl/rtl_bench.log || \
	   { echo "rtl bench: a figure misses its limit" >&2; exit 1; }

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
