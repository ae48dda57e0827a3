# Block benches at the crossings of the specification's ranges
# Each run leaves build/crossings/BENCH_CROSSING.log, or BENCH_CROSSING.failed.log so that the
# next make runs it again; build/crossings/crossings.log sums up every run. Outside CI.

CROSSINGS := $(shell sed -n 's/^\([a-z][a-z0-9_]*\)[[:space:]].*/\1/p' benches/crossings.txt)
CROSSING_BENCHES := mmd_tb hm_tb pfd_tb dac_tb obuf_tb lodiv_tb cmp_tb ringtop_tb lf_tb cp_tb vbias_tb
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),build/crossings/$(bench)_$(crossing).log))

.PHONY: crossings
crossings: $(CROSSING_LOGS)
	@tclsh benches/crossings.tcl summary $(CROSSING_BENCHES)

# A failed run still lets the others go on, so the summary names every run.
define crossing_rule
build/crossings/$(1)_$(2).log: benches/blocks/$(1).sp benches/crossings.txt $(NETLISTS) build/blocks/kitcells.spice
	@tclsh benches/crossings.tcl run $(1) $(2)
endef
$(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(eval $(call crossing_rule,$(bench),$(crossing)))))
