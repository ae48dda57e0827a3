# Block testbenches, one run a bench and corner, logs in build/blocks/NAME_CORNER.log.
# Included from the top Makefile, which defines NETLISTS. Runs in parallel with make -j.

BLOCK_BENCHES := $(patsubst benches/blocks/%.sp,%,$(wildcard benches/blocks/*.sp))
BLOCK_CORNERS_mmd_tb := tt ss ff
BLOCK_CORNERS_hm_tb := tt ss ff
BLOCK_CORNERS_cp_tb := tt ss ff
BLOCK_CORNERS_ringtop_tb := tt ss ff
BLOCK_CORNERS_vbias_tb := tt ss ff
BLOCK_CORNERS_lf_tb := tt ss ff
block_corners = $(or $(BLOCK_CORNERS_$(1)),tt)
BLOCK_LOGS := $(foreach bench,$(BLOCK_BENCHES),$(foreach corner,$(call block_corners,$(bench)),build/blocks/$(bench)_$(corner).log))
BLOCK_KIT_CELLS := DFFHQNx1_ASAP7_75t_R AND2x2_ASAP7_75t_R XOR2xp5_ASAP7_75t_R

.PHONY: blocks
blocks: $(BLOCK_LOGS)

build/blocks/kitcells.spice: benches/blocks/kitcells.tcl
	tclsh benches/blocks/kitcells.tcl $@ $(BLOCK_KIT_CELLS)

# The log keeps ngspice's output and ends with the run's wall time; a failed run leaves
# NAME_CORNER.failed.log instead, so make runs it again.
define block_rule
build/blocks/$(1)_$(2).log: benches/blocks/$(1).sp $(NETLISTS) build/blocks/kitcells.spice
	@echo "blocks: $(1) at $(2) started"
	@start=$$$$(date +%s); \
	if tclsh scripts/spice.tcl $(2) $$< build/run/blocks/$(1)_$(2) > build/blocks/$(1)_$(2).tmp 2>&1; then \
	    echo "wall_seconds = $$$$(( $$$$(date +%s) - start ))" >> build/blocks/$(1)_$(2).tmp; \
	    mv build/blocks/$(1)_$(2).tmp $$@; \
	    echo "blocks: $(1) at $(2) done in $$$$(( $$$$(date +%s) - start )) s"; \
	else \
	    mv build/blocks/$(1)_$(2).tmp build/blocks/$(1)_$(2).failed.log; \
	    echo "blocks: $(1) at $(2) FAILED, see build/blocks/$(1)_$(2).failed.log"; exit 1; \
	fi
endef
$(foreach bench,$(BLOCK_BENCHES),$(foreach corner,$(call block_corners,$(bench)),$(eval $(call block_rule,$(bench),$(corner)))))
