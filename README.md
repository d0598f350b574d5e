# Annex-gm

Annex-gm is a constant-gm bias generator for the LNA and mixer of a low-power radio on IHP
SG13G2. A beta-multiplier of sg13_lv devices sets the transconductance of its core device Mn1
to the inverse of its rppd resistor, and a successive-approximation calibration at start-up
trims that resistor against one external 20 kOhm resistor, so gm(Mn1) = 1/R_ext at every
corner. Two cascoded 10 uA currents go to the radio, together with the 5-bit trim code and a
done flag. It runs from 1.08 to 1.32 V and a 1 MHz clock, from -40 to 85 C.

## 1. Block diagram

```
        vdd ─────────┬──────────────┬────────────────┬─────────────┐
                     │ pg           │ pg, pc         │ pg, pc      │
  ┌──────────────────┴───┐   ┌──────┴──────┐   ┌─────┴──────┐      │
  │ core                 │   │ legs        │   │ omirror    │ iout1 ──► LNA
  │  bmult  Mp1 Mp2      │   │ 2 cascoded  │   │ cascode    │ iout2 ──► mixer
  │         Mn1 (g1)     │   │ 2 x I_core  │   │ bias → pc  │
  │         Mn2 = 5 Mn1  │   │ copies, off │   └────────────┘
  │         units, casc. │   │ after cal.  │
  │  startup leg         │   │ orep   oext ├─────────────────── rext pin ── R_ext 20k
  │  trim_array: main    │   └──┬──────┬───┘
  │   (rtop) + replica   ├─rrep─┘      │         ┌──────────────┐
  │   (rrep), cb[4:0]    │             └── inn ─►│ cmp: sampled │
  └──────────▲───────────┘   rrep ─────── inp ──►│ input nets + │── cmpo
             │ cb[4:0] = NOT code                │ StrongARM    │
  ┌──────────┴──────────────────────────────┐    └──────▲───────┘
  │ dio: kit standard cells re-drive every  │ cmp_clk   │
  │ logic signal with real edges on vdd     │───────────┘   bias_ok ── por_n
  └──────────▲──────────────────▲───────────┘   (core alive, then 8 to 16 us delay)
             │ bridges           │
       ┌─────┴──────────────────┴───────┐
       │ annex_fsm (SystemVerilog SAR,  │◄── clk (1 MHz), en, por_n, cmpo
       │ d_cosim through Verilator)     │──► done, code[4:0] pins
       └────────────────────────────────┘
```

## 2. Results

The table below gives every row of the specification's locked limits, with the worst value
over the corners it is judged at. Every figure comes from the schematic: first-cut transistors
with the FSM under d_cosim, no layout yet. The figures come from `make test` (the whole
`signoff run signoff/annex_gm.toml`) on a clean clone on 2026-12-25, at tt (27 C, 1.2 V),
ss_cold (-40 C, 1.08 V) and ff_hot (85 C, 1.32 V); it ended SIGNOFF OPEN.

| row | limit | worst value | at | status | from |
|-----|-------|-------------|----|--------|------|
| gmr: \|gm·R_ext − 1\| after calibration | <= 8 % | 2.79 % | ss_cold | met | schematic |
| gmr_mismatch: mean +- 3 sigma, 30 samples | +-12 % | -7.45 to +11.27 % | tt | met | schematic |
| trim_residual: \|R_trim/R_ext − 1\| | <= 3 % | 0.21 % | ff_hot | met | schematic |
| done_time after the 10 us ramp | <= 50 us | 39.5 us | ss_cold | met | schematic |
| supply_sensitivity: core current, 1.08 to 1.32 V | <= 6 % | 2.74 % | ss_cold | met | schematic |
| loop_gain: t_dc | <= 0.8 | 0.578 | ff_hot | met | schematic |
| supply_current after calibration, less the outputs | <= 30 uA | 11.3 uA | tt | met | schematic |
| drift of gm·R_ext, -40 to 85 C, code frozen (stretch) | <= 10 % | 2.80 % | tt | met | schematic |
| function_tt: worse output against 10 uA | <= 10 % | 0.35 % | tt | met | schematic |
| function: worse output against 10 uA | <= 50 % | 29.5 % | ff_hot | met | schematic |
| stability: largest \|T\| from 1 Hz to 10 GHz | <= 0.9 | 0.578 | ff_hot | met | schematic |
| startup: core within 2 % from the ramp's start | <= 15 us | 9.25 us | ss_cold | met | schematic |
| model_agreement | <= 2 pp | not built | | pending | model |
| rtl_bench: failures | 0 | 0 | no corner | met | logic |
| rtl_reset: unknown outputs | 0 | 0 | no corner | met | logic |
| flow_slack | >= 0 ns | not built | | pending | flow |
| flow_violations | 0 | not built | | pending | flow |

After calibration at tt the code is 10000, gm·R_ext is 1.0265, both outputs carry 9.97 uA and
done rises 34.5 us after the ramp ends. One whole-circuit calibration took 82 to 94 s of CPU
in that run.

The design's own rows follow, from the same run.

| row | limit | worst value | at | status |
|-----|-------|-------------|----|--------|
| trim_span_low, R(code 0) against 20 kOhm | <= -20 % | -21.6 % | tt | met |
| trim_span_high, R(code 31) against 20 kOhm | >= +20 % | +20.3 % | tt | met |
| trim_reach, 20 kOhm inside the range | >= 5 % | 9.66 % | ff_hot | met |
| trim steps, in LSB | 0.5 to 1.5 | 0.951 to 1.182 | ff_hot, ss_cold | met |
| cmp_trip through the real input networks | <= 0.25 LSB | 0.07 LSB | ss_cold | met |
| startup_injection after start-up | <= 0.3 % | 0.065 % | ff_hot | met |
| headroom, least Vds − Vds,sat of the bias devices | >= 50 mV | -102 mV | ff_hot | missed, pending |
| release_time of the logic's reset | <= 30 us | 23.1 us | ss_cold | met |
| release_vdd, supply at that moment | >= 1.07 V | 1.080 V | ss_cold | met |

What is open is listed in `signoff/pending`, and `docs/review.md` tracks each finding of the
design reviews.

## 3. Use

The core-alive detector holds the logic in reset until the core has run for 8 to 16 us. A
search then takes 26 clock cycles: two to synchronize en, eight of settling with the compare
legs on, and three for each bit (set the trial bit, settle two cycles, one comparator
evaluation). done then rises, the legs and the comparator clock stop, and the FSM gates its
own clock. en is a level. en tied high calibrates once at power-up. done falls at once while
en is low and the code holds; the next high en starts a new search. en must stay high until
done, since a search cut short returns to the last completed code with done low. With R_ext
open or shorted the code runs to 11111 or 00000 and done still rises. For a supply ramp slower
than 10 us, raise en once vdd is in range.

The main job, a whole-circuit calibration at the typical corner, prints the code, gm·R_ext,
both currents and the done time:

    make calibrate

The tests, as CI runs them (build from source, pytest, the whole sign-off, the open items and
the time of each bench):

    make test

## 4. Tools

The project needs ngspice 45 with d_cosim and its vlnggen script, Verilator, Icarus Verilog,
Python 3 with pytest, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off command
installed on this machine. `.ci/run` installs the rest. The last line of `signoff run
signoff/annex_gm.toml` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the pending list.

## 5. Files

| folder | contents |
|--------|----------|
| cells/ | one hand-written subcircuit a block (trim_array.sp is typed out by trim_array.py) |
| top/ | the top level annex_gm, the blocks and the FSM's d_cosim instance |
| rtl/, tb/ | the SAR FSM, its cosim wrapper, the Icarus bench, reference model and reset test |
| benches/ | ngspice decks and the command benches with their Python library |
| signoff/ | the configuration, the locked limits' copy and the pending list |
| tests/ | pytest tests of the benches' measurements, cases, and planted faults |
| docs/ | design notes, review findings, characterization table and plot |
