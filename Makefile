# ------------------------------------------------------------------
# Makefile  Annex-gm build, bench and sign-off targets
# ------------------------------------------------------------------
# make test        what CI runs: build, pytest, the whole sign-off, open items
# make calibrate   the main job: whole-circuit calibration at typical
# make cosim       Verilator library of annex_fsm for ngspice d_cosim
# make rtl         Icarus bench and reset test (failures, reset_unknowns)
# make char        characterization of the beta-multiplier (recorded, not in CI)
# make sweeps      calibrations on odd boards (recorded, not in CI)
# make breakdown   mismatch spread of calibration by block (recorded, not in CI)
# Build outputs go to build/ (not committed).

ROOT    := $(CURDIR)
BUILD   := $(ROOT)/build
RTL     := $(ROOT)/rtl/annex_fsm_cosim.v $(ROOT)/rtl/annex_fsm.sv
COSIM   := $(BUILD)/cosim/annex_fsm_cosim.so
CONFIG  := signoff/annex_gm.toml
SIM     := signoff sim $(CONFIG)
LSB     := 270

.PHONY: test cosim rtl calibrate char breakdown sweeps sweep-rext sweep-fault sweep-pin sweep-en

test: cosim
	python3 -m pytest -q tests
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	echo "== time of each bench"; python3 benches/times.py build/signoff/annex_gm/spec; \
	exit $$status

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

calibrate: cosim
	$(SIM) calibrate --corner tt --samples 0 --out $(BUILD)/signoff/calibrate

char:
	python3 benches/char/char.py

# the calibrate mismatch run, then again with mismatch on one group at a time;
# JOBS ngspice runs at once, VARIANTS a subset of breakdown.py's list,
# REUSE=1 takes the samples of the last run for more variants
JOBS     ?= 3
VARIANTS ?=
REUSE    ?=
breakdown: cosim
	python3 benches/breakdown.py --samples 30 --jobs $(JOBS) $(if $(REUSE),--reuse) $(VARIANTS)

# R_ext over +-1 LSB in quarter steps (rounding), open and shorted pin,
# pin load 0 and 30 pF, en dropped 5 us after done
sweeps: sweep-rext sweep-fault sweep-pin sweep-en

sweep-rext: cosim
	$(SIM) calibrate --corner tt --samples 0 --out $(BUILD)/signoff/sweep-rext \
	  --at rext=$$(python3 -c "print(','.join(str(round(20000 + k * $(LSB) / 4)) for k in range(-4, 5)))")

sweep-fault: cosim
	$(SIM) calibrate --corner tt --samples 0 --out $(BUILD)/signoff/sweep-fault --at rext=1,1e12

sweep-pin: cosim
	$(SIM) calibrate --corner tt --samples 0 --out $(BUILD)/signoff/sweep-pin --at pincap=0,3e-11

sweep-en: cosim
	$(SIM) calibrate --corner tt --samples 0 --out $(BUILD)/signoff/sweep-en --at endrop=4.95e-5
