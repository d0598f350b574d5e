# Annex-gm

Annex-gm is a constant-gm bias generator for the LNA and mixer of a low-power radio on IHP
SG13G2. A beta-multiplier of sg13_lv devices sets the transconductance of its core device Mn1
to the inverse of its rppd resistor, and a successive-approximation calibration at start-up
trims that resistor against one external 20 kOhm resistor, so gm(Mn1) = 1/R_ext at every
corner. Two cascoded 10 uA currents go to the radio, together with the 5-bit trim code and a
done flag. It runs from 1.08 to 1.32 V and a 1 MHz clock, from -40 to 85 C.

A second range, selected by the pin hi for the radio's higher-rate receive mode, holds
gm(Mn1) = 2/R_ext from the same calibration: a copy of the main trim string on the same code
joins it in parallel, two gate-switched Mn2 units re-centre the core, and both outputs rise
about 3.3 times (about 33 uA each at tt).

## 1. Block diagram

```
        vdd ─────────┬──────────────┬────────────────┬──────────────┐
                     │ pg, g1, pc   │ g1             │ pg, pc       │
  ┌──────────────────┴───┐   ┌──────┴──────┐   ┌─────┴───────┐      │
  │ core (drawn in Magic,│   │ legs        │   │ omirror     │ iout1 ──► LNA
  │ simulated extracted) │   │ own ref pgl │   │ cascoded,   │ iout2 ──► mixer
  │  bmult  Mp1 Mp2,     │   │ (Mn1 unit,  │   │ bias → pc,  │
  │    cascodes on pc    │   │ steered),   │   │ widened by  │◄── hs, hsb
  │    Mn1: 3 units (g1) │   │ 2 x 2 I_core│   └─────────────┘
  │    Mn2: 14 units + 2 │   │ orep   oext ├──────────────────── rext pin ── R_ext 20k
  │    gated by hs       │   └──┬──────┬───┘
  │  startup leg         │      │      │         ┌──────────────┐
  │  trim_array: main    ├─rrep─┘      └── inn ─►│ cmp: sampled │
  │   (rtop, cbm); copy  │   rrep ─────── inp ──►│ input nets + │── cmpo
  │   (cbm) through the  │                       │ StrongARM    │
  │   range switch (hs); │                       └──────▲───────┘
  │   replica (rrep, cbr)│                              │ cmp_clk
  └──────────▲───────────┘                              │
             │ cbm = NOT code, cbr = NOT trial, hs, hsb │
  ┌──────────┴──────────────────────────────────────────┴──┐
  │ dio: kit standard cells re-drive every logic signal    │◄── okb  (core alive)  ┐ bias_ok
  │ with real edges on vdd                                 │◄── vokb (vdd in range)┘ (pg, g1)
  └──────────▲──────────────────▲──────────────────────────┘
             │ bridges           │
       ┌─────┴──────────────────┴───────┐
       │ annex_fsm (SystemVerilog SAR,  │◄── clk (1 MHz), en, hi, por_n, vok, cmpo
       │ d_cosim through Verilator)     │──► done, code[4:0] pins, trial[4:0], hs
       └────────────────────────────────┘
```

The core (bmult, startup and trim_array) is drawn by `layout/core.tcl` in Magic and simulated
from its extracted netlist with capacitance, each transistor's fingers joined into one device
(`make pex`, layout/merge_fingers.py; signoff/core.toml signs off Magic's own extraction); the
other blocks are hand-written schematics that
carry estimated wire loads (capacitors named cw_*, with route length and metal), at the top
level on every net between blocks and inside a block on its long nets.

![drawn core](docs/core_layout.png)

The status of each block is given below. "Extracted" is the netlist that the benches simulate.

| block | schematic | drawn | DRC | LVS | simulated as | benches (rows) | model |
|-------|-----------|-------|-----|-----|--------------|----------------|-------|
| core (bmult, startup, trim_array) | cells/core.sp, bmult.sp, startup.sp, trim_array.sp (typed out by trim_array.py) | layout/core.tcl (Magic), 142.4 x 92.2 um | clean (KLayout), rule script 0 | clean (netgen) | extracted, capacitance, fingers joined | core_current, trim, startup, loopgain, supply, headroom, calibrate, range, drift, model | gm·R with body effect, R(code), both ranges |
| legs | cells/legs.sp | no | | | schematic, wire loads | disturb, headroom, cmp, calibrate, model | legs' ratio |
| cmp | cells/cmp.sp | no | | | schematic, wire loads | cmp, cmp_offset, calibrate, model | trip point |
| omirror | cells/omirror.sp | no | | | schematic, wire loads | headroom, disturb, calibrate, range, model | output noise |
| bias_ok | cells/bias_ok.sp | no | | | schematic, wire loads | bias_ok, vok_threshold, calibrate | none |
| dio | cells/dio.sp (kit standard cells) | no | | | kit cells' netlists | calibrate, range, drift, supply, headroom | none |
| annex_fsm | rtl/annex_fsm.sv | flow/run.sh (OpenROAD), 206 cells, 3246 um2 | router: 0 violations | not run (the flow's LVS fails as installed) | Verilator under d_cosim; Icarus on RTL and on the routed netlist | rtl, flow, gates | SAR search |
| annex_gm (top) | top/annex_gm.sp, wire loads | no | | | | calibrate, range, drift | gm·R_ext after calibration, both ranges |

## 2. Results

The table below gives every row of the specification's locked limits, with the worst value
over the corners it is judged at: tt (27 C, 1.2 V), ss_cold (-40 C, 1.08 V, passives wcs) and
ff_hot (85 C, 1.32 V, passives bcs). The figures come from the clean-clone CI run (`.ci/run`
with an empty HOME, which runs `make test`) of commit e9ecb7f on 2026-12-26: `signoff run
signoff/annex_gm.toml` ended SIGNOFF OPEN, with headroom_hi (below) its only open row and the
four planted faults of annex_gm caught, and `signoff run signoff/core.toml` SIGNOFF PASS, with
its planted layout fault caught, in 25 min 53 s on 8 cores (with `make model-records` and `make
sweep-ramp` running beside it). "Extracted" means the whole circuit with the core from its layout (parasitic
capacitance, each transistor's fingers joined) and the other blocks as schematics with wire
loads; "extracted core" a bench of blocks with the core from its layout.

The commit 3c7c863 (documents only after e9ecb7f) passed `.ci/run` on a clean clone with an empty
HOME alone on the machine on 2026-12-26: exit 0 in 18 min 18 s, every figure the same, one
calibration 126 to 131 s of CPU. `make calibrate` on a fresh clone of it with an empty HOME built
the cosim library, the drawn core and its extraction and printed its figures (code 16,
gm·R_ext 0.9949, done 28.5 us after the ramp), exit 0 in 1 min 46 s.

| row | limit | worst value | at | status | from |
|-----|-------|-------------|----|--------|------|
| gmr: \|gm·R_ext − 1\| after calibration | <= 8 % | 3.60 % | ss_cold | met | extracted |
| gmr_mismatch: mean +- 3 sigma, 30 samples | +-12 % | -5.50 to +5.08 % | tt | met | extracted |
| trim_residual: \|R_trim/R_ext − 1\| | <= 3 % | 0.28 % | tt | met | extracted |
| done_time after the 10 us ramp's end | <= 50 us | 32.5 us | ss_cold | met | extracted |
| supply_sensitivity: core current, 1.08 to 1.32 V | <= 6 % | 0.90 % | ss_cold | met | extracted core |
| loop_gain: t_dc | <= 0.8 | 0.596 | ff_hot | met | extracted core |
| supply_current after calibration, less the outputs | <= 30 uA | 16.3 uA | tt | met | extracted |
| drift of gm·R_ext, -40 to 85 C, code frozen (stretch) | <= 10 % | 0.85 % | tt | met | extracted |
| function_tt: worse output against 10 uA | <= 10 % | 0.13 % | tt | met | extracted |
| function: worse output against 10 uA | <= 50 % | 34.4 % | ff_hot | met | extracted |
| stability: largest \|T\| from 1 Hz to 10 GHz | <= 0.9 | 0.596 | ff_hot | met | extracted core |
| startup: core within 2 % from the ramp's start | <= 15 us | 7.85 us | ss_cold | met | extracted core |
| model_agreement: \|model − transistors\| of gm·R_ext | <= 2 pp | 0.00 pp | tt | met | model |
| rtl_bench: failures | 0 | 0 | no corner | met | logic |
| rtl_reset: unknown outputs | 0 | 0 | no corner | met | logic |
| flow_slack: routed logic, slow and fast, 5 % derate | >= 0 ns | +0.106 ns (hold) | fast | met | flow |
| flow_violations: routing DRC and unrouted nets | 0 | 0 | no corner | met | flow |

After calibration at tt the code is 10000, gm·R_ext is 0.9949, both outputs carry 9.99 uA
and done rises 28.5 us after the ramp ends; at ss_cold the code is 01010 (gm·R_ext 0.9640,
6.88 uA), at ff_hot 10111 (1.0101, 13.44 uA). One whole-circuit calibration took 152 to 157 s of
CPU in that run (103 s alone on the machine), so the stretch row calibrate_cpu (180 s) is met.

The high range's rows are the project's own (signoff/annex_gm.toml), from the same run.

| row | limit | worst value | at | status | from |
|-----|-------|-------------|----|--------|------|
| gmr_hi: \|gm·R_ext / 2 − 1\| after calibration | <= 8 % | 3.27 % | ss_cold | met | extracted |
| gmr_hi_mismatch: mean +- 3 sigma, 30 samples | +-12 % | -6.47 to +2.89 % | tt | met | extracted |
| client_gmr_hi: the radio's device, \|gm·R_ext / 4 − 1\| | <= 8 % | 3.27 % | ss_cold | met | extracted |
| mirror_ratio_hi: \|iout1 / (2 I(Mn1)) − 1\| | <= 0.5 % | 0.19 % | ss_cold | met | extracted |
| supply_current_hi, less the outputs | <= 60 uA | 49.1 uA | tt | met | extracted |
| range_settle: both outputs within 2 % after hi falls and rises | <= 20 us | 3.28 us | ss_cold | met | extracted |
| range_hold: code and done changes through both | 0 | 0 | every corner | met | extracted |
| startup_hi: done after the ramp, hi tied high | <= 50 us | 32.5 us | ss_cold | met | extracted |
| startup_hi_code: code against hi low | 0 | 0 | every corner | met | extracted |
| headroom_hi: least Vds − Vds,sat, codes 0 and 31 | >= 50 mV | 13.6 mV | ff_hot | **unmet, out of reach** (three recorded attempts) | extracted core |
| supply_hi: core current, 1.08 to 1.32 V | <= 6 % | 1.18 % | ff_hot | met | extracted core |
| loop_gain_hi: t_dc | <= 0.8 | 0.632 | ff_hot | met | extracted core |
| stability_hi: largest \|T\| | <= 0.9 | 0.632 | ff_hot | met | extracted core |
| drift_hi (stretch): gm·R_ext / 2, -40 to 85 C | <= 10 % | 1.61 % | tt | met | extracted |
| model_agreement_hi | <= 2 pp | 0.0003 pp | tt | met | model |
| model_gmr_hi, the model's prediction | <= 8 % | 4.23 % | ss_cold | met | model |
| search_gmr_hi, the model bench's transistor search | <= 8 % | 3.25 % | ss_cold | met | extracted core |
| trim_half: the high range's resistor against half the low's | <= 0.2 % | 0.187 % | ff_hot | met | extracted core |

In the high range both outputs carry 32.7 uA at tt, 22.4 uA at ss_cold and 44.5 uA at ff_hot.
headroom_hi misses at code 0, where the core runs 26 to 44 uA: Mn2's cascode keeps 13.6 mV above
Vds,sat at ff_hot (33.3 mV at tt, 30.4 mV at ss_cold). Mn2 and its cascode share about 0.43 V of
pg − rtop there against 0.33 V of their two Vds,sat; three designs of the cascode's bias are
recorded in docs/attempts/ and docs/design-notes.md, section 7. Calibrated parts ran at codes 9
to 24 in every run.

The design's own rows of the low range follow, from the same run.

| row | limit | worst value | at | status | from |
|-----|-------|-------------|----|--------|------|
| client_gmr: the radio's device (six Mn1 units on iout1), \|gm·R_ext / 2 − 1\| | <= 8 % | 3.60 % | ss_cold | met | extracted |
| mirror_ratio: \|iout1 / (2 I(Mn1)) − 1\| | <= 0.5 % | 0.11 % | ff_hot | met | extracted |
| trim_span_low, R(code 0) against 20 kOhm | <= -20 % | -21.5 % | tt | met | extracted core |
| trim_span_high, R(code 31) against 20 kOhm | >= +20 % | +20.5 % | tt | met | extracted core |
| trim_reach, 20 kOhm inside the range | >= 5 % | 9.79 % | ff_hot | met | extracted core |
| trim steps, in LSB | 0.5 to 1.5 | 0.951 to 1.183 | ff_hot, ss_cold | met | extracted core |
| cmp_trip through the real input networks | <= 0.25 LSB | 0.055 LSB | ss_cold | met | extracted core |
| cmp_offset, mean +- 3 sigma, 30 samples | +-10 mV | -9.32 to +9.19 mV | tt | met | schematic |
| cmp_decision, clock edge to outp at 1 mV | <= 400 ns | 4.87 ns | ss_cold | met | schematic |
| cmp_idle, clock stopped | <= 100 nA | 65 nA | ff_hot | met | schematic |
| startup_injection after start-up | <= 0.3 % | 0.092 % | ff_hot | met | extracted core |
| headroom, least Vds − Vds,sat of the bias devices | >= 50 mV | 76.3 mV | tt | met | extracted core |
| disturb_edge, outputs while the legs switch | <= 2 % | 0.57 % | ff_hot | met | extracted core |
| disturb_shift, settled outputs, legs on and off | <= 0.1 % | 0.0056 % | ss_cold | met | extracted core |
| release_time of the logic's resets, 10 us ramp | <= 30 us | 16.1 us | ss_cold | met | extracted core |
| release_vdd, supply at that moment, 10 us ramp | >= 1.07 V | 1.080 V | ss_cold | met | extracted |
| vok_rise, release in a 1 ms ramp | <= 1.05 V | 1.025 V | ss_cold | met | extracted core |
| vok_fall, vokb in a droop to 0.95 V | >= 0.955 V | 0.966 V | ff_hot | met | extracted core |
| release_low, over 10 us, 100 us, 1 ms ramps and a dip | >= 0.95 V | 0.980 V | ff_hot | met | extracted core |
| dip_okb, okb falls on a dip to 0 V | >= 90 % | 97.9 % | ss_cold | met | extracted core |
| droop_okb, okb stays through a droop to 0.95 V | >= 0.9 V | 0.95 V | every corner | met | extracted core |
| droop_vokb and droop_back, vokb falls and returns | >= 90 % | 100 % | every corner | met | extracted core |
| vok_rise_mismatch, mean + 3 sigma, 30 samples | <= 1.05 V | 1.022 V | tt | met | extracted core |
| vok_fall_mismatch, mean − 3 sigma, 30 samples | >= 0.95 V | 0.971 V | tt | met | extracted core |
| model_gmr, \|gm·R_ext − 1\| the model predicts | <= 8 % | 4.45 % | ss_cold | met | model |
| search_gmr, the model bench's transistor search | <= 8 % | 3.60 % | ss_cold | met | extracted core |
| gates_bench, logic bench on the routed netlist | 0 | 0 | no corner | met | flow |
| gates_reset, unknown outputs after reset there | 0 | 0 | no corner | met | flow |
| calibrate_cpu (stretch) | <= 180 s | 156.8 s | tt | met | extracted |

The drawn core is signed off on its own by `signoff run signoff/core.toml` on Magic's own
extraction: DRC (KLayout), LVS (netgen), extraction, area, the core's current at code 16 with its
real loads in each range, and the project's rule script `layout/rules.py` (LU.b and the
wide-metal spacing rules). In the CI run named above it ended SIGNOFF PASS: the core is 142.5 x
92.2 um (13139 um2), DRC and LVS are clean, Mn1's current at code 16 reads 4.993, 3.006 and 7.754
uA in the low range and 16.39, 9.696 and 26.24 uA in the high range at tt, ss_cold and ff_hot
(within 2 % of the schematic's), the rule script counts no violation, and the planted layout
fault (tests/faults/switch_last_contact.patch) is caught.

Outside the specification's three corners, at the crossings recorded by `make crossings`
(docs/review.md, section 5, both ranges, 2026-12-26), every corner calibrates (gm·R_ext within
3.60 % of one, gm·R_ext / 2 within 4.38 %), and four things miss: the supply detector's falling
threshold reads 0.950 V at ff, 85 C, 1.32 V with high-end passives, against 0.955 V; at code 0
Mn2's cascode lacks headroom at 85 C and 1.08 V in both ranges (-75 to -82 mV low, -137 to -147
mV high) and headroom_hi misses at every crossing; and the high range's resistor lies up to 0.43 %
off half the low range's at ff (trim_half, 0.2 %). They stand in `signoff/pending` with their
causes.

The release bars (`signoff run --release`) were last run before the high range, on commit
869782d on 2026-12-25, when both configurations ended SIGNOFF PASS; with headroom_hi open they
have not been run since.

What is open is listed in `signoff/pending`, and `docs/review.md` tracks each finding of the
design reviews with the run that covers it.

## 3. Use

bias_ok gives the logic two resets. okb (core alive) rises once the core carries current and
falls when vdd collapses to 0 V; while it is low every register is cleared (code 10000, done 0).
In a dip of vdd to 0.3 V okb failed to fall and, at tt and ss_cold, vokb read in range, so a
completed code and done are then kept only as far as the logic's registers hold at that supply,
which is not simulated.
vokb (supply in range) compares a sum of two substrate PNPs' base-emitter voltages with the
supply; it rises at 0.98 to 1.03 V and falls 14 to 15 mV lower (CI e9ecb7f); while it is low a
running search is abandoned (the last completed code restored, done low) and the next waits.
After done, vokb changes nothing, so a droop never wipes a good code. Both good start a short
delay (about 2 us at tt), so the logic leaves reset below 1.05 V on any supply ramp, at the
three corners and at the crossings run.

A search then takes 26 clock cycles: two to synchronize en, eight of settling with the compare
legs on, and three for each bit (set the trial bit, settle two cycles, one comparator
evaluation). The trial code drives the replica string only; the main string, and so the
delivered currents, hold the last completed code until done. done then rises, the legs and
the comparator clock stop, and the FSM gates its own clock. en is a level. en tied high
calibrates once at power-up, at any supply ramp. done falls at once while en is low and the
code holds; the next high en starts a new search. en must stay high until done, since a
search cut short returns to the last completed code with done low. With R_ext open or
shorted the code runs to 11111 or 00000 and done still rises.

hi is a level too. Every search runs in the low range; once a search has completed, the logic's
output hs follows hi on the free-running clock, with en high (the sequencer's clock gated) or
low: the high range begins on the third clock edge after hi rises and ends on the second after
it falls, so clk must keep running. hi tied high calibrates in the low range at power-up and
enters the high range at done. A new search drops to the low range until its done, and okb low
returns to the low range until the next done. A range change runs no search and keeps the code.

The main job, a whole-circuit calibration at the typical corner, prints the code, gm·R_ext,
both currents and the done time:

    make calibrate

What an integrator asks first, gm·R_ext, the code and the output noise for one board, comes
from the model bench at that board's corner, supply, temperature and R_ext; it prints the
model's figures and those of a transistor search beside them (about a minute):

    make model CORNER=tt VDD=1.2 TEMP_C=27 R_EXT=20000

and `RANGE=hi` prints the high range's figures (gm·R_ext / 2) from the same run.

The tests, as CI runs them (build from source, the drawn core, pytest, both sign-offs, the
open items and the time of each bench):

    make test

Recorded runs outside CI: `make char` (the core's characterization in both ranges), `make
crossings` (every block's short benches at the range's crossings, both ranges), `make vwork`
(searches at fixed low supplies), `make breakdown` (the mismatch spread by block), `make sweeps`
(odd boards: R_ext, R_ext open or shorted, pin loads, en dropped) and `make sweep-ramp` (a 1 ms
supply ramp with en tied high). Their results are in `docs/review.md`. `make model-records` (the
model over R_ext, temperature and supply at the three corners, with transistor points, both
ranges) and `make curves` (one calibration's waveforms, the outputs over the supply, the outputs
through the range changes) make the datasheet's curves; `make flow` runs the logic through the
kit's OpenROAD flow into build/flow.

## 4. Tools

The project needs ngspice 45 with d_cosim and its vlnggen script, Verilator, Icarus Verilog,
Magic with the kit's technology, netgen, KLayout and its Python module (in $PYTHON_EXE or the
project's venv), OpenROAD, Yosys and OpenROAD-flow-scripts with the ihp-sg13g2 platform under
$FLOW_HOME, Python 3 with pytest (matplotlib for the recorded plots only), the IHP SG13G2 kit
under $PDK_ROOT, and `signoff`, the sign-off command installed on this machine. `.ci/run` installs the rest. The last line of
`signoff run signoff/NAME.toml` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item is on the pending list.

## 5. Files

| folder | contents |
|--------|----------|
| cells/ | one hand-written subcircuit a block (trim_array.sp is typed out by trim_array.py) |
| top/ | the top level annex_gm, the blocks, the wire loads and the FSM's d_cosim instance |
| rtl/, tb/ | the SAR FSM, its cosim wrapper, the Icarus bench, reference model, reset test and the cosim smoke deck |
| benches/ | command benches and ngspice decks with their Python library; records.toml for the recorded runs |
| model/ | the model of gm·R_ext after calibration and of the output noise (annex_gm.py), and its records and plots (records.py) |
| flow/ | the logic through the kit's stock OpenROAD flow: run.sh, config.mk, constraint.sdc, the timing script and its figures |
| layout/ | the core's drawing script (Magic), its finishing step, the rule script (KLayout) and merge_fingers.py, which joins the extraction's fingers |
| signoff/ | both configurations (annex_gm, core), the locked limits' copy and the pending list; benches/cells.toml and benches/board_*.toml hold the leaf cells and the odd boards |
| tests/ | pytest tests of the benches' measurements, the rule script and the cosim, cases, and planted faults |
| docs/ | the datasheet, design notes, review findings, characterization tables and plots, the curves and their script (curves.py), the layout plots, attempts/ (the three recorded attempts of a row out of reach) |
