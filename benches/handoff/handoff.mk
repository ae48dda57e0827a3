# Ratio hand-off from the MASH to the divider
# One ngspice run a target, outside CI (make -j8 handoff). Logs are kept in build/handoff and the
# figures of both corners in build/handoff/handoff.log.

HANDOFF := build/handoff
HANDOFF_CORNERS := ss ff
# The 200 MASH codes run as eight segments of 25, side by side, because one run of 200 divisions
# takes 8.5 h of one thread at ss. Each segment presets the accumulators of its first MASH
# clock and checks one division more, for the reset code that comes first.
HANDOFF_CYCLES := 200
HANDOFF_SEGMENT := 25
HANDOFF_STARTS := $(shell seq 0 $(HANDOFF_SEGMENT) $$(( $(HANDOFF_CYCLES) - $(HANDOFF_SEGMENT) )))
# Sweep runs are short: 12 divisions from MASH clock 31, a stretch that holds ratios 15 and 18
# and six kinds of code change, with one probe divider for each added delay
HANDOFF_SWEEP_CYCLES := 12
HANDOFF_SWEEP_START := 31
HANDOFF_DELAYS := 1,2,3,4,5,6,7,8,9,10
HANDOFF_LOGS := $(foreach corner,$(HANDOFF_CORNERS),$(foreach start,$(HANDOFF_STARTS),$(HANDOFF)/$(corner)_from$(start).log) $(HANDOFF)/$(corner)_sweep.log)
HANDOFF_SOURCES := benches/handoff/handoff_tb.sp benches/handoff/run.tcl benches/handoff/check.tcl

.PHONY: handoff
handoff: $(HANDOFF)/handoff.log

$(HANDOFF)/handoff.log: $(HANDOFF_LOGS) benches/handoff/summary.tcl
	set -o pipefail; tclsh benches/handoff/summary.tcl $(HANDOFF_LOGS) 2>&1 | tee $@.tmp; status=$$?; mv $@.tmp $@; exit $$status

# Give Yosys a scratch folder of its own, because a merged Liberty that abc cached in a shared
# folder can crash its mapper
$(HANDOFF)/netlist/mash2.sp: rtl/mash2.sv scripts/synth.tcl benches/handoff/netlist.tcl benches/blocks/kitcells.tcl
	@mkdir -p $(HANDOFF)
	scratch=$$(mktemp -d /tmp/papyx_handoff.XXXXXX); \
	SYNTH_OUT=$(HANDOFF)/synth SYNTH_TOP=mash2 TMPDIR=$$scratch yosys -q -l $(HANDOFF)/synth.log -c scripts/synth.tcl; \
	status=$$?; rm -rf $$scratch; exit $$status
	tclsh benches/handoff/netlist.tcl $(HANDOFF)/synth $(HANDOFF)/netlist DFFLQNx1_ASAP7_75t_R

# A failed run leaves NAME.failed.log instead of NAME.log, so make runs it again
define handoff_rule
$(HANDOFF)/$(1)_$(2).log: $(HANDOFF)/netlist/mash2.sp $(HANDOFF_SOURCES) $(NETLISTS)
	@echo "handoff: $(1) $(2) started ($(3) divisions, delays $(5)); ngspice's progress is in $(HANDOFF)/$(1)_$(2)/run.log"
	@start=$$$$(date +%s); \
	if tclsh benches/handoff/run.tcl $(1) $(HANDOFF)/$(1)_$(2) $(3) $(4) $(5) > $$@.tmp 2>&1; then \
	    mv $$@.tmp $$@; echo "handoff: $(1) $(2) ended in $$$$(( $$$$(date +%s) - start )) s"; \
	else \
	    mv $$@.tmp $(HANDOFF)/$(1)_$(2).failed.log; \
	    echo "handoff: $(1) $(2) FAILED, see $(HANDOFF)/$(1)_$(2).failed.log"; exit 1; \
	fi
endef
$(foreach corner,$(HANDOFF_CORNERS),$(foreach start,$(HANDOFF_STARTS),$(eval $(call handoff_rule,$(corner),from$(start),$(shell echo $$(( $(HANDOFF_SEGMENT) + 1 ))),$(start),-))))
$(foreach corner,$(HANDOFF_CORNERS),$(eval $(call handoff_rule,$(corner),sweep,$(HANDOFF_SWEEP_CYCLES),$(HANDOFF_SWEEP_START),$(HANDOFF_DELAYS))))
