# papyx behavioural model: compiled models and the behavioural loop at one corner
ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
OSDI   := $(ROOT)/build/osdi
COSIM  := $(ROOT)/build/cosim
CORNER ?= tt
BLOCKS ?= $(ROOT)/tests/cases/blocks_tt_example.json
RUN    := $(ROOT)/build/run/model_loop_$(CORNER)

all: $(OSDI)/vco.osdi $(OSDI)/lf.osdi $(COSIM)/mash2_cosim.vvp $(COSIM)/mash2_seq.vvp $(COSIM)/mash2_words

$(OSDI)/%.osdi: $(ROOT)/model/%.va
	mkdir -p $(OSDI)
	openvaf $< -o $@

$(COSIM)/mash2_cosim.vvp: $(ROOT)/model/mash2_cosim.sv $(ROOT)/rtl/mash2.sv
	mkdir -p $(COSIM)
	iverilog -g2012 -o $@ $^

$(COSIM)/mash2_seq.vvp: $(ROOT)/model/mash2_seq.sv $(ROOT)/rtl/mash2.sv
	mkdir -p $(COSIM)
	iverilog -g2012 -o $@ $^

# spur.py runs every word of a list through this Verilator build of the same RTL in one process
$(COSIM)/mash2_words: $(ROOT)/model/mash2_words.cpp $(ROOT)/rtl/mash2.sv
	mkdir -p $(COSIM)
	verilator --cc --exe --build -j 1 --top-module mash2 -CFLAGS -O1 --Mdir $(COSIM)/mash2_words_obj \
	  -o mash2_words $(ROOT)/rtl/mash2.sv $(ROOT)/model/mash2_words.cpp > $(COSIM)/mash2_words_build.log
	cp $(COSIM)/mash2_words_obj/mash2_words $@

# Wake the behavioural core from standby with the saved codes and print its lock figures.
# BLOCKS is the corner's block figures; the default is the hand-written example at tt.
loop: all
	python3 $(ROOT)/model/relock.py $(BLOCKS) --stimulus $(ROOT)/tests/cases/loop_tt.tcl --out $(RUN)

test: all
	python3 $(ROOT)/tests/model/test_edges.py
	python3 $(ROOT)/tests/model/test_spur.py
	python3 $(ROOT)/tests/model/test_relock.py
	python3 $(ROOT)/tests/model/test_mash_playback.py

.PHONY: all loop test
