# ------------------------------------------------------------------
# Makefile  Annex-gm build, bench and sign-off targets
# ------------------------------------------------------------------
# make test        what CI runs: build, pytest, both sign-offs, open items, bench times
# make calibrate   the main job: whole-circuit calibration at typical
# make cosim       Verilator library of annex_fsm for ngspice d_cosim
# make rtl         Icarus bench and reset test (failures, reset_unknowns)
# make char        characterization of the beta-multiplier (recorded, not in CI)
# make sweeps      calibrations on odd boards (recorded, not in CI)
# make layout      the drawn core: build/layout/core.gds and docs/core_layout.png
# make pex         its extraction with the fingers joined: build/layout/core_pex.spice
# make crossings   every block's short benches at the range's crossings (recorded, not in CI)
# make sweep-ramp  calibration from a 1 ms supply ramp (CORNER=tt by default)
# make vwork       search at low fixed supplies, three corners: V_work
# make breakdown   mismatch spread of calibration by block (recorded, not in CI)
# make curves      the datasheet's curves: docs/calibration.png, docs/iout_supply.png, docs/range_change.png (recorded, not in CI)
# make flow        annex_fsm through the kit's OpenROAD flow into build/flow, timed
# make flow-plot   docs/fsm_layout.png from the routed block of make flow
# make model       gm*R_ext, code and iout1 noise for one board (R_EXT, TEMP_C, VDD, CORNER, RANGE=low or hi)
# make model-records  the model at tt, ss_cold, ff_hot: build/model/*.csv, docs/gmr_*.png (gmr_temp_hi.png the high range), docs/noise.png
# Build outputs go to build/ (not committed).

ROOT    := $(CURDIR)
BUILD   := $(ROOT)/build
RTL     := $(ROOT)/rtl/annex_fsm_cosim.v $(ROOT)/rtl/annex_fsm.sv
COSIM   := $(BUILD)/cosim/annex_fsm_cosim.so
CONFIG  := signoff/annex_gm.toml
SIM     := signoff sim $(CONFIG)
LSB     := 270
LAYOUT  := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CORNER  ?= tt

.PHONY: test cosim rtl calibrate char layout pex crossings sweeps sweep-rext sweep-fault sweep-pin sweep-en sweep-ramp vwork breakdown curves \
        flow flow-plot model model-records

# the two sign-offs run side by side (the core's DRC, LVS and extraction are single-threaded),
# each into a log of its own, printed whole once both have ended
test: cosim layout pex
	python3 -m pytest -q tests
	status=0; \
	signoff run $(CONFIG) >$(BUILD)/signoff-annex_gm.log 2>&1 & gm=$$!; \
	signoff run signoff/core.toml >$(BUILD)/signoff-core.log 2>&1 & core=$$!; \
	wait $$gm || status=$$?; \
	wait $$core || status=$$?; \
	cat $(BUILD)/signoff-annex_gm.log $(BUILD)/signoff-core.log; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	echo "== time of each bench"; \
	python3 benches/times.py build/signoff/annex_gm/spec; \
	python3 benches/times.py build/signoff/core/spec; \
	exit $$status

cosim: $(COSIM)

# vlnggen names the library after the first .v file and refuses to run
# in a folder holding an inputs.h, so it builds in a clean folder.
# --x-initial-edge: a flop holds its asynchronous reset as a level, while
# Verilator acts on edges and starts every signal at 0; with por_n low
# from time zero no edge would come, and a por_n that rises before the
# first clock edge the model sees would leave the registers at 00000
# instead of reset. The option gives the edge at time zero, as an event
# simulator does on x to 0.
$(COSIM): $(RTL) Makefile
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module annex_fsm_cosim -Wall --x-initial-edge $(RTL)
	test -f $@

rtl:
	benches/rtl.sh

# the stock flow from synthesis to routing, then timing at the slow and
# fast corners; the logic's LVS is not part of it (the flow's make lvs
# fails as installed)
FLOW := $(BUILD)/flow
flow:
	bash flow/run.sh $(FLOW)

flow-plot:
	test -f $(FLOW)/orfs/results/ihp-sg13g2/annex_fsm/base/6_final.gds || $(MAKE) flow
	$(PYTHON_EXE) flow/plot.py $(FLOW)/orfs/results/ihp-sg13g2/annex_fsm/base/6_final.gds docs/fsm_layout.png

calibrate: cosim pex
	$(SIM) calibrate --corner tt --samples 0 --out $(BUILD)/signoff/calibrate

char:
	python3 benches/char/char.py

# Magic draws the core from the kit's generators; finish.py adds the
# EXTBlock that Magic leaves off rppd and plots the result.
layout: $(LAYOUT)/core.gds

$(LAYOUT)/core.gds: layout/core.tcl layout/finish.py
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && CORE_GDS=$(LAYOUT)/core_magic.gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/layout/core.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	test -f $(LAYOUT)/core_magic.gds
	$(PYTHON_EXE) layout/finish.py $(LAYOUT)/core_magic.gds $@ docs/core_layout.png
	$(PYTHON_EXE) layout/rules.py $@ core

# Magic's extraction of the drawn core with each transistor's fingers joined (benches/cells.toml
# simulates it in every whole-circuit configuration; signoff/core.toml keeps Magic's own)
pex: $(LAYOUT)/core_pex.spice

$(LAYOUT)/core_pex.spice: $(LAYOUT)/core.gds layout/merge_fingers.py
	signoff extract signoff/core.toml core
	python3 layout/merge_fingers.py $(BUILD)/extracted/core.spice $@

# ss_cold is the sign-off's own corner; the others exist only in benches/records.toml
CROSSINGS := ss_cold,ff_hot_low,ss_passive_bcs,ff_passive_wcs,ss_hot_low,ff_cold_high
crossings: cosim pex
	signoff sim benches/records.toml trim startup loopgain supply headroom disturb cmp bias_ok calibrate \
	  --corner $(CROSSINGS) --samples 0 $(if $(JOBS),-j $(JOBS)) --out $(BUILD)/signoff/crossings

# the calibrate mismatch run, then again with mismatch on one group at a time;
# JOBS ngspice runs at once, VARIANTS a subset of breakdown.py's list,
# REUSE=1 takes the samples of the last run for more variants
JOBS     ?= 3
VARIANTS ?=
REUSE    ?=
breakdown: cosim pex
	python3 benches/breakdown.py --samples 30 --jobs $(JOBS) $(if $(REUSE),--reuse) $(VARIANTS)

# R_ext over +-1 LSB in quarter steps (rounding), open and shorted pin,
# pin loads (PINCAPS), en dropped 5 us after done
sweeps: sweep-rext sweep-fault sweep-pin sweep-en

sweep-rext: cosim pex
	$(SIM) calibrate --corner tt --samples 0 --out $(BUILD)/signoff/sweep-rext \
	  --at rext=$$(python3 -c "print(','.join(str(round(20000 + k * $(LSB) / 4)) for k in range(-4, 5)))")

sweep-fault: cosim pex
	signoff sim benches/board_fault.toml calibrate --corner tt --samples 0 --out $(BUILD)/signoff/sweep-fault

# the largest pin load whose code equals the 10 pF code: PINCAPS in F
PINCAPS ?= 0,1e-11,3e-11,5e-11,7e-11,1e-10,1.5e-10
sweep-pin: cosim pex
	$(SIM) calibrate --corner tt --samples 0 $(if $(JOBS),-j $(JOBS)) --out $(BUILD)/signoff/sweep-pin --at pincap=$(PINCAPS)

sweep-en: cosim pex
	$(SIM) calibrate --corner tt --samples 0 --out $(BUILD)/signoff/sweep-en --at endrop=4.95e-5

# en tied high through a slow ramp: the same code as after the 10 us ramp
sweep-ramp: cosim pex
	signoff sim benches/board_ramp.toml calibrate --corner $(CORNER) --samples 0 --out $(BUILD)/signoff/sweep-ramp-$(CORNER)

# V_work, the lowest supply at which a search ends within 1 LSB of its code at 1.08 V
vwork: cosim pex
	signoff sim benches/records.toml search --corner tt,ss_cold,ff_hot --samples 0 -j 6 --out $(BUILD)/signoff/vwork \
	  --at vdd=0.55,0.6,0.65,0.7,0.75,0.8,0.9,1.0,1.08

# one calibration at tt, its deck rerun with the waveforms saved, both outputs
# over the supply at each corner's calibrated code, and both outputs through the
# range bench's changes of hi at three corners (JOBS runs at once); the plots need
# a Python with matplotlib (PLOT_PYTHON), the runs do not
PLOT_PYTHON ?= $(PYTHON_EXE)
CURVES      := $(BUILD)/curves
curves: cosim pex
	$(SIM) calibrate --corner tt --samples 0 --out $(CURVES)/calibrate
	python3 docs/curves.py calibration-run $(CURVES)/calibrate $(CURVES)/calibration.raw
	signoff sim benches/records.toml iout_supply --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out $(CURVES)/iout_supply
	$(SIM) range --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out $(CURVES)/range
	python3 docs/curves.py range-run $(CURVES)/range
	$(PLOT_PYTHON) docs/curves.py calibration $(CURVES)/calibration.raw docs/calibration.png
	$(PLOT_PYTHON) docs/curves.py iout-supply $(CURVES)/iout_supply/spec docs/iout_supply.png
	$(PLOT_PYTHON) docs/curves.py range $(CURVES)/range docs/range_change.png

# The model bench (benches/model.py) run through 'signoff sim' at one board: it simulates the
# model's parameters at CORNER's process and passives with the given supply, temperature and
# R_ext, runs the transistors' search beside the model's, and leaves model_params.json, which
# model/annex_gm.py reads to print the board's figures. A board beyond the limits misses rows
# and 'signoff sim' exits 1; the figures are printed all the same, and a run that left no
# parameters stops the printing step.
R_EXT ?= 20000
RANGE ?= low
TEMP_C ?= 27
VDD   ?= 1.2
model: pex
	-$(SIM) model --corner $(CORNER) --samples 0 --at rext=$(R_EXT) --at temp=$(TEMP_C) --at vdd=$(VDD) \
	  --out $(BUILD)/model/board
	python3 model/annex_gm.py $(BUILD)/model/board/spec/model/*/model_params.json --range $(RANGE)

# The model bench at the three corners, swept over R_ext, temperature and supply through
# 'signoff sim --at' (JOBS runs at once), then tables and plots of both ranges by model/records.py,
# which needs a Python with matplotlib (PLOT_PYTHON). R_ext of 16 or 24 kOhm lies beyond the trim range at
# ss_cold or ff_hot, where the rows miss and 'signoff sim' exits 1, so its status is not taken:
# records.py stops on any run that left no results.
RECORD_CORNERS := tt,ss_cold,ff_hot
model-records: pex
	-$(SIM) model --corner $(RECORD_CORNERS) --samples 0 -j $(JOBS) --at rext=16000,20000,24000 --out $(BUILD)/model/rext
	-$(SIM) model --corner $(RECORD_CORNERS) --samples 0 -j $(JOBS) --at temp=-40,27,85 --out $(BUILD)/model/temp
	-$(SIM) model --corner $(RECORD_CORNERS) --samples 0 -j $(JOBS) --at vdd=1.08,1.2,1.32 --out $(BUILD)/model/supply
	$(PLOT_PYTHON) model/records.py $(BUILD)/model

