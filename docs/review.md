# Annex-gm design review findings

The plan was reviewed before any circuit was drawn (findings R1 to R14), and a second review
added S1 to S4. Each finding is covered by the test or run named in its row. Results are from
the schematic (first-cut transistors, no layout yet) and were run on 2026-12-25 with
`signoff sim signoff/annex_gm.toml BENCH --corner CORNER` unless the row names another command.

## 1. First review

The following table lists each finding with its coverage and its result now.

| id  | failing case in the plan | covered by | result now | left for later |
|-----|--------------------------|------------|------------|----------------|
| R1  | comparator kickback on unequal source networks walks the code to 00000 | cmp deck (trip point through the replica string and leg on inp, 20 kOhm with 0, 10, 30 pF on inn); calibrate at every corner; `make sweep-pin` (0 and 30 pF at tt) | trip_lsb 0.05, 0.07, 0.03 at tt, ss_cold, ff_hot (at tt -0.01, 0.01, 0.05 LSB for 0, 10, 30 pF); calibrate codes 16, 10, 23 at tt, ss_cold, ff_hot with trim residual 0.13, 0.03, 0.21 %; pin sweep in section 3 | rerun on the extracted core |
| R2  | trim code polarity inverted | trim deck at 32 codes, both strings; RTL reference model with R(code) = R_base + code x R_lsb | monotonic, steps 0.95 to 1.18 LSB at all corners; span -21.6/+20.3 % at tt | none |
| R3  | en low discarded the code; flops wake random under a ramp | rtl bench (en low after done, en high again, reset with en high at time 0); calibrate with en high from t = 0 at every corner; `make sweep-en` | rtl failures 0, reset_unknowns 0; done at every corner; en run in section 3 | none |
| R4  | passive start-up leg keeps injecting | startup deck: settle_us and inject_pct at every corner | settle 8.8, 9.3, 8.6 us; injection 0.0022, 0.0000067, 0.065 % of I_core | none |
| R5  | body effect holds gm*R below one | `make char`; calibrate at every corner | K = 5, L = 4 um, W = 3.8 um; gm*R_ext - 1 after calibration +2.65, +2.79, +1.79 % | model agreement (needs the model) |
| R6  | headroom at 1.08 V, ss, -40 C | headroom bench, every bias device, legs on at codes 0 and 31, outputs loaded, at every corner | missed: least margin 15 mV at ss_cold (Mn2's cascode at code 0), 6 mV at tt and -102 mV at ff_hot (the cascode bias sink in omirror at code 0); listed in signoff/pending | mend the cascode bias and Mn2's cascode |
| R7  | the search truncates | trim deck (replica offset), `make sweep-rext` (R_ext over +-1 LSB in quarter steps) | replica 0.50 LSB below main at every corner; Ron 15.5 to 17.9 Ohm; sweep in section 3 | none |
| R8  | mismatch mean not budgeted | calibrate, 30 fixed-seed samples at tt (row gmr_mismatch) | mean +1.91 %, sigma 3.12 %, mean +- 3 sigma -7.45 to +11.27 % (limit +-12 %); the trim residual alone spreads with sigma 2.9 % | find and shrink the trim search's own mismatch |
| R9  | supply sensitivity multiplied by the loop | supply bench at every corner; gds/Id in `make char` | 2.02, 2.74, 2.12 % (limit 6 %), after cascoding Mn2 | none |
| R10 | a plain loop break unloads g1 | loopgain deck, Tian's double injection at the g1-g2 join, codes 0, 16, 31 | t_dc 0.570, 0.560, 0.578; t_peak the same (the largest |T| is at DC) | none |
| R11 | one cycle of settling per bit | FSM with two settling cycles and a compare cycle per bit; calibrate trim residual at every corner | trim residual 0.13, 0.03, 0.21 % | none |
| R12 | the drawn core needs a configuration of kind analog | not built yet | listed in signoff/pending (core_layout) | with the layout |
| R13 | R_ext open or shorted | rtl bench (code to a rail, done rises); `make sweep-fault` on transistors | rtl: codes 11111 and 00000 with done; transistor run in section 3 | datasheet statement |
| R14 | CI time unbudgeted | cpu_s printed by every calibrate run; `make test` prints the time of each bench | 72 to 120 s a whole-circuit run on this machine (budget 180 s) | none |

## 2. Second review

The following table lists the cases found in the second review.

| id | failing case | covered by | result now |
|----|--------------|------------|------------|
| S1 | done stays high from the old calibration while a new search runs | rtl bench cases (en low after done, en high again, short en pulses); `make sweep-en` | fixed: done = done_q & en, done_q cleared while en is low and set only when a search completes; rtl failures 0 |
| S2 | en dropped during a search leaves an untested trial code | rtl bench drops en at 12 points of a search and in the final cycle; planted fault trial_code_kept | fixed: the last completed code is stored and restored, done low; the planted fault gives 166 failures |
| S3 | bias_ok trips at twice the leaker current, near vdd = 0.5 V, and the logic is clocked below 1.08 V | calibrate row release_vdd (vdd when the logic leaves reset) at every corner | fixed: a delay of 8 to 16 us after the core comes alive; release at 1.200, 1.080, 1.320 V; still open: after a supply dip at ss_cold the release comes again at 0.62 V (listed in signoff/pending) |
| S4 | the required output-noise model has no bench | not built yet | listed in signoff/pending (model): .noise of core and omirror into the radio loads at each corner, printed as an estimate |

## 3. Recorded runs on odd boards

These runs are make targets, recorded here and not part of CI.
Each ran on 2026-12-25 at tt through `signoff sim signoff/annex_gm.toml calibrate`, with the
board condition given as a sign-off parameter.

| target | board | code | result |
|--------|-------|------|--------|
| `make sweep-rext` (R7) | R_ext = 20 kOhm + k/4 LSB, k = -4 to 4 (19730 to 20270 Ohm) | 15, 15, 15, 16, 16, 16, 16, 17, 17 | rounds to the nearest code; largest trim residual 0.78 % (0.58 LSB) at 19865 Ohm, against LSB/2 plus 0.25 LSB of comparator budget (1.0 %) |
| `make sweep-fault` (R13) | R_ext shorted (1 Ohm), open | 0, 31 | done rises at 34.5 us after the ramp in both |
| `make sweep-pin` (R1) | pin load 0 and 30 pF | 16, 16 | gm*R_ext 1.0265 and trim residual 0.13 % in both, as with 10 pF |
| `make sweep-en` (R3, S1) | en low for 5 us from 5 us after done, then high | 16, then 16 | done falls at once (0.1 uV while en is low), a second search ends with the same code and done high |

The mismatch run spreads the trim residual with a sigma of 2.9 % (R_trim from 18.96 to
21.14 kOhm over 30 samples), far above the estimate from the comparator pair and the legs alone.
The row is met, but that spread is the first thing to find when the corners and mismatch are
closed.
