# Annex-gm design notes

Each design failure met while building the first cut: what was seen, why, and what changed.
Runs were made on 2026-12-25. Figures of the chosen design name their bench; figures of rejected
variants come from hand runs of scratch copies of the decks at the named corner, which are not
committed.

## 1. Choice of K, L and I_core

The characterization (`make char`, which runs `python3 benches/char/char.py`; table in
`docs/char_gmr.csv`, plot in `docs/char_gmr.png`) simulates the beta-multiplier as built in
bmult: the PMOS mirror, Mn1 and Mn2 as whole numbers of one NMOS unit (K = n2/n1), the NMOS
cascode on Mn2 and R_trim = 20 kOhm. The design sits where gm*R_trim crosses one with the least
spread over the three corners, with I_core near 5 uA at tt, so that two mirror units give the
10 uA outputs.

The following table gives the chosen point, K = 14/3 (three Mn1 units, fourteen Mn2 units), unit
w = 1.2 um, l = 4 um, from `make char` on 2026-12-25.

| corner  | I_core  | gm*R_trim | n    | gds/Id Mp1 | gds/Id Mn2 | sigma of gm*R | supply change |
|---------|---------|-----------|------|------------|------------|---------------|---------------|
| tt      | 5.07 uA | 1.004     | 1.14 | 0.035 /V   | 0.49 /V    | 1.05 %        | 2.51 %        |
| ss_cold | 3.60 uA | 0.992     | 1.13 | 0.088 /V   | 0.57 /V    | 1.44 %        | 3.89 %        |
| ff_hot  | 6.62 uA | 1.002     | 1.14 | 0.021 /V   | 0.44 /V    | 0.82 %        | 1.89 %        |

- The first cut used K = 5 (one unit of 3.8 um against five), at gm*R = 1.028 at tt. That left the
  calibrated gm*R_ext at +2.65 % at tt and the mismatch run's mean at +1.9 %. K is centred by a
  ratio of unit counts, never by a replica-to-main offset, which would move the trim residual by
  as much. At the same unit size K = 9/2 sits near 0.96 and K = 14/3 near 1.00 (table).
- Every NMOS copy on g1 (Mn1, Mn2, the start-up sense, the sinks of omirror and legs, the radio
  loads of the benches) is built from the same unit, since the kit's width effects make a wide
  device no multiple of a narrow one.
- Mn1's area is 14.4 um2 (three units of 4.8 um2). The sigma estimate takes the kit's mismatch
  figures (SG13G2 ngspice model library, LV MOS mismatch section: threshold 3.9 mV um NMOS and
  2.2 mV um PMOS, current factor 0.5 %um NMOS and 0.33 %um PMOS, one sigma a device) with
  sensitivities simulated as 1 mV gate offsets on Mn2 and Mp1. The cascodes are left out of the
  estimate.
- The PMOS mirror unit is w = 24 um, l = 4 um in six fingers, three times the first cut's width:
  its lower Vsg leaves Mn2's cascode room at ss_cold (section 3).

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

**Kickback through plain RC input networks.** Symptom: with 50 kOhm and 1 pF on each
comparator input, the trip point moved with the pin load: +0.18, -0.48 and -0.23 LSB for 0, 10
and 30 pF at tt, with 34 to 37 mV of kick at the ports. Cause: the pair kicks 30 to 40 fC at
every edge, and the charge leaks back through the series resistors into sources of different
time constant (about 5 ns on the replica, 600 ns on a 30 pF pin), so what is left at the next
evaluation is differential. A longer RC would break the two-cycle settling of a bit. Fix: a
small NMOS switch between each series resistor and its hold capacitor opens one gate after the
clock rises, before the tail turns on, and closes about 0.7 ns after it falls, once the reset
has taken the kick back. The cmp bench now reads 0.05, 0.07 and 0.03 LSB at tt, ss_cold and
ff_hot.

**Hysteresis from the SR latch.** Symptom: with the switched networks the trip point sat at
+0.36 LSB for every pin load. Cause: o1 and o2 drove a NOR latch directly, whose input
capacitance depends on its state, so the held decision loaded one side more. Fix: a kit
inverter on each of o1 and o2, and a NAND latch behind them.

**A clocked comparator decided at random in simulation.** Symptom: decisions at +-1 to 2 mV
flipped from one evaluation to the next with the default integration. Cause: the accuracy of
the simulator through regeneration. Fix: every deck runs with `method=gear reltol=1e-4` (set
for all runs in `signoff/annex_gm.toml`); every decision at +-0.5 mV is then right.

**Leakage of the legs' off switch.** Symptom: a PMOS switch of W/L = 20 leaked 7.7 nA at
ff_hot with Vgs = 0. Cause: subthreshold conduction of the lv PMOS at 85 C; the legs have no
vss, so only a PMOS switch gated by on_b fits. The first fix, W/L = 6, cost 40 to 50 mV of the
mirrors' headroom at ss_cold. Fix: the switch is wide (W/L = 60, about 0.5 kOhm) again,
because its nA of leakage reaches only the R_ext pin and the replica string after calibration,
where it changes nothing that is measured. (The legs now turn off by steering their reference,
section 3.)

**The cascode bias loses headroom at high current.** Symptom: pc = vdd - Vsg of a long PMOS
diode (l = 15 um) fed by an NMOS copy of I_core / 5 left the NMOS copy 6 mV above Vds,sat at tt
and 102 mV below it at ff_hot, legs on at code 0, with the cascodes themselves 7 to 19 mV
below. Lengths from 12 to 18 um only traded ss_cold against ff_hot. Cause: the diode sits in
strong inversion, so its Vsg grows with the square root of a current that spans 0.5 to 2.2 uA
over corners and codes, faster than the mirrors' Vds,sat. A second try set the mirrors' Vsd as
I_bias x R_bias (an rppd above a cascode replica at the cascodes' density): the sink then sat
0.1 mV above Vds,sat at tt and 50 mV below at ff_hot, because I x R grows as the core current
itself and the core current rises by half at code 0. The long diode stays in this cut and the
headroom row is listed in signoff/pending. (Mended in section 3: a self-cascode bias.)

**The core-alive detector released the logic too early.** Symptom: a PMOS copy of I_core
against an NMOS sink of half of it trips once the core conducts at all, near vdd = 0.5 V in a
10 us ramp, so the FSM was clocked below 1.08 V. Fix: a small copy of the core current charges
a 0.73 pF cap_cmim into a PMOS threshold at vdd - |Vtp| with snap action, reset by a strong
NMOS whenever the core is not alive. The release comes 8.4 to 16 us after the core comes alive,
at 1.200, 1.080 and 1.320 V at tt, ss_cold and ff_hot (row release_vdd). A first version with
an NMOS threshold spread from 2.8 to 15.7 us.

**A second release after a supply dip.** Symptom: with the supply dropped from 1.08 V to 0 in
1 us, held 5 us and ramped back over 10 us at ss_cold, okb fell but rose again at vdd = 0.62 V
(a copy of `benches/bias_ok.sp` with the dip, run by hand; no dip bench is committed yet). Cause: the delay capacitor is clamped only by
junctions once vdd collapses and keeps about 0.5 V when cold, and its reset device, driven from
the collapsed supply, is too weak to empty it before the core comes alive again. Not fixed in
this cut; listed in signoff/pending. (Mended in section 3: okb holds no charge.)

## 3. Closing the corners

Runs of this section were made on 2026-12-25 with `signoff sim signoff/annex_gm.toml BENCH
--corner tt,ss_cold,ff_hot`; sweeps of sizes were hand runs of the loop alone (the deck of
`benches/char/beta.sp` with its R_trim set to the trim string's range over the corners, 14.3
to 26 kOhm), which are not committed.

**Mn2's cascode had no window.** Symptom: the headroom row of the first cut missed at every
corner: xmmc2 15 mV above Vds,sat at ss_cold (code 0), Mn2 2 to 14 mV below it and xmmc1 6 mV
below it at ff_hot. Cause: drain2 = Vgs(Mn1) + Vgs(xmmc1) - Vgs(xmmc2) follows Mn1's Vgs, which
is highest at ss_cold, where pg is lowest, while Mn2's Vds,sat is largest at ff_hot, so the two
ends want drain2 to move in opposite directions, and the mirror's Vsg took what room was left.
Fix: a PMOS mirror unit three times as wide (24 um, l = 4 um), whose Vsg is about 50 mV lower at
ss_cold, and the cascodes re-sized together (xmmc1 10u/0.5u, xmmc2 8u/0.3u). The sweep found
63 mV of least margin over its six cases; a mirror of 16u/2u gave the same room in a third of
the area but 5.2 % of supply change at ss_cold, against 3.9 % now.

**The output mirror's cascode bias followed the wrong law.** Symptom: the bias sink sat 102 mV
below Vds,sat at ff_hot (first cut). Cause: a long PMOS diode in strong inversion sets the
mirrors' Vsd as the square root of a current that spans 0.5 to 2.2 uA over corners and codes.
Fix: a self-cascode of a short top device (1u/4u) over a cascode unit, fed by one Mn1 unit: the
top device sits in triode under the cascode's own gate, so the mirrors keep about its Vsd, which
grows with current and temperature as their Vds,sat does. xmtop at l = 6 um gave the mirrors
50 mV more at ss_cold but took the sink to 13 mV below Vds,sat at ff_hot, code 0.

**A self-cascode's triode half in the headroom row.** The headroom bench took every device whose
gate sits on a bias net, which includes the self-cascode's top device (7 to 34 mV "margin",
by design in triode). The bench now leaves out a device in series with a diode-connected device
on the same gate, found by nets, and says so in its description.

**The compare legs kicked the outputs.** Symptom: in the new disturbance bench (core, legs and
omirror, on_b from a kit inverter), iout1 and iout2 jumped by 149 % for 2 ns at each edge of the
legs and stayed more than 10 % off for 300 ns (tt); pc moved from 0.47 V to between 0.34 and
0.72 V, pg by 25 mV. Cause: the legs' cascodes shared pc, whose high impedance took the switch's
and the cascodes' charge, and the legs' mirrors hung on pg, where their channel charge moves as
their drains swing. A 0.5 us RC edge on on_b (hand run) still left 13 %. Fix: the legs mirror
from a reference of their own (pgl, a PMOS diode fed by a Mn1 unit on g1), turned on and off by
steering the sink's current into the diode or to vdd, so that no node of the core or of omirror
moves; the sink itself never switches. The legs lost their cascodes, since both legs see the
same voltage when the comparison trips and their absolute current only sets the LSB in volts.
The disturbance bench now reads 0.70 % (tt).

**Steering switches without gate drive.** Symptom: with PMOS steering switches the legs' sink
sat 89 mV below Vds,sat at ss_cold, code 0. Cause: pgl lies only about 0.48 V above vss there,
too little for a PMOS to conduct. Fix: NMOS steering switches.

**Devices by name, and drain and source either way.** The start-up, trim and loop-gain decks
read device values by instance name and typed the radio loads, which fails on the extracted
core. They are command benches now, finding Mn1, Mn2, the start-up device and the trim switch
by their nets and sizing the loads from Mn1's units. Magic writes drain and source of a device
in either order (Mn1's units come out with the drain on vss), so the finder matches both orders;
the kit's MOS reports the same op values either way.

**The comparator's latch set the mismatch spread.** Symptom: in the 30-sample run R_trim was
the same function of the code in every sample, yet the code spread from 12 to 20 (sigma 2.13
LSB). Cause, from the breakdown (`make breakdown`, the 30 samples of the calibrate mismatch run
rerun with mismatch left on one group at a time, on the first cut's core): the comparator alone
gives the whole spread (sigma 2.13 LSB), its latch alone 1.94 LSB, its input pair 0.64 LSB, the
legs 0.41 LSB, and the core none of the code (it moves gm*R by 1.04 % sigma with the code fixed).
The pair's gates sit about 1 V below its common source, so its gm/Id is near 3 and it has no gain
before the latch decides: a 5 mV series gate offset referred to the input at 1.00 on the pair,
1.35 on the PMOS latch and 1.36 on the NMOS latch (hand runs at tt). Fix: a long NMOS latch
(4u/2u), which turns on only after the PMOS side has decided, so its offset counts about a tenth,
and a PMOS latch of 4 um2 (8u/0.5u in two fingers). The comparator's offset fell from 4.93 to
3.09 mV sigma (`signoff sim signoff/annex_gm.toml cmp_offset --corner tt --samples 30`) and
the code spread to 1.22 LSB sigma on that core. A long PMOS latch (8u/2u) made it worse (its
offset then referred at 0.35 of the pair's gain, but the pair's share grew). A double-tail
comparator and larger pairs and latches stopped ngspice with 'timestep too small' at decisions
near metastability in some runs (hand runs), so the committed sizes are the largest that passed
every run. What is left, 3.1 mV against 1.9 mV from the thresholds alone, comes largely from the
kit's length mismatch, 2 nm sigma at any size, which is 0.4 % of current at l = 0.5 um.
On the final design (K = 14/3, the drawn core extracted; `make breakdown JOBS=6 REUSE=1
VARIANTS="cmp legs core"` on the 30 samples of the sign-off run, 2026-12-25) the code's sigma
is 0.94 LSB with all mismatch, 0.86 with the comparator's alone, 0.41 with the legs' alone and
0 with the core's alone; gm*R_ext spreads with a sigma of 1.65 %, of which the core gives 1.09 %
with the code fixed.

**A breakdown loses its draws.** ngspice takes no random draw for a device with mm_ok=0, so
every later device inherited its neighbour's draw and a breakdown's variants were other samples.
`benches/breakdown.py` puts a grounded copy of the same model after each device it switches off,
which takes that draw; with it, the devices left on keep the draws of the full run (checked by
their delvto, and by sample 1 rerun unchanged, which reproduces the sign-off's figures).

**The supply detector's spread.** A stack of diodes at the core's current density tripped at
0.94 to 0.97 V at the three corners, with more spread than the 0.95 to 1.05 V window allows
(hand runs). The detector now trips where vdd exceeds Vsg(xvp) + I x R(xvr) + Vgs(xvc), each at
a copy of the core current; its long devices sit in strong inversion, where the constant-gm
current's overdrive rises as mobility falls and offsets the falling thresholds. That balance
holds where process and temperature pull against each other (ss cold, ff hot); the crossings
where they pull the same way are recorded in docs/review.md, section 5.

**okb kept a charge.** The first cut's second release at 0.62 V after a dip came from a delay
capacitor that kept its charge. okb now comes from a PMOS copy of the core current against an
NMOS copy of half of it, through two inverters, with nothing that stores charge: it falls when
vdd collapses to 0 V (not in a dip to 0.3 V) and rises only once the core runs. The delay after
both resets are good is a core copy charging 0.5 pF, emptied at once by either reset going bad.

**Hysteresis that snapped in picoseconds.** Steered by the detector's own output, and later by
vokb, the hysteresis loop closed through logic gates alone, and the simulator stopped ('timestep
too small') at the crossings: at ss_cold, and on the falling threshold in 3 of 30 mismatch
samples at tt. The hysteresis switch is now steered by the delay node dl, whose capacitor slows
the loop.

**Slow crossings through kit gates stopped the simulator.** Symptom: with the supply fed through
2 Ohm, the detector benches stopped ('timestep too small', node vdd) in 2 to 8 of 30 mismatch
samples, where a slow detector output crossed a kit gate's threshold. A decoupling capacitor on
vdd, KLU, rshunt, a tighter reltol, 0.1 fF on every node and looser vntol or abstol each removed
some stops but not all (hand runs). The two detector benches drive vdd from the source directly;
at the detector's microamps 2 Ohm moves vdd by microvolts. Every other bench keeps the 2 Ohm.

**bias_ok after the mirror unit widened.** The PMOS mirror unit became three times wider after
bias_ok was sized, so its PMOS copies on pg carried far less than their share of I_core. Their
widths were tripled, which keeps each copy's ratio to the unit; the thresholds then read 1.011,
1.020 and 1.030 V rising and 0.984, 0.999 and 0.996 V falling at tt, ss_cold and ff_hot
(`signoff sim signoff/annex_gm.toml vok_threshold --corner tt,ss_cold,ff_hot`).

**The extracted core ran four times slower.** Symptom: one calibration took 334 s of CPU on the
extracted core against 81 s on the schematic, 190 s of it factoring the matrix. Cause: Magic
extracts each rppd body as a net of its own, which the sign-off ties to ground through 1e15 Ohm,
with 644 of the 1139 coupling capacitors on such nets. Fix: the whole-circuit and block decks
use KLU, which factors the same matrix in 8 s and gives the same code, gm and done time (hand
runs of one calibrate deck with both solvers). KLU is not used where a deck runs .noise.

**Layout faults met while drawing** (`signoff extract signoff/core.toml core`, `signoff run
signoff/core.toml --only drc,lvs`): vias of the replica's taps landed on contacts that the main
string's Metal2 crossed, joining main8 to rep8 and main4 to rep4 (the taps moved onto the
replica's own Metal1); a SalBlock sliver between the base and LSB sections (1 um more gap);
xmpull's narrow source and drain pads too close to its own gate contact and under minimum area
(gate contact at 80 % of the length, larger pads); small Metal1 gaps at xmmc1's drain and the
switches' gate stubs; via-stack pads under minimum area in the middle of stacks (0.4 um pads).
Magic's generator takes w per finger when called directly, so the script divides the totals,
and Magic writes drain and source in either order. After the cascodes were re-sized in the
schematic, LVS refused the drawn xmmc1 (12 um against 10 um) and xmmc2 (l = 0.5 um against
0.3 um) until the script's sizes followed.

## 4. The crossings and the last runs

Runs of this section were made on 2026-12-25 with `make crossings` (`signoff sim
benches/records.toml ... --corner ss_cold,ff_hot_low,ss_passive_bcs,ff_passive_wcs,ss_hot_low,ff_cold_high`)
unless a note names another command; the results are tabled in docs/review.md, section 5.

**Registers left at 00000 when the core came alive early.** Symptom: at ff_hot_low (ff, 85 C,
1.08 V) the whole-circuit calibration never ended: the code pins read 00000 from the start,
the main string sat at code 0, the core carried about 11 uA and vokb never rose. Cause: okb
rose while the supply ramp was still below half the final supply, so the first clock edge the
FSM's bridges passed came after por_n was already high. A flop holds its asynchronous reset as
a level, but the Verilator model acts on edges and starts every signal at 0, so with por_n low
from time zero it never saw a negedge, and no clock edge came while por_n was low: the
registers kept Verilator's zeros instead of 10000. Fix: the FSM library is built with
`--x-initial-edge`, which gives the edge at time zero that an event simulator gives on x to 0.
tests/test_cosim.py runs the cosim smoke deck with okb rising at 3.2 us and at 0.2 us (before
the first clock edge); built without the option, the second gave 00000 before the search
(hand run of the same deck). The calibration at ff_hot_low then ended on code 10111.

**The headroom bench printed nothing.** Symptom: CI ended SIGNOFF FAIL: the sign-off reported
that the headroom command never read $SIGNOFF_NETLIST. Cause: when the bench became a command
bench that finds devices by their nets, its main function was lost, so the script defined its
functions and exited 0 without simulating. Fix: the run restored; the sign-off's check of the
netlist read is what caught it.

**The loop-gain deck ran for over 10 minutes.** Symptom: at ff_hot_low the loop-gain bench hit
its 10-minute time-out; at the sign-off's corners it took about 140 s. Cause: its three cores
(codes 0, 16, 31) are extracted, and the default solver's operating point went into gmin
stepping on a singular matrix, each step a slow factorization of the floating rppd bodies.
Fix: KLU, as in the other decks; t_dc reads 0.576473, 0.564942 and 0.587672 at tt, ss_cold and
ff_hot, the same six digits as before, in about 5 s a corner (`signoff sim
signoff/annex_gm.toml loopgain --corner tt,ss_cold,ff_hot`), and 0.582 at ff_hot_low (hand run
of the crossing's deck with KLU).

**Levels read at the ramp's start.** Symptom: at four crossings the done time read -10 us (done
'rose' 0.2 ns after the start), and at ss_hot_low the release read 0 V. Cause: the deck compared
done and the reset receivers with half of the ramping vdd, so at the ramp's start, with every
node a few nV above 0 V, any node read as high. Fix: both levels are compared with half the
final supply (the bench rail), where the FSM's bridges switch.

**The supply detector at the crossings.** The rising threshold reads 1.064 V at ss with low-end
passives (ss_passive_bcs) and lies above 1.08 V at ss, 85 C, 1.08 V (ss_hot_low), where vokb
never rises and the logic never leaves reset, so that corner never calibrates (gm*R_ext -12.1 %,
code held at 10000). At ff with high-end passives and at ff, -40 C, 1.32 V the falling threshold
lies below 0.95 V (rising 0.922 and 0.885 V), so a droop to 0.95 V no longer stops a search,
which is harmless there since V_work lies far lower, and after a dip at ff_cold_high the logic
leaves reset at 0.76 V on the 10 us ramp back. Cause: the threshold is Vsg + I R + Vgs at the
core's current, so it carries the process spread of two thresholds, about 100 mV between ss
and ff at 27 C, and rppd's +-10 % moves I R by about +-22 mV; the temperature balance that holds
it within 0.98 to 1.03 V at tt, ss_cold and ff_hot only exists where process and temperature
pull against each other. The window asked of it, rising at most 1.05 V and falling at least
0.955 V at 3 sigma with 20 to 35 mV of hysteresis, leaves about 75 mV for process,
temperature, passives and mismatch together, which no threshold built from the core's
devices holds (this analysis; the earlier attempts are the diode stack and the present
detector, above). What would: a reference that does not carry the MOS thresholds, such as a
bandgap-style sum of a diode's voltage and a PTAT term, against a divided supply. Listed in
signoff/pending.

**Headroom at the crossings.** The output mirror's cascode bias sink (xomirror.xmsink, a Mn1
unit) sits 68 mV below Vds,sat at ff_hot_low and 57 mV below it at ss_hot_low, with the main
string at code 0; at ss_passive_bcs a core device keeps 17 mV. Code 0 is the bench's bound on
the code; a calibrated part at those corners runs at codes near 23 (ff) and 10 (ss), where
the core's current is lower. Listed in signoff/pending.

**A whole-circuit calibration costs more CPU under load.** Symptom: the stretch row
calibrate_cpu (180 s) read 185 to 242 s in the clean-clone CI run of commit 80ded9d, against
120 to 123 s in the sign-off run of the same circuit at commit 3b94446 a few hours earlier.
Cause: the figure is the CPU time of one ngspice process, which on this machine moves with
the load and the hour: the same deck alone took 150 to 180 s later that day, and a maximum step
of 50 ns in place of 20 ns cut it by about 17 % with the same figures at tt (hand runs). CI as a
whole took 21 min 37 s to 21 min 51 s against its 30 minutes. Fix, taken later: the 50 ns step,
once `signoff sim signoff/annex_gm.toml calibrate --corner tt,ss_cold,ff_hot --samples 0 -j 3` on a
copy with it (2026-12-25, from commit cf91de3) gave the same codes, gm*R_ext, trim residual, done
time, currents and release supply to the printed digits at all three corners, in 127 to 133 s of
CPU a run with other runs beside them.

## 5. The model and the logic's flow

Runs of this section were made on 2026-12-25 with `signoff sim signoff/annex_gm.toml model
--corner tt,ss_cold,ff_hot --samples 0` and `make flow` unless a note names another command.

**The first interpolation missed the core's gm*R.** Symptom: with the interpolation of Enz,
Krummenacher and Vittoz (1995), IC = ln^2(1 + exp(v/2)), and theta fitted at code 16, the
model's gm*R of the core lay up to 1.72, 2.80 and 1.01 pp from the transistors' over the 32
codes at tt, ss_cold and ff_hot, which would have used most of the 2 pp agreement. Cause: the
two forms agree in weak and in strong inversion but part by several % in moderate inversion,
where the core sits (IC about 7 at tt: the bench's I_spec of Mn1 is 0.75 uA against 5 uA), and the kit's PSP devices follow the charge-based form
of Enz and Vittoz (2006), IC = q^2 + q with v = 2q + ln q. Fix: the model predicts with the
charge-based form, within 0.31, 1.57 and 0.44 pp over the 32 codes; the older form stays in
the model and its check is printed (check_gmr_ekv95_pp) beside the one in use (check_gmr_pp).

**The bench's search stopped on 'timestep too small'.** Symptom: one of nine runs of the
model bench's transistor search (tt, R_ext 16 kOhm) stopped with 'timestep too small' when the
largest step was longer, at the comparator's first clock edge. Cause: not traced further.
Fix: a largest step of 2 ns in the search's and the trip point's transients; the
bench takes 43 to 54 s a corner.

**The hand noise equation reads low at high frequency.** The model's iout1 noise (the core's
devices, the trim resistor's thermal noise and the flicker terms, through the mirror ratio,
with one pole at pg) lies within 2 to 5 % of ngspice's .noise at 1 kHz, but 13 to 16 % below it
at 1 MHz and in the integral from 1 kHz to 10 MHz. The equation leaves out the cascodes,
bias_ok's copies of the core current and induced gate noise. Not changed: the bench prints
both figures, each marked as an estimate from .noise. The trim array's rppd resistors do make
noise in .noise, about 9 % of the output noise power at tt.

**Synthesis recoded the state machine.** Symptom: the flow's netlist held a one-hot state of
30 flops. Cause: Yosys's FSM pass recodes a state register it recognises, and the RTL's rule
that every unused encoding goes to S_DONE has no meaning in the new code. Fix: SYNTH_ARGS =
-nofsm keeps the binary code as written; 28 flops and one latch, 171 cells, 2783 um2. The
gate-level runs of the logic bench and the reset test on the routed netlist match the RTL's
(0 failures over the same checks, no unknown output after reset).

**Hold is the only tight path.** At 1 MHz the setup slack is about 499 ns at both corners; the
least slack is hold at the fast corner, 0.107 ns with the 5 % derate (0.127 ns without), with
HOLD_SLACK_MARGIN = 0.1 in the flow. The clock gate is the synthesized latch and gate
(sg13g2_dllrq_1 and a nor2b), which closed without the kit's clock-gating cell.

## 6. The supply detector, third design

Runs of this section were made on 2026-12-25 with `signoff sim signoff/annex_gm.toml bias_ok
headroom vok_threshold --corner tt,ss_cold,ff_hot` and `signoff sim benches/records.toml bias_ok
--corner ff_hot_low,ss_passive_bcs,ff_passive_wcs,ss_hot_low,ff_cold_high`, on scratch copies of
cells/bias_ok.sp for the variants.

**A detector free of MOS thresholds.** The second detector's threshold, Vsg + I R + Vgs at the
core's current, carried about 100 mV of MOS-threshold spread (section 4). The third compares a
bandgap-style sum with the supply: rhigh resistors from vdd bias two substrate PNPs (pnpMPA), q1
one unit and q2 eight, and an NMOS pair in weak inversion compares a tap below q1's emitter
(inm) with a tap on the string from vdd to q2's emitter (inp). It trips where a vdd + (1 - a)
Vbe2 = c Vbe1 (a = 0.188, c = 0.955), a fraction of Vbe1 plus a multiple of Vbe1 - Vbe2, which
the network alone holds within 10 mV of 1.0 V from -40 to 85 C and over the resistor corners.
The pair's thresholds cancel; its mismatch reaches vdd multiplied by about 1/a. Variants met on
the way, at tt: one stage into an inverter could not pull its output below the tail (about
0.5 V), so it never read out of range and the bench ran over its 10 minutes; a PMOS second
stage read in range at 0.35 V on a 1 ms ramp (a false window at low vdd); a second NMOS pair
referred to the first stage's diode node cancels the second stage's offset but made ngspice
creep in 15 ns steps at ff_hot while the first stage was starved. The design kept refers the
second pair to inm, which adds an offset of about 20 mV, up at ss and down at ff, and pulls q2's
emitter low with a shunt, so that below the PNPs' turn-on inp stays under inm. A short step of
the divider, switched by the delay node, gives the hysteresis. It costs about 3900 um2 of rhigh
(23 MOhm in all) and 0.2 uA more than the second detector at tt (bias_ok's current 1.87 uA).

Results: rising threshold 0.999, 1.022 and 0.978 V, falling 0.986, 1.011 and 0.965 V at tt,
ss_cold and ff_hot; mean + 3 sigma of the rising threshold 1.029 V and mean - 3 sigma of the
falling one 0.968 V over 30 samples at tt (hysteresis 21.1 to 22.4 mV). At the crossings the
rising threshold lies at 0.964 to 1.033 V, so ss_hot_low now leaves reset (0.985 V) and
ss_passive_bcs meets its row (1.033 V, was 1.064 V); the falling threshold reads 0.950 V at
ff_passive_wcs, against 0.955 V, the one detector row still missed there. Its hysteresis is
17.9 mV at ff_hot, below the 20 to 35 mV aimed at, which no row judges.

**The release read at half the dipping supply.** Symptom: with the third detector the bias_ok
bench read a release at 0.0003 V after the dip at ff_hot_low and at 0.11 V at tt in one variant.
Cause: the bench compared the receivers' outputs with half of the present vdd, so once vokb fell
in the dip, both receivers read as high near 0 V. The second detector hid this because its vokb
never fell in the dip. Fix: both levels against half the final supply, as the whole-circuit
decks read them, and the release taken as the last rise in its window, the one that holds.
Read that way, both receivers still rise for about a microsecond at 0.55 V after the dip at
ss_cold, with either detector, while the kit's cells work in weak inversion, and fall again
near 0.65 V until the real release at 1.08 V. The bench prints that first rise (first_dip_vdd)
beside the release. A search needs 26 cycles, and vok falling aborts one, so the glitch starts
no search that completes; it is not simulated with the logic.

## 7. The high range

Runs of this section were made on 2026-12-26 on the schematics, with `make char` (which now runs
`python3 benches/char/char.py` for the unit sweep and the two ranges, tables in
`docs/char_gmr.csv` and `docs/char_range.csv`) and `signoff sim signoff/annex_gm.toml BENCH
--corner tt,ss_cold,ff_hot --samples 0 --schematic`, on scratch copies of the cells for the
variants, unless a note names another run.

The high range holds gm(Mn1) = 2 / R_ext. A copy of the main string on the same gates joins it in
parallel through a range switch (hs), and an always-on twin of that switch sits in series with
the main string, so R_hi = R_lo / 2 to the units' matching and one calibration serves both
ranges. The core current rises about 3.3 times (16.4 uA at tt, 9.7 uA at ss_cold, 26.2 uA at
ff_hot at code 16), and gm*R moves with the inversion level. Two more Mn2 units, switched by
their gates only (a transmission gate to g2, a pull-down to vss), give K_hi = 16/3. The table
gives gm*R on the bench resistor in each range (low 20 kOhm, high 10 kOhm) as the characterization
read it before the mirror's last change below, and the high range's gm*R - 1 less the low
range's, by the number of gated units.

| corner  | I_core low | gm*R low | I_core high | gm*R high | 0 units | 1 unit | 2 units | 3 units |
|---------|------------|----------|-------------|-----------|---------|--------|---------|---------|
| tt      | 5.11 uA    | 1.0084   | 17.48 uA    | 1.0124    | -5.29 pp | -2.30 pp | +0.40 pp | +2.86 pp |
| ss_cold | 3.57 uA    | 0.9864   | 12.07 uA    | 1.0065    | -4.06 pp | -0.88 pp | +2.01 pp | +4.63 pp |
| ff_hot  | 6.79 uA    | 1.0170   | 23.72 uA    | 1.0110    | -6.00 pp | -3.16 pp | -0.60 pp | +1.73 pp |

**The radio's device read less than Mn1 (G3).** iout1 / I(Mn1) was 1.975 to 1.980: the output
units ran at 0.19 to 0.37 V of Vsd against Mp1's 0.30 to 0.70 V. Mp1 now sits under the output
mirror's cascode unit on pc, as each output unit does, so the outputs copy Mp1 at its own Vsd.
Mp2 stays a plain diode (below). The calibrate bench reads iout / (2 I(Mn1)) - 1 within 0.004,
0.001 and 0.11 % in the low range and 0.14, 0.18 and 0.08 % in the high range at tt, ss_cold and
ff_hot (rows mirror_ratio, mirror_ratio_hi), and the radio's device (six Mn1 units on iout1)
reads gm R_ext / 2 within 0.47, 3.60 and 1.40 % of one (row client_gmr).

**Mp2 as a low-voltage cascode mirror.** Symptom: with Mp2 cascoded on pc and pg on the cascode's
drain, Mp2 and its cascode together lacked 20 mV at ff_hot in the low range for any pc. Cause: the
two share Vsg(Mp2), and Vsg - Vds,sat of a mirror unit is only about 0.2 V at ff, 85 C. Fix: Mp2 a
plain diode. Its Vsd no longer matches Mp1's, which moves only the intrinsic gm*R (ss_cold
0.961 against 0.986), and the calibration takes that out: gm*R_ext - 1 after calibration reads
-0.47, -3.60 and +1.33 % at tt, ss_cold and ff_hot.

**Mn2's cascode from vss.** Symptom: no diode bias referred to vss (single diodes, a stack on a Mn1
replica, range-switched stacks) held both Mn2 and its cascode 50 mV above Vds,sat over both ranges.
Cause: the drain that Mn2 needs rides on I R_trim, 0.07 to 0.3 V over codes and ranges. Fix: the
cascode's gate is a PMOS follower's Vsg above rtop (fed by a sixth of Mp2's current), widened in
the high range by a second follower that hs switches in.

**The output mirror's bias in the high range (H3).** Symptom: the old self-cascode bias left its sink
92 mV (ss_cold) and 305 mV (ff_hot) below Vds,sat at code 0 in the high range. Cause: its top
device in strong inversion drops more with the square root of the current and with temperature,
while the pc that the mirror units need lies about 0.1 V below pg at every current. Fix: a wide
short cascode unit (32u/0.5u in eight fingers) near weak inversion, a self-cascode at a few times
the mirror's density with a minimum-length replica whose falling threshold offsets the top's rising
drop, a top that hs widens, and a sink at a quarter of Mn1's density.

**The outputs' edges with wide cascodes.** Symptom: disturb_edge read 2.69 % at ff_hot with the first
wide-cascode bias. Cause: the legs' enable inverter dips vdd by 0.3 mV through the 2 Ohm source, and
pc and the mirror nodes follow vdd through the wide cascodes' capacitance. Fix: 1.35 pF of cap_cmim
on pc; disturb_edge reads 0.39, 0.33 and 0.52 %.

**bias_ok never released.** Symptom: with the mirror two units wide, okb stayed low. Cause: the
detector's PMOS copy was sized for a unit carrying I_core and matched its NMOS copy once a unit
carried I_core / 2. Fix: xdp 3u/8u, again I_core / 32.

**The copy string fed the main string.** Symptom: trim steps of 0.84 to 1.36 LSB at ff_hot. Cause: with
the range switch at the strings' low end the cut-off copy floated at rtop, and its on switches' gate
current went into the main string. Fix: the range switch and its twin at the strings' top.

**The off range switch leaked.** Symptom: the high range's resistor read 0.45 % off half the low
range's at ff_hot (trim bench, half_err_pct), the same on the drawn core. Cause: the off range switch
carried 31 nA of channel current at 85 C with 0.14 V across it, about 0.4 % of the current on rtop;
a wider or longer switch leaked more (2.7 % with 64u/0.2u, 7.6 % with 100u/0.3u), since the short
device has the highest threshold of the kit's lv NMOS. Fix: the range switch and its twin each two
devices of twice the width in series; off, the pair's middle node rises and shuts the upper device.
half_err_pct then reads 0.020, 0.032 and 0.182 % at tt, ss_cold and ff_hot.

**Headroom in the high range at code 0 (H1), three attempts.** The row headroom_hi takes codes 0
and 31 in the high range, where the core runs 26 to 44 uA at code 0 (tt, ff_hot) against 16 to 26 uA
at the calibrated codes. Mn2 and its cascode share pg - rtop, which at tt, code 0 is 0.425 V against
0.332 V of their two Vds,sat: 93 mV for both margins. Attempt 1: cascode biases referred to vss, as
above, none holds both ranges. Attempt 2: the follower from rtop with a switched second follower,
sized for ss_cold (xmmc2 8u/0.3u, follower 1.9u): least margin -103 mV (xmmc2, ff_hot, code 0).
Attempt 3: the cascode's width and the high range's follower swept together (headroom bench at
the three corners; least margin in the high range, mV):

| xmmc2 | follower | tt | ss_cold | ff_hot |
|-------|----------|----|---------|--------|
| 8u    | 1.9u     | 2.0 | 50.7 | -94.1 |
| 16u   | 3u       | 7.8 | 65.0 | -80.8 |
| 16u   | 5u       | 49.6 | 40.4 | -12.4 |
| 16u   | 6u       | 33.3 | 30.3 | 13.3 |
| 20u   | 5u       | 47.1 | 51.6 | -27.6 |
| 20u   | 6u       | 47.9 | 42.5 | -2.8 |
| 24u   | 5u       | 36.2 | 60.5 | -39.5 |

The design keeps 16u and 6u, the largest least margin (13.3 mV at ff_hot, code 0). The row stays
open with that figure: at code 0 in the high range the stack needs more supply than the corners
give, and no split of it between Mn2 and its cascode meets 50 mV at both ends of the corners.

**The redrawn core.** layout/core.tcl draws the high range's core in 142.4 x 92.2 um (was 123.7 x
66.8 um): the copy string's units interleaved with the main and replica strings' in one array,
the K_hi units inside the NMOS row's common-centroid order, the mirror in two PMOS rows with
the cascode units, and the range switches with their always-on twins in one mirrored row over
the base section (`make layout`, then `signoff run signoff/core.toml`: DRC, LVS and extraction
clean, the rule script 0, the planted fault switch_last_contact caught, 2026-12-26 at commit
ab80e18). Three things went wrong on the way. Mn2's cascode, drawn first in fingers, put the
extracted core's current off the schematic's, since the schematic's device is one finger;
drawn as that single finger, the extracted core reads within the core_current rows' 2 %. rtop and the strings' tops first
ran on minimum-width metal, whose resistance in series with the main string but not the copy
would part the high range's resistor from half the low range's; they run on 1 um wide metal.
The range switch split in two (above) needed its row redrawn; its first cut broke the kit's
rules V1.b, M1.b, M2.b and M4.d, cleared with copy_m and main_m on buses at the row's bottom
and the rows above it 2 um higher.

**cmp stopped at ff_hot.** Symptom: the cmp bench stopped on 'timestep too small' at its first clock
edge at ff_hot, in bias_ok's PNP, after the mirror and bias changes. Fix: cshunt=1e-16 (0.1 fF on
every node) in the whole-circuit configurations, as the drawn core's configuration already had;
a step limit of 2 ns or rshunt did not help.

**A whole-circuit run grew by two thirds (H4).** Symptom: one calibration took 221 s of CPU at tt
on a quiet machine (131 s for the calibrate bench of commit 1282d05, before the high range) and about 285 s
in a CI run with every bench at once; CI would have taken about 38 minutes. Cause: Magic writes
every finger of a kit transistor as a device of its own, and the redrawn core holds 262 MOS
devices where the schematic has 39 (the range switches' 64 fingers, the copy string's switches,
the cascoded mirror); a PSP evaluation of each at every iteration made 247 of the 293 s
(`rusage all` on the calibrate deck at tt: 82,939 iterations, 6,553 of 25,510 time points
rejected). A largest step of 100 ns in place of 50 ns changed nothing (81,867 iterations),
and cshunt cost nothing (213 s against 218 s). Fix: `make pex` takes Magic's extraction
(`signoff extract signoff/core.toml core`) and joins the fingers in parallel into one device
each with the summed width, ng and junction areas (layout/merge_fingers.py); every
whole-circuit configuration simulates that netlist, with Magic's capacitors unchanged, while
signoff/core.toml signs off Magic's own. The same calibrate deck at tt ran in 227.6 s against
334.9 s side by side on a loaded machine, with the same code and done time and iout1 at
9.98652 against 9.98655 uA (32.7246 against 32.7232 uA in the high range), 2026-12-26.

**The model bench on the drawn core.** Symptom: every model bench run on the extracted core stopped
with "20 base units in the core, not 3 strings' worth" (the CI run of commit 1e94c21, 2026-12-26),
and with the fingers joined, "Mn1 and Mn2 are not built from one unit". Cause: the drawn array's
two base-size dummies, both ends on vss, counted as string units; and the bench counted a
device's units by its instances, which the joined extraction writes once with ng fingers. Fix:
a unit with both ends on one net counts in no string, and the benches count units by fingers
(benchlib/netfind.py, units), so K, the radio's load (six Mn1 units of 1.2 um) and the model's
unit fixtures read the same from the schematic, Magic's extraction and the joined one. Left
open: the model bench's transistor search stopped on 'timestep too small' in bias_ok's PNP at
tt with a 1.08 V supply (`make model-records`, the supply sweep, 2026-12-26), 4 ns after a
comparator clock edge; the sign-off's corners do not meet it, and its cause was not traced.

**The 1 ms ramp's done time read as unmeasured.** Symptom: `make sweep-ramp` judged ramp_done 'not
measured' and exited 1 after a run that calibrated (code 16, 2026-12-26). Cause: on a 1 ms ramp the
logic leaves reset near 1.0 V, and done rose 139.5 us before the ramp's end, so done_us is negative
and the sign-off takes a negative figure under a lone max as a missing unit. Fix: the odd boards'
calibrate bench prints done_us as it is (as_printed in benches/board_base.toml); the rerun exited 0.

**The model in the high range.** Symptom: with I_spec and theta fitted on the low range's op, the
model's gm*R_ext / 2 lay 2.7 pp from the transistors at tt and 10.5 % from one at ss_cold (model
bench). Cause: theta stands for mobility reduction and velocity saturation, which the low range's
current does not pin for three times that current, and Mp2's plain diode puts Mn2's current a few %
off Mn1's, which the model took as equal. Fix: the model carries the mirror's ratio m = I(Mn2) /
I(Mn1), and the high range is fitted on its own op at code 16. The model then lies within 0.0003,
0.98 and 0.33 pp of the transistors in the high range at tt, ss_cold and ff_hot.

**Range settling read through spikes.** Symptom: the range bench read no settling at ff_hot after hi
fell, with the output at 13.510 uA from 55 us on. Cause: the bench took any 0.2 % between the largest
and smallest sample of the last 2 us as movement, and a clock edge on the supply spikes the output for
a sample. Fix: the mean of the last microsecond against that of the one before.

**The logic.** hs is a flop on the free-running clock, hs <= hi_s2 & completed & ~legs_on_d, reset by
por_n: it cannot glitch, it falls on the edge that turns the legs on and rises on the done edge, and
after done it follows hi within three edges with en high (clock gated) or low. In the bench, two
checks first fired falsely: one read hs 1 ns after the done edge in the okb-dip case, the other
checked the restored code one edge before the sequencer could see vok low; both now sample as the
sequence allows. dio drives hs from a buf_2 and hsb from an inv_1 straight from fhs: the best-matched
pair of those tried, with no overlap of more than 0.2 ns.

**The cmp bench's CPU time (G2).** The trip point is found by bisection over -2 to +2 LSB, eight runs a
pin load, in place of a climb in 0.5, 0.1 and 0.02 LSB steps: 122 s of CPU at tt against 231 s
(`signoff sim signoff/annex_gm.toml cmp --corner tt`, on the circuits of commit 1282d05), trip points
0.008, 0.008 and 0.039 LSB against 0.01, 0.01 and 0.03 LSB before.
