# ------------------------------------------------------------------
# Makefile  Annex-gm build and bench targets
# ------------------------------------------------------------------
# make cosim   Verilator library of annex_fsm for ngspice d_cosim
# make rtl     Icarus bench and reset test (failures, reset_unknowns)
# Build outputs go to build/ (not committed).

ROOT  := $(CURDIR)
BUILD := $(ROOT)/build
RTL   := $(ROOT)/rtl/annex_fsm_cosim.v $(ROOT)/rtl/annex_fsm.sv
COSIM := $(BUILD)/cosim/annex_fsm_cosim.so

.PHONY: cosim rtl

cosim: $(COSIM)

# vlnggen names the library after the first .v file and refuses to run
# in a folder holding an inputs.h, so it builds in a clean folder.
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module annex_fsm_cosim -Wall $(RTL)
	test -f $@

rtl:
	benches/rtl.sh
