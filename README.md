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
ff_hot (85 C, 1.32 V, passives bcs). The figures come from the clean-clone CI run (`.ci/run`,
which runs `make test`) of commit 1429d6a on 2026-12-25: `signoff run signoff/annex_gm.toml`
and `signoff run signoff/core.toml` both ended SIGNOFF PASS, with the three planted faults of
annex_gm and the layout fault of the core caught, in 19 min 4 s on 8 cores. "Extracted" means the whole circuit with the core from its layout (parasitic
capacitance) and the other blocks as schematics with wire loads; "schematic" means a bench of
blocks without the core's layout.

| row | limit | worst value | at | status | from |
|-----|-------|-------------|----|--------|------|
| gmr: \|gm·R_ext − 1\| after calibration | <= 8 % | 1.26 % | ss_cold | met | extracted |
| gmr_mismatch: mean +- 3 sigma, 30 samples | +-12 % | -4.33 to +5.77 % | tt | met | extracted |
| trim_residual: \|R_trim/R_ext − 1\| | <= 3 % | 0.21 % | ff_hot | met | extracted |
| done_time after the 10 us ramp's end | <= 50 us | 29.5 us | ss_cold | met | extracted |
| supply_sensitivity: core current, 1.08 to 1.32 V | <= 6 % | 4.23 % | ss_cold | met | extracted |
| loop_gain: t_dc | <= 0.8 | 0.588 | ff_hot | met | extracted |
| supply_current after calibration, less the outputs | <= 30 uA | 15.8 uA | tt | met | extracted |
| drift of gm·R_ext, -40 to 85 C, code frozen (stretch) | <= 10 % | 2.39 % | tt | met | extracted |
| function_tt: worse output against 10 uA | <= 10 % | 0.13 % | tt | met | extracted |
| function: worse output against 10 uA | <= 50 % | 31.6 % | ff_hot | met | extracted |
| stability: largest \|T\| from 1 Hz to 10 GHz | <= 0.9 | 0.588 | ff_hot | met | extracted |
| startup: core within 2 % from the ramp's start | <= 15 us | 9.43 us | ss_cold | met | extracted |
| model_agreement: \|model − transistors\| of gm·R_ext | <= 2 pp | 0.03 pp | tt | met | model |
| rtl_bench: failures | 0 | 0 | no corner | met | logic |
| rtl_reset: unknown outputs | 0 | 0 | no corner | met | logic |
| flow_slack: routed logic, slow and fast, 5 % derate | >= 0 ns | +0.107 ns (hold) | fast | met | flow |
| flow_violations: routing DRC and unrouted nets | 0 | 0 | no corner | met | flow |

After calibration at tt the code is 10000, gm·R_ext is 1.0017, both outputs carry 9.99 uA
and done rises 27.5 us after the ramp ends; at ss_cold the code is 01010 (gm·R_ext 0.9874),
at ff_hot 10111 (1.0051). One whole-circuit calibration took 133 to 135 s of CPU in that run,
with every bench running at once, so the stretch row calibrate_cpu (180 s) is met. The model
and the transistor search of its bench agree within 0.43 pp at the three corners, on the same
codes.

The design's own rows follow, from the same runs.

| row | limit | worst value | at | status | from |
|-----|-------|-------------|----|--------|------|
| trim_span_low, R(code 0) against 20 kOhm | <= -20 % | -21.6 % | tt | met | extracted core |
| trim_span_high, R(code 31) against 20 kOhm | >= +20 % | +20.3 % | tt | met | extracted core |
| trim_reach, 20 kOhm inside the range | >= 5 % | 9.67 % | ff_hot | met | extracted core |
| trim steps, in LSB | 0.5 to 1.5 | 0.951 to 1.183 | ff_hot, ss_cold | met | extracted core |
| cmp_trip through the real input networks | <= 0.25 LSB | 0.05 LSB | ss_cold | met | extracted core |
| cmp_offset, mean +- 3 sigma, 30 samples | +-10 mV | -9.33 to +9.21 mV | tt | met | schematic |
| cmp_decision, clock edge to outp at 1 mV | <= 400 ns | 4.86 ns | ss_cold | met | schematic |
| cmp_idle, clock stopped | <= 100 nA | 65 nA | ff_hot | met | schematic |
| startup_injection after start-up | <= 0.3 % | 0.092 % | ff_hot | met | extracted core |
| headroom, least Vds − Vds,sat of the bias devices | >= 50 mV | 60.6 mV | ss_cold | met | extracted core |
| disturb_edge, outputs while the legs switch | <= 2 % | 0.72 % | ff_hot | met | extracted core |
| disturb_shift, settled outputs, legs on and off | <= 0.1 % | 0.0004 % | ss_cold | met | extracted core |
| release_time of the logic's resets, 10 us ramp | <= 30 us | 13.2 us | ss_cold | met | extracted core |
| release_vdd, supply at that moment, 10 us ramp | >= 1.07 V | 1.080 V | ss_cold | met | extracted |
| vok_rise, release in a 1 ms ramp | <= 1.05 V | 1.022 V | ss_cold | met | extracted core |
| vok_fall, vokb in a droop to 0.95 V | >= 0.955 V | 0.965 V | ff_hot | met | extracted core |
| release_low, over 10 us, 100 us, 1 ms ramps and a dip | >= 0.95 V | 0.978 V | ff_hot | met | extracted core |
| dip_okb, okb falls on a dip to 0 V | >= 90 % | 96.7 % | ss_cold | met | extracted core |
| droop_okb, okb stays through a droop to 0.95 V | >= 0.9 V | 0.95 V | ff_hot | met | extracted core |
| droop_vokb and droop_back, vokb falls and returns | >= 90 % | 100 % | ff_hot | met | extracted core |
| vok_rise_mismatch, mean + 3 sigma, 30 samples | <= 1.05 V | 1.029 V | tt | met | extracted core |
| vok_fall_mismatch, mean − 3 sigma, 30 samples | >= 0.95 V | 0.968 V | tt | met | extracted core |
| model_gmr, \|gm·R_ext − 1\| the model predicts | <= 8 % | 0.83 % | ss_cold | met | model |
| search_gmr, the model bench's transistor search | <= 8 % | 1.26 % | ss_cold | met | extracted core |
| gates_bench, logic bench on the routed netlist | 0 | 0 | no corner | met | flow |
| gates_reset, unknown outputs after reset there | 0 | 0 | no corner | met | flow |
| calibrate_cpu (stretch) | <= 180 s | 135.3 s | tt | met | extracted |

The drawn core is signed off on its own by `signoff run signoff/core.toml`: DRC (KLayout),
LVS (netgen), extraction, area, the core's current at code 16 with its real loads, and the
project's rule script `layout/rules.py` (LU.b and the wide-metal spacing rules). On
2026-12-25 in the CI run named above it ended SIGNOFF PASS: the core is 123.7 x 66.8 um (8267 um2),
DRC and LVS are clean, Mn1's current at code 16 reads 5.051, 3.146 and 7.669 uA at tt,
ss_cold and ff_hot (within 2 % of the schematic's), the rule script counts no violation, and
the planted layout fault (tests/faults/switch_last_contact.patch) is caught.

Outside the specification's three corners, at the crossings recorded by `make crossings`
(docs/review.md, section 5), every corner calibrates (gm·R_ext within 4.24 % of one, ss, 85 C,
1.08 V too), and two things miss. The supply detector's falling threshold reads 0.950 V at ff,
85 C, 1.32 V with high-end passives, against 0.955 V. With the main string at code 0 the output
mirror's cascode bias sink lacks headroom at 85 C and 1.08 V (-68 mV ff, -57 mV ss), and a core
device keeps 17 mV at ss, -40 C with low-end passives. Both stand in `signoff/pending` with
their causes.

The release bars were run on a clean clone of commit 869782d (the same circuits, benches and
configurations as the CI run above, with calibrate_cpu off the pending list) on 2026-12-25:
`signoff run signoff/annex_gm.toml --release` ended SIGNOFF PASS (44 of 44 rows, 3 of 3
planted faults caught) and `signoff run signoff/core.toml --release` SIGNOFF PASS, both with
exit 0, in 18 min 33 s together with the build of the drawn core. In that clone, as in CI, there
is no copy of the locked limits beside the project, so the lock check was not applicable there;
`signoff lock` in the working checkout found the project's copy equal to the lock.

What is open is listed in `signoff/pending`, and `docs/review.md` tracks each finding of the
design reviews with the run that covers it.

## 3. Use

bias_ok gives the logic two resets. okb (core alive) rises once the core carries current and
falls on any collapse of vdd; while it is low every register is cleared (code 10000, done 0).
vokb (supply in range) compares a sum of two substrate PNPs' base-emitter voltages with the
supply; it rises at 0.98 to 1.02 V and falls 11 to 28 mV lower; while it is low a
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
