# Annex-gm design notes

Each design failure met while building the first cut: what was seen, why, and what changed.
Figures name the run that made them; runs were made on 2026-12-25 unless stated otherwise.

## 1. Choice of K, L and I_core

The characterization (`make char`, which runs `python3 benches/char/char.py`; table in
`docs/char_gmr.csv`, plot in `docs/char_gmr.png`) simulates the beta-multiplier as built in
bmult: the PMOS mirror, Mn2 as K repeated Mn1 units, the NMOS cascode on Mn2 and R_trim = 20 kOhm.
The design sits where gm*R_trim crosses one with the least spread over the three corners.

The following table gives the chosen point, K = 5, L(Mn1) = 4 um, W(Mn1) = 3.8 um.

| corner  | I_core  | gm*R_trim | n    | gds/Id Mp1 | gds/Id Mn2 | sigma of gm*R | supply change |
|---------|---------|-----------|------|------------|------------|---------------|---------------|
| tt      | 5.03 uA | 1.028     | 1.13 | 0.026 /V   | 0.58 /V    | 1.06 %        | 1.87 %        |
| ss_cold | 3.61 uA | 1.028     | 1.12 | 0.058 /V   | 0.66 /V    | 1.45 %        | 2.67 %        |
| ff_hot  | 6.48 uA | 1.016     | 1.13 | 0.016 /V   | 1.00 /V    | 0.83 %        | 1.89 %        |

- With the cascode, K = 4 sits at gm*R = 0.90 to 0.93 from 3 to 6 uA at every W, K = 6 is above
  1.05 at 5 uA and K = 8 above 1.15. K = 5 crosses one near 5 uA.
- L = 4 um is shared by every NMOS copy on g1. L = 6 um, W = 5 um gives the same gm*R with a
  sigma of 0.82 %, but 5.43 uA at tt and 7.04 uA at ff_hot. L = 2 and 3 um give 1.3 to 1.9 %.
- W = 3.8 um is the narrowest that keeps Mn2's cascode 50 mV above its Vds,sat at ss_cold
  1.08 V (3.6 um leaves 47 mV). Wider devices raise gm*R (4.0 um: 1.032, 4.5 um: 1.040).
- Mn1's area is 15.2 um2. The sigma estimate takes the kit's mismatch figures (SG13G2 ngspice
  model library, LV MOS mismatch section: threshold 3.9 mV um NMOS and 2.2 mV um PMOS, current
  factor 0.5 %um NMOS and 0.33 %um PMOS, one sigma a device) with sensitivities simulated as
  1 mV gate offsets on Mn2 and Mp1. The cascodes are left out of the estimate.
- Mp1 has no cascode: at ss_cold 1.08 V it keeps only 180 to 230 mV above Vds,sat.

## 2. Failures met

**The plain loop misses the supply row.** Symptom: the uncascoded core (K = 4, W = 3.3 um)
changes its current by 7.9 % (tt), 9.7 % (ss_cold) and 6.6 % (ff_hot) from 1.08 to 1.32 V.
Cause: the lv NMOS at l = 4 um in moderate inversion has gds/Id of 0.3 to 0.4 /V, about 22 mV
of threshold per volt of drain, and Mn2's drain follows vdd through the Mp2 diode, which the
loop multiplies. Fix: an NMOS cascode on Mn2's drain (xmmc2, 8u/1u), its gate from a wide diode
stacked on Mn1 (xmmc1, 30u/1u). The supply bench now reads 2.0 % at tt (`signoff sim
signoff/annex_gm.toml supply --corner tt`).

**gm*R fell once cascoded.** Symptom: K = 4, W = 3.3 um went from 0.983 to 0.90. Cause: the
same drain effect had lifted the plain loop's gm*R by about 8 %, because Mn2 sat at 0.5 V of
drain against Mn1's 0.4 V. Fix: the characterization was redone in the cascoded loop, which
moved the choice to K = 5.

**Mn2 as one wide device.** Symptom: a first look with Mn2 drawn as one device K times wider
gave gm*R 10 to 40 % above the same loop with K repeated units. Cause: the kit's width effects
on threshold. Fix: Mn2 is K repeated Mn1 units, as every copy in the design is.

**The cascode's headroom window.** Symptom: equal cascodes left xmmc2 7 mV below Vds,sat at
ss_cold 1.08 V, while a narrower xmmc2 put Mn2 below Vds,sat at ff_hot and cost 10 to 20 % of
gm*R there. Cause: drain2 follows Vgs1, which is highest at ss_cold, where pg is lowest. Fix:
xmmc2 at about a quarter of xmmc1's width and W = 3.8 um. Mn2 at ff_hot still sits 10 to 20 mV
under the model's Vds,sat; gm*R there is 1.016 and the supply change 2.1 %, so it stays.

**The trim span moves with rppd.** The string spans -21.6 % to +20.3 % about 20 kOhm at tt, but
rppd moves it as a whole to -14.6/+30.9 % at ss_cold and -28.6/+9.7 % at ff_hot
(`benches/trim.sp` by hand at each corner). 20 kOhm stays inside at codes near 10 and 23. A
+-20 % span at every corner would need an LSB near 1.9 %. The span rows hold at tt, and the
row trim_reach holds the distance from 20 kOhm to either end at every corner.

**A stale done after a short en pulse.** Symptom: with en low for 30 ns after done, done
(done_q & en) came back for one cycle, until the gated clock let the sequencer see en low.
Cause: done_q was cleared only synchronously. Fix: done_q is cleared asynchronously by
por_n & en, the same net that clears the synchronizer's first flop. A second case, an en pulse
inside the last cycle of a search, set done_q at the final edge; done_q now also needs the
first synchronizer stage high. A fall of en inside the aperture of that final edge can still
leave done_q metastable for one cycle; the next edge clears it.

**Unknowns read on known outputs in Icarus.** Symptom: the reset test counted 2714 unknowns
with every output known. Cause: Icarus 13 returns 1 for `$isunknown` of a concatenation of
nets. Fix: the test uses `(^{...}) === 1'bx`. The bench also runs under Icarus 12, which
rejected an assignment to a whole array, now a case function.

**Kit cells twice in one netlist.** Symptom: the device finder refused the netlist that the
sign-off tool hands a command bench. Cause: every cell that uses a kit cell brings its own
copy of its definition. Fix: a second definition is accepted when it is the same, as ngspice
takes the first.

**Measures at the last time point.** Symptom: every `find ... at=` at the end of the transient
failed as out of interval. Fix: the calibrate bench reads end values 0.1 us before the end.
