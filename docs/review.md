# Annex-gm design review findings

The plan was reviewed before any circuit was drawn (findings R1 to R14), a second review added
S1 to S4, the review of the first cut found F1 to F8, and the review of the revised plan P1 to
P5. The review of the built specification found G1 to G8 and the review of part two's plan
H1 to H4 (section 7). Each finding is covered by the test or run named in its row; section 8
gives the earlier findings' rows on the present design.

Unless a row names another command, its result comes from `signoff run
signoff/annex_gm.toml` in the clean-clone CI run (`.ci/run`) of commit 1429d6a on 2026-12-25,
at tt (27 C, 1.2 V), ss_cold (-40 C,
1.08 V, passives wcs) and ff_hot (85 C, 1.32 V, passives bcs), in the order tt, ss_cold,
ff_hot. Whole-circuit figures simulate the drawn core from its extracted netlist (capacitance)
with the other blocks as schematics carrying wire loads ("extracted" below).

## 1. First review

| id  | failing case in the plan | covered by | result now | left for later |
|-----|--------------------------|------------|------------|----------------|
| R1  | comparator kickback on unequal source networks walks the code to 00000 | cmp bench (trip point through the replica string and leg on inp, 20 kOhm with 0, 10, 30 pF on inn, extracted core); calibrate at every corner; `make sweep-pin` | trip_lsb 0.03, 0.05, 0.05; calibrate codes 16, 10, 23 with trim residual 0.13, 0.03, 0.21 %; pin sweep in section 3 | none |
| R2  | trim code polarity inverted | trim bench at 32 codes, both strings, extracted core; RTL reference model with R(code) = R_base + code x R_lsb | monotonic, steps 0.951 to 1.183 LSB; span -21.6/+20.3 % at tt | none |
| R3  | en low discarded the code; flops wake random under a ramp | rtl bench (en low after done, en high again, reset with en high at time 0); calibrate with en high from t = 0; `make sweep-en`; tests/test_cosim.py (okb before the first clock edge) | rtl failures 0, reset_unknowns 0; done at every corner; en run in section 3; cosim test passes | none |
| R4  | passive start-up leg keeps injecting | startup bench (extracted core): settle_us and inject_pct | settle 8.70, 9.43, 8.33 us; injection 0.0032, 0.00001, 0.092 % of I_core | none |
| R5  | body effect holds gm*R below one | `make char` (K = 14/3 in units, W = 1.2 um, L = 4 um); calibrate at every corner; model bench (the model's gm*R with Mn2's body effect, n1 and n2 from the core's op, against a transistor search) | gm*R_ext - 1 after calibration +0.17, -1.26, +0.51 %; the model predicts +0.14, -0.83, +0.08 % on the same codes, 0.03 pp from the transistors at tt (row model_agreement, limit 2 pp) | none |
| R6  | headroom at 1.08 V, ss, -40 C | headroom bench, every bias device, legs on at codes 0 and 31, outputs loaded (also `signoff sim signoff/annex_gm.toml headroom --corner tt,ss_cold,ff_hot` at commit 9aaf278, the same figures) | least margin 98.4, 60.6, 68.5 mV (limit 50 mV) | crossings: section 5 |
| R7  | the search truncates | trim bench (replica offset), `make sweep-rext` | replica 0.50 LSB below main; sweep in section 3 | none |
| R8  | mismatch mean not budgeted | calibrate, 30 fixed-seed samples at tt (row gmr_mismatch); `make breakdown` (section 4, F3) | mean +0.72 %, sigma 1.68 %, mean +- 3 sigma -4.33 to +5.77 % (limit +-12 %, aim +-8 %); code 14 to 18, sigma 0.94 LSB | none |
| R9  | supply sensitivity multiplied by the loop | supply bench at every corner (extracted core) | 2.84, 4.23, 2.32 % (limit 6 %) | none |
| R10 | a plain loop break unloads g1 | loopgain bench, Tian's double injection at the g1-g2 join, codes 0, 16, 31, extracted core | t_dc 0.576, 0.565, 0.588; the largest \|T\| is at DC | none |
| R11 | one cycle of settling per bit | FSM with two settling cycles and a compare cycle per bit; calibrate trim residual | trim residual 0.13, 0.03, 0.21 % | none |
| R12 | the drawn core needs a configuration of kind analog | `signoff run signoff/core.toml` (the same CI run; also at commit 9aaf278 alone): drc, lvs, pex, area, core current at code 16, rule script, planted layout fault | SIGNOFF PASS; 123.7 x 66.8 um; Mn1 5.051, 3.146, 7.669 uA against the schematic's +-2 %; rule script 0 on all six rules; fault switch_last_contact caught by lvs | none |
| R13 | R_ext open or shorted | rtl bench (code to a rail, done rises); `make sweep-fault` on the extracted core; docs/datasheet.md, section 8 | rtl: codes 11111 and 00000 with done; extracted core in section 3; the datasheet states it | none |
| R14 | CI time unbudgeted | cpu_s of every calibrate run; `make test` prints the time of each bench | 133 to 135 s a whole-circuit run in the CI run (stretch row 180 s, met); CI time in section 4, F7 | none |

## 2. Second review

| id | failing case | covered by | result now |
|----|--------------|------------|------------|
| S1 | done stays high from the old calibration while a new search runs | rtl bench cases (en low after done, en high again, short en pulses); `make sweep-en` | fixed: done = done_q & en, done_q cleared while en is low and set only when a search completes; rtl failures 0 |
| S2 | en dropped during a search leaves an untested trial code | rtl bench drops en at 12 points of a search and in the final cycle; planted fault trial_code_kept (tests/faults) | fixed: trial drives the replica only, the last completed code is kept and restored, done low; the faults check of the sign-off passes (the planted fault fails the rtl bench) |
| S3 | bias_ok trips near vdd = 0.5 V, and the logic is clocked below 1.08 V | calibrate row release_vdd; bias_ok bench rows (ramps of 10 us, 100 us, 1 ms, a dip to 0 V, a droop to 0.95 V) | fixed: release at 1.200, 1.080, 1.154 V on the 10 us ramp; on a 1 ms ramp at 0.999, 1.022, 0.978 V; after a dip to 0 V and a 10 us ramp back the release that holds comes at 1.200, 1.080, 1.154 V (at ss_cold both resets read high for about 1 us near 0.55 V first, design notes, section 6) |
| S4 | the required output-noise model has no bench | model bench: .noise of the core and omirror with each output into its radio load, at every corner, the trim array's rppd noise checked present; the model's hand equation beside it (section 6) | iout1 noise at 1 kHz 35.3, 29.4, 41.0 pA/sqrt(Hz), at 1 MHz 5.10, 4.28, 5.89 pA/sqrt(Hz), 10.2, 8.6, 11.8 nA rms from 1 kHz to 10 MHz (estimates from .noise); rppd 9.3, 9.6, 8.9 % of the noise power; the hand equation within 2 to 5 % at 1 kHz and 13 to 16 % low at 1 MHz |

## 3. Recorded runs on odd boards

These runs are make targets, recorded here and not part of CI. sweep-rext and sweep-en ran
through `signoff sim signoff/annex_gm.toml calibrate` at tt with the board condition as a
sign-off parameter, on the extracted core, on 2026-12-25 at commit 380bda1, before the high
range. sweep-fault, sweep-pin and sweep-ramp were run again on 2026-12-26 at commit b7d968e (the
high range built; `make sweep-fault`, `make sweep-pin JOBS=2`, `make sweep-ramp`). sweep-fault
and sweep-ramp now run configurations of their own (benches/board_fault.toml,
benches/board_ramp.toml, each with the rows that apply to that board, G8), so they exit 0 when
their runs complete and the board meets its rows: `make sweep-fault` and `make sweep-ramp` exited 0.

| target | board | code | result |
|--------|-------|------|--------|
| `make sweep-rext` (R7) | R_ext = 20 kOhm + k/4 LSB, k = -4 to 4 (19730 to 20270 Ohm) | 15, 15, 15, 16, 16, 16, 16, 17, 17 | rounds to the nearest code; largest trim residual 0.78 % at 19865 Ohm, against LSB/2 plus 0.25 LSB of comparator budget (1.0 %); gm*R_ext - 1 within 0.97 % |
| `make sweep-fault` (R13, G8) | R_ext shorted (1 Ohm), open (1e12 Ohm) | 0, 31 | the code runs to the rail, done rises 28.5 us after the ramp in both; outputs 14.8 and 7.5 uA in the low range, 51.0 and 23.7 uA in the high; rows short_code, open_code and fault_done met, exit 0 |
| `make sweep-pin` (R1, G5) | pin load 0, 10, 30, 50, 70, 100 and 150 pF | 16, 16, 16, 16, 16, 15, 15 | up to 70 pF the code, gm*R_ext (0.9949) and trim residual (0.28 %) are those of 10 pF; at 100 pF (tau 2 us with 20 kOhm) and 150 pF the code is one LSB lower, gm*R_ext 1.0100 and trim residual 1.30 % (limit 3 %). The largest pin load run at which the code equals the 10 pF code is 70 pF; 70 to 100 pF was not run |
| `make sweep-en` (R3, S1) | en low for 5 us from 49.5 us (after done), then high | 16, then 16 | done falls at once (0.12 uV while en is low), a second search ends on the same code with done high |
| `make vwork` (F2) | one search at a fixed supply of 0.55 to 1.08 V, resets from the bench (`signoff sim benches/records.toml search`), tt, ss_cold, ff_hot; at commit 9aaf278, the deck's level change of 380bda1 coming in during the run, which reads the same at a fixed supply | tt 15 from 0.55 to 0.7 V, 16 from 0.75 V; ss_cold 24 at 0.55, 8 at 0.6, 9 at 0.65 and 0.7, 10 from 0.75 V; ff_hot 23 at every supply | V_work, the lowest supply at which the search ends within 1 LSB of its code at 1.08 V: 0.65 V at ss_cold, at most 0.55 V at tt and ff_hot. The falling threshold (0.978 V least then, with the second detector, 0.968 V at mean - 3 sigma) lay 0.3 V above it; with the third detector it reads 0.965 V least, 0.968 V at mean - 3 sigma |
| `make sweep-ramp` (F2, G8), CORNER=tt | a 1 ms supply ramp with en tied high, on the circuits of b7d968e (Magic's extraction), 2026-12-26 | 16 | the same code as after the 10 us ramp; the logic left reset at 1.001 V and done rose 139.5 us before the ramp's end (the row ramp_done takes done_us as printed); gm*R_ext - 1 -0.51 %, gm*R_ext / 2 - 1 -2.21 % in the high range; rows ramp_gmr, ramp_trim, ramp_done and ramp_gmr_hi met, exit 0. The earlier run at ss_cold (commit 9aaf278, code 10) was not repeated |

## 4. Review of the first cut (F1 to F8) and of the revised plan (P1 to P5)

| id | failing case | covered by | result now |
|----|--------------|------------|------------|
| F1 | headroom: -102 mV at ff_hot (omirror's cascode-bias sink, code 0), 15 mV at ss_cold (Mn2's cascode) | headroom bench; design notes, section 3 | met at the three corners: 98.4, 60.6, 68.5 mV (at code 0 it misses at three crossings, section 5). The PMOS cascodes take their bias from a self-cascode fed by one Mn1 unit (its Vsd grows with current and temperature as the mirrors' Vds,sat does); mirror units 24u/4u; Mn2's cascode 8u/0.3u with xmmc1 10u/0.5u |
| F2 | the logic left reset at 0.49 V (tt) on a 200 us ramp; codes one LSB off; a second release at 0.62 V after a dip; a README workaround | bias_ok bench with its loads at every corner (rows release_time, vok_rise, vok_fall, release_low, dip_okb, droop_okb, droop_vokb, droop_back); vok_threshold over 30 mismatch samples; rtl cases 11 to 17 (droop after done with en high and low, droop mid-search at each kind of cycle, en rising in a droop, short vok pulse, vok falling in the last cycle, dip to 0 V); calibrate release_vdd; `make vwork`; `make sweep-ramp` | two resets: okb (core alive) clears every register; vokb (supply in range, hysteresis) aborts or holds off a search and is ignored after done. The third detector compares two substrate PNPs with the supply (design notes, section 6). Rising threshold 0.999, 1.022, 0.978 V on a 1 ms ramp, mean + 3 sigma 1.029 V (limit 1.05); falling 0.986, 1.011, 0.965 V, mean - 3 sigma 0.968 V (limit 0.95 at 3 sigma, 0.955 at the corners); release_time 10.7, 13.2, 8.7 us; done 27.5, 29.5, 25.5 us after the 10 us ramp (budget 35 us, limit 50 us); rtl failures 0; V_work and the 1 ms whole-circuit ramp below. The README's workaround is gone |
| F3 | mismatch: code 12 to 20 (sigma 2.1 LSB) with R_trim the same in every sample; gm*R_ext mean +1.9 %, +3 sigma +11.3 % | `make breakdown` (the 30 samples with mismatch on one group at a time); cmp_offset over 30 samples; gmr_mismatch | the comparator's latch was the term (breakdown on the first cut's core: comparator 2.13 LSB sigma, its latch 1.94, its pair 0.64, legs 0.41, core 0); latch resized (NMOS 4u/2u, PMOS 8u/0.5u); offset -9.33 to +9.21 mV at 3 sigma (limit +-10). Centred by the core's sizing (K = 14/3 in units): mean +0.72 %, mean +- 3 sigma -4.33 to +5.77 % (aim +-8 %). Breakdown on the final design (`make breakdown JOBS=6 REUSE=1 VARIANTS="cmp legs core"`, the 30 samples of the sign-off run at commit 3b94446, at commit 9aaf278): code sigma 0.94 LSB with all mismatch, 0.86 with the comparator's alone, 0.41 with the legs' alone, 0 with the core's alone (the strings match); gm*R_ext sigma 1.65, 1.16, 0.61 and 1.09 % (the core moves gm*R_ext with the code fixed) |
| F4 | no wire loads | cw_* capacitors, each named and commented with route length and metal: top/annex_gm.sp on pg, g1, pc, rrep, rext, cmp_clk, cmpo, on_b, okb, vokb, cbm4..0, cbr4..0; inside legs (pgl, orep, oext) and omirror on their long nets; the core has none (its extraction replaces them) | in every whole-circuit and block figure of this page |
| F5 | decks read devices by name and typed the radio load as w=3.8u | startup, trim, loopgain, headroom, core_current as command benches: Mn1, Mn2, the start-up device and the trim switch found by their nets (drain and source either way), the radio loads sized as twice Mn1's units (tests/test_netfind.py) | all run on the extracted core, whose devices are renumbered |
| F6 | one set of gates moved the core with every trial; pc dipped and iout1 spiked to 20 uA when the legs switched | separate gates cbm = NOT code and cbr = NOT trial (core, dio, FSM's trial output, cosim, rtl bench); disturb bench (core, legs, omirror, on_b from real edges): rows disturb_edge and disturb_shift | the main string holds the completed code through a search (cosim test: cbm4 low mid-search at code 10000); the legs mirror from a reference of their own (pgl), steered, so no core or output node moves: disturb_edge 0.56, 0.45, 0.72 % (limit 2 %, was 149 %), disturb_shift 0.0004 % (limit 0.1 %) |
| F7 | CI took 16 min 40 s; calibrate_cpu 178 s against 180 s | bench times printed by `make test`; KLU in the whole-circuit and block decks and the loop-gain deck; only the figures' vectors saved | calibrate_cpu 120 to 123 s on the extracted core at commit 3b94446 (334 s before KLU); the loop-gain bench 5 s a corner (140 s before); the clean-clone CI run of commit 80ded9d took 21 min 51 s on 8 cores (budget 30 min), and calibrate_cpu read 185 to 242 s there with every bench running at once; with a largest step of 50 ns in place of 20 ns (the same figures at the three corners) it read 133 to 135 s in the CI run of 1429d6a, which took 19 min 4 s with the model, flow and gate-level benches added |
| F8 | the crossings never run | `make crossings`, section 5 | section 5; what misses there is listed in signoff/pending |
| P1 | a supply detector window of 40 mV that no core-referred threshold holds | vok rows as in F2 | rising threshold at most 1.05 V at tt, ss_cold and ff_hot and at 3 sigma; falling above V_work plus margin and above 0.955 V at the three corners; with the third detector the crossings meet the rising threshold and miss the falling one at ff_passive_wcs only, 0.950 V (section 5) |
| P2 | the core follows every trial code | as F6 | fixed, as F6 |
| P3 | centring by the replica-to-main ratio breaks the trim row | centring by K = 14/3 in units (`make char`); trim_residual | trim residual 0.13, 0.03, 0.21 % (limit 3 %) with gm*R_ext - 1 at +0.17, -1.26, +0.51 % |
| P4 | a shallow dip wipes a good code | two resets; rtl cases 11, 12 (droop after done, en high and low: code and done unchanged) and 17 (dip to 0 V: code 10000, done 0); bias_ok droop rows | rtl failures 0; okb stays above 0.95 V through the droop at the three corners |
| P5 | offset remedies that cannot work; done budget | latch resized (F3); done_time | offset as F3; done 29.5 us worst after the ramp (budget 35 us, limit 50 us) |

## 5. The crossings

`make crossings JOBS=4` (`signoff sim benches/records.toml trim startup loopgain supply headroom
disturb cmp bias_ok calibrate --corner ss_cold,ff_hot_low,ss_passive_bcs,ff_passive_wcs,ss_hot_low,ff_cold_high --samples 0 -j 4`)
ran on 2026-12-26 at commit b7d968e, the high range built, with the extracted core and both
ranges read by each bench. The corners: ss_cold (ss, -40 C, 1.08 V, passives wcs), ff_hot_low
(ff, 85 C, 1.08 V, passives bcs), ss_passive_bcs (ss, -40 C, 1.08 V, passives bcs),
ff_passive_wcs (ff, 85 C, 1.32 V, passives wcs), and two where process and temperature pull the
same way: ss_hot_low (ss, 85 C, 1.08 V, passives wcs) and ff_cold_high (ff, -40 C, 1.32 V,
passives bcs). The command judges every row of signoff/annex_gm.toml at each of them; rows
stated at tt alone (function_tt, trim_span_low and trim_span_high about the nominal
resistance, supply_current_hi) are printed and not judged here.

| bench | ss_cold | ff_hot_low | ss_passive_bcs | ff_passive_wcs | ss_hot_low | ff_cold_high |
|-------|---------|------------|----------------|----------------|------------|--------------|
| trim: span low / high, % | -14.5 / +31.0 | -28.5 / +9.4 | -29.7 / +8.5 | -13.0 / +32.8 | -12.8 / +32.8 | -29.7 / +9.1 |
| trim: steps, LSB | 0.952 to 1.183 | 0.939 to 1.215 | 0.944 to 1.217 | 0.959 to 1.131 | 0.944 to 1.216 | 0.960 to 1.145 |
| trim: high range against half the low, % (trim_half) | 0.020 | 0.430 | 0.037 | 0.238 | 0.076 | 0.284 |
| startup: settle us, injection % | 7.96, 1.2e-05 | 8.28, 0.071 | 8.14, 7.6e-06 | 6.55, 0.14 | 8.71, 0.0056 | 6.27, 0.0013 |
| loopgain: t_dc low / high range | 0.589 / 0.611 | 0.591 / 0.611 | 0.597 / 0.620 | 0.584 / 0.620 | 0.586 / 0.604 | 0.588 / 0.613 |
| supply: core change % low / high | 0.90 / 0.94 | 0.43 / 1.18 | 0.99 / 1.04 | 0.27 / 0.78 | 0.91 / 1.40 | 0.38 / 0.68 |
| headroom: least margin mV low / high | 84.9 / 30.4 | -74.7 / -146.8 | 88.7 / 28.6 | 74.5 / 26.3 | -81.6 / -137.2 | 62.2 / 48.4 |
| disturb: edge %, shift % | 0.35, 0.0056 | 0.29, 0.00025 | 0.29, 0.0002 | 0.71, 5.8e-05 | 0.18, 0.00023 | 1.34, 9.5e-05 |
| cmp: trip LSB | 0.055 | 0.055 | 0.070 | 0.023 | 0.023 | 0.055 |
| bias_ok: rise / fall V, least release over the ramps V | 1.025 / 1.010, 1.025 | 0.979 / 0.971, 0.979 | 1.034 / 1.024, 1.034 | 0.966 / 0.950, 0.966 | 0.987 / 0.976, 0.987 | 1.021 / 1.002, 1.021 |
| calibrate: code, \|gm*R_ext - 1\| %, trim residual %, done after the ramp us | 10, 3.60, 0.151, 32.5 | 23, 0.87, 0.393, 27.5 | 24, 3.48, 0.021, 30.5 | 9, 0.61, 0.306, 27.5 | 9, 1.88, 0.422, 29.5 | 24, 0.56, 0.419, 28.5 |
| calibrate: \|gm*R_ext / 2 - 1\| % in the high range; the radio's device, low / high range % | 3.27; 3.60 / 3.27 | 2.53; 0.93 / 2.51 | 3.15; 3.48 / 3.15 | 2.48; 0.68 / 2.46 | 4.38; 1.87 / 4.38 | 1.16; 0.56 / 1.16 |
| calibrate: supply current less the outputs, low / high range uA; CPU s | 10.8 / 33.3; 212 | 21.9 / 66.1; 211 | 11.1 / 33.6; 211 | 22.2 / 66.7; 210 | 20.7 / 66.0; 229 | 12.5 / 34.5; 245 |

Every corner calibrates, in both ranges: \|gm*R_ext - 1\| at most 3.60 % and \|gm*R_ext / 2 - 1\|
at most 4.38 %, with the codes of the run before the high range (10, 23, 24, 9, 9, 24). What
misses there stays listed in signoff/pending under records:spec:ROW, with its figure:

- headroom at code 0 (G6): Mn2's cascode xmmc2 lies 74.7 mV below Vds,sat at ff_hot_low and 81.6
  mV below at ss_hot_low in the low range, and 146.8 and 137.2 mV below in the high range, where
  the row misses at every crossing (26.3 to 48.4 mV elsewhere). The misses of the run before the
  high range (the output mirror's cascode-bias sink at 85 C, 1.08 V; 17 mV at ss_passive_bcs)
  are gone with H3's bias and the cascoded mirror: 88.7 mV at ss_passive_bcs. Calibrated parts
  at ff_hot_low and ss_hot_low run at codes 23 and 9, not 0. The cause and the three attempts
  are in docs/design-notes.md, section 7.
- the supply detector's falling threshold at ff_passive_wcs: 0.950 V against 0.955 V, as before
  (design notes, sections 4 and 6).
- trim_half at ff: 0.430 % at ff_hot_low, 0.284 % at ff_cold_high and 0.238 % at ff_passive_wcs
  (limit 0.2 %, 0.189 % at ff_hot); gm*R_ext / 2 there reads within 2.53 % of one.
- calibrate_cpu (stretch): 210 to 245 s, against 180 s, before the joined extraction (design notes, section 7).

The run before the high range (2026-12-25, commits 9aaf278, 380bda1 and dd551e5, in this
file's history) read the same codes; its supply change was 2.1 to 4.8 %, now 0.27 to 0.99 %
with the cascoded core mirror.

## 6. The model, the logic's flow and the planted faults

The model bench (`signoff sim signoff/annex_gm.toml model --corner tt,ss_cold,ff_hot --samples
0`, commit 4cd8832 on 2026-12-25, core extracted) simulates the model's parameters and a
transistor search of the core, legs and comparator at each corner, with no FSM and no supply
ramp. The flow and gate-level benches (`signoff sim signoff/annex_gm.toml flow gates`, the same
day at commit 5a73879, and again on the merged tree) run the kit's stock OpenROAD flow. The
faults are [[fault]] entries of the two configurations, each a patch applied to a copy. The
clean-clone CI run of commit 1429d6a, with the third supply detector, gave the same model and
flow figures to the digits tabled here (model noise aside, which moved by a few % with the new
detector's devices on g1), met every row, caught every planted fault, and ended SIGNOFF PASS for
both configurations.

| item | covered by | result now |
|------|------------|------------|
| model agreement | row model_agreement: \|model - transistors\| of gm*R_ext after calibration at tt | 0.03 pp (limit 2 pp); 0.42 and 0.43 pp at ss_cold and ff_hot; codes 16, 10, 23 for both |
| the model's prediction | own row model_gmr, \|gm*R_ext - 1\| that the model predicts, every corner (limit 8 %) | 0.14, 0.83, 0.08 % |
| the bench's transistor search | own row search_gmr, every corner (limit 8 %) | 0.17, 1.26, 0.51 %, the whole-circuit calibration's figures |
| the model's core equation | check_gmr_pp over the 32 codes, theta fitted at code 16 | 0.31, 1.57, 0.44 pp (the 1995 interpolation: 1.72, 2.80, 1.01 pp; design notes, section 5) |
| logic's timing | row flow_slack: routed block at the slow and fast Liberty corners, 5 % derate, setup and hold | +0.107 ns (hold, fast corner); setup about 499 ns at both |
| logic's routing | row flow_violations: router DRC violations plus unrouted nets | 0; 171 cells, 2783 um2 |
| logic on its routed netlist | own rows gates_bench and gates_reset: the Icarus bench and the reset test on the flow's 6_final.v with the kit's cell models (zero delay) | 0 failures, 0 unknown outputs after reset |
| planted logic fault trial_code_kept | [[fault]] of annex_gm, fails spec:rtl_bench | caught in the CI run of 1429d6a (faults of annex_gm: 3 of 3 caught) |
| planted layout fault switch_last_contact | [[fault]] of core, `make layout`, fails lvs | caught in the CI run of 1429d6a (faults of core: 1 of 1 caught) |
| planted circuit fault fault_circuit_model | the R_ext leg's second mirror unit wired to the replica leg (tests/faults/fault_circuit_model.patch): the legs' ratio, a parameter of the model, moves to 3 | fails spec:model_gmr: the model predicts 13.9 to 36.4 % (limit 8 %) at the three corners (model bench on a patched copy) |
| planted circuit fault fault_circuit | the output mirror's cascode-bias top device at l=0.4u in place of 4u (tests/faults/cascode_bias_length.patch) | fails spec:headroom: -73.6 mV at ss_cold and -137 mV at ff_hot, below 50 mV at all three corners (headroom bench on a patched copy) |

## 7. Review of the built specification (G1 to G8) and of part two's plan (H1 to H4)

Figures of this section come from the clean-clone CI run of commit e9ecb7f on 2026-12-26 (`.ci/run`
with an empty HOME; exit 0 in 25 min 53 s on 8 cores, with two recorded runs beside it), the high range built, unless a row names another run.

| id | failing case | covered by | result now |
|----|--------------|------------|------------|
| G1 | `make calibrate` on a fresh clone found no drawn core | every target that simulates the core depends on it: calibrate, crossings, breakdown, sweeps, sweep-ramp, vwork, curves, model and model-records on `pex` (the drawn core and its joined extraction), `test` on `layout pex`; the README's two commands on a fresh clone with an empty HOME | `make calibrate` on a fresh clone with an empty HOME built the cosim library and the drawn core and printed its figures (code 16, gm*R_ext 0.9949, done 28.5 us after the ramp), exit 0: at commit ff32856 in 4 min 13 s, and at commit 3c7c863 (with the joined extraction) in 1 min 46 s, 2026-12-26; `.ci/run` as above |
| G2 | a wall-clock time-out stopped the cmp bench in CI | benchlib's ngspice.run has no wall clock (the sign-off's bench minutes bound a run); the cmp bench finds the trip point by bisection, eight transients a pin load | cmp: 122 s of CPU at tt against 231 s with the climb (`signoff sim signoff/annex_gm.toml cmp --corner tt`, commit 1282d05's circuits); trip points 0.039, 0.055, 0.055 LSB |
| G3 | the radio's device read up to 1.7 pp worse than Mn1 | own rows client_gmr and client_gmr_hi (six Mn1 units, diode-connected, on iout1, read in the calibrate deck), mirror_ratio and mirror_ratio_hi (iout / (2 I(Mn1)) - 1 within 0.5 %); the fix: Mp1 under the outputs' cascode unit on pc (the core's mirror cascoded alike), design notes section 7 | client_gmr 0.51, 3.60, 1.07 % and client_gmr_hi 2.21, 3.27, 2.08 % (limit 8 %); the radio's device reads Mn1's figure within 0.07 pp; mirror_ratio 0.004, 0.0003, 0.11 % and mirror_ratio_hi 0.15, 0.19, 0.09 % (limit 0.5 %) |
| G4 | the comparison's LSB shrinks at the slow corner (1.65 mV against 2.8 mV at tt) while the offset does not | open, for a later step; mismatch runs at tt only | open: the legs' ratio and the comparator are unchanged; the review's figures stand (code sigma 1.48 LSB in a mismatch run at ss_cold, gm*R_ext - 1 -7.4 to +5.7 % at 3 sigma there); at tt now gmr_mismatch -5.50 to +5.08 % at mean +- 3 sigma, codes 14 to 18 (sigma 0.99 LSB) |
| G5 | 100 pF on the rext pin moved the code one LSB | `make sweep-pin` with 0, 10, 30, 50, 70, 100 and 150 pF (section 3); docs/datasheet.md, section 8 | the code equals the 10 pF code up to 70 pF, one LSB lower at 100 and 150 pF (trim residual 1.30 %, limit 3 %) |
| G6 | the crossings' headroom at code 0 | `make crossings`, both ranges (section 5) | open: the old misses (the output mirror's sink, a core device at ss_passive_bcs) are gone; Mn2's cascode at code 0 misses at 85 C, 1.08 V in both ranges (-74.7 and -81.6 mV low, -146.8 and -137.2 mV high); listed in signoff/pending with H1's three attempts |
| G7 | the supply current grew to 15.8 uA at tt | open, for a later step: row supply_current (limit 30 uA) and supply_current_hi (own, 60 uA) | open: supply_current 16.3 uA at tt (limit 30 uA); 49.1 uA in the high range (supply_current_hi, limit 60 uA) |
| G8 | make sweep-fault and sweep-ramp exit non-zero on runs that completed | benches/board_fault.toml and benches/board_ramp.toml judge only the rows of their board; done before the end of a slow ramp is printed as it is (as_printed) | `make sweep-fault` exited 0 (section 3); `make sweep-ramp` exited 0 at tt (section 3) |
| H1 | no headroom in the high range at ss_cold | Mn2's cascode biased by a follower from rtop, widened by hs; the mirror cascoded on pc; `make char` in both ranges (design notes, section 7); rows headroom and headroom_hi | headroom 76.3, 84.9, 83.3 mV; headroom_hi 33.3, 30.4, 13.6 mV at code 0 (limit 50): out of reach after three recorded attempts (docs/attempts/headroom_hi_1.md to _3.md), listed in signoff/pending |
| H2 | hs frozen by the FSM's clock gate | hi synchronized on the free-running clk; hs a flop on clk, hs = hi_s2 AND completed AND no search running; rtl bench cases (hi high from power-up, hi rising and falling after done with en high and low, hi toggled mid-search, okb dip and vok droop with hi high); planted fault hs_gated_clock; rows range_settle, range_hold, startup_hi, startup_hi_code | rtl failures 0; the planted fault is caught by the rtl bench (faults of annex_gm: 4 of 4 caught); range_settle 3.27, 3.28, 3.27 us (limit 20), range_hold 0 changes, startup_hi 28.5, 32.5, 26.5 us after the ramp, the same code as with hi low at every corner |
| H3 | the output mirror's cascode bias fails at ff_hot in the high range | omirror: four mirror and four wide cascode units an output, a self-cascode bias with a minimum-length replica, a top that hs widens, a sink at a quarter of Mn1's density (design notes, section 7); headroom rows | the output mirror's least device keeps 57.3, 75.5 and 50.2 mV in the high range and 76.3 mV or more in the low (headroom bench, CI e9ecb7f's logs); the misses of headroom_hi are Mn2 and its cascode in the core (H1) |
| H4 | CI over 30 minutes | the calibrate deck reads the high range 5 us after the low; the range changes in a deck of their own (benches/range.py); the drawn core simulated from its extraction with each transistor's fingers joined (layout/merge_fingers.py, design notes section 7); the two sign-offs side by side; `make test` prints each bench's time | calibrate_cpu 152 to 157 s (103 s alone at tt; 276 to 286 s in the CI run of 1e94c21, before the fingers were joined; stretch row 180 s); CI exit 0 in 25 min 53 s on 8 cores with two recorded runs beside it, and in 18 min 18 s alone for commit 3c7c863 (calibrate_cpu 126 to 131 s) |

## 8. The earlier findings' rows on the present design

Sections 1, 2, 4 and 6 give each finding's result as run before the high range (CI 1429d6a). The
rows that cover them read as follows in the CI run of e9ecb7f, with the high range built and the
core redrawn (tt, ss_cold, ff_hot).

| finding | row | CI 1429d6a | CI e9ecb7f |
|---------|-----|------------|------------|
| R1 | cmp_trip, LSB; calibrated codes | 0.03, 0.05, 0.05; 16, 10, 23 | 0.039, 0.055, 0.055; 16, 10, 23 |
| R4 | startup, us; startup_injection, % | 8.70, 9.43, 8.33; 0.0032, 0.00001, 0.092 | 7.36, 7.85, 6.93; 0.0033, 0.00001, 0.092 |
| R5, P3 | gmr, gm*R_ext - 1, %; trim_residual, % | +0.17, -1.26, +0.51; 0.13, 0.03, 0.21 | -0.51, -3.60, +1.01; 0.28, 0.15, 0.12 |
| R6, F1 | headroom, mV (low range) | 98.4, 60.6, 68.5 | 76.3, 84.9, 83.3 |
| R8, F3 | gmr_mismatch, mean +- 3 sigma, %; code spread | -4.33 to +5.77; 14 to 18 | -5.50 to +5.08; 14 to 18 |
| R9 | supply_sensitivity, % | 2.84, 4.23, 2.32 | 0.74, 0.90, 0.43 |
| R10 | loop_gain | 0.576, 0.565, 0.588 | 0.588, 0.589, 0.596 |
| R12 | signoff/core.toml | PASS, 123.7 x 66.8 um | PASS, 142.5 x 92.2 um, both ranges' core current |
| R14, F7, H4 | calibrate_cpu, s; CI time | 133 to 135; 19 min 4 s | 152 to 157; 25 min 53 s |
| F2, P1 | vok_rise, vok_fall, V | 0.999, 1.022, 0.978; 0.986, 1.011, 0.965 | 1.001, 1.025, 0.980; 0.986, 1.010, 0.966 |
| F6 | disturb_edge, %; disturb_shift, % | 0.56, 0.45, 0.72; 0.0004 | 0.42, 0.34, 0.57; 0.0056 |
| S3 | release_vdd, V | 1.200, 1.080, 1.154 | 1.200, 1.080, 1.306 |
| S4 | iout1 noise at 1 kHz, pA/sqrt(Hz) | 35.3, 29.4, 41.0 | 33.2, 28.3, 38.2 |

gm*R_ext - 1 at ss_cold moved from -1.26 to -3.60 % with Mp2 a plain diode (design notes, section
7), within the 8 % limit; the calibration still sets the trim resistor to R_ext there (residual
0.15 %).

## 9. Corrections to the documents

| id | statement | now |
|----|-----------|-----|
| C1 | compliance vdd - 0.21 V in both ranges; okb falls on any vdd collapse | compliance stated for the low range only; okb falls at 0 V, not in a 0.3 V dip (datasheet 3, 5, 8, 9; README 3) |
