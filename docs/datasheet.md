# Annex-gm datasheet

Constant-gm bias generator with start-up trim, IHP SG13G2.

The figures below come from simulation only. Each table names the run that made its figures.
"CI e9ecb7f" is the clean-clone CI run (`.ci/run` with an empty HOME, which runs `make test`) of
commit e9ecb7f on 2026-12-26, at the specification's three corners tt (27 C, 1.2 V), ss_cold
(-40 C, 1.08 V, passives wcs) and ff_hot (85 C, 1.32 V, passives bcs); the model's bench and the
logic's flow ran in it too. "Curves fc9fe52" is `make curves` at commit fc9fe52 and "records
3ff65ae" the model's sweeps of `make model-records` at commit 3ff65ae (its working tree held
uncommitted edits of docs/review.md only), both on 2026-12-26. Every run simulates the drawn
core from its extraction; the curves ran on Magic's extraction as written, the others with each
transistor's fingers joined (README, section 1), which gives the same figures.

## 1. Description

Annex-gm biases the LNA and mixer of a low-power radio. A beta-multiplier of sg13_lv devices
(cells/bmult.sp) sets the transconductance of its core device Mn1 to the inverse of its rppd
trim resistor. At start-up a successive-approximation calibration trims that resistor against
one external 20 kOhm resistor, so that gm(Mn1) = 1/R_ext at every corner. The trim is a 5-bit
binary string, R(code) = R_base + code x R_lsb, with an LSB of about 270 Ohm.

Two cascoded outputs of twice Mn1's current deliver 10 uA each at tt. Since they follow the
constant-gm current, they move over corners (6.9 to 13.4 uA at the corners' calibrated codes,
section 6.6). The 5-bit code and a done flag come out on pins.

After calibration gm(Mn1) x R_ext lies within 3.60 % of one at the three corners, and within
-5.50 to +5.08 % at mean +- 3 sigma of mismatch at tt. A calibration ends 26.5 to 32.5 us after
a 10 us supply ramp. The part draws 16.3 uA at tt besides its two outputs.

With the pin hi high, once a calibration has completed, the part holds gm(Mn1) = 2 / R_ext from
the same code (the high range, section 6.8): gm(Mn1) x R_ext / 2 lies within 3.27 % of one, the
outputs carry 32.7 uA at tt (22.4 to 44.5 uA over the corners), and a change of range settles
within 3.3 us.

## 2. Block diagram

The diagram shows the blocks and the nets between them, as top/annex_gm.sp joins them.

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

The core (bmult, startup and trim_array) is drawn in Magic by layout/core.tcl and simulated from
its extracted netlist with capacitance. The other blocks are schematics that carry estimated wire
loads. The trial code drives the replica string only, so the main string and the delivered
currents hold still during a search.

## 3. Pins

The table gives each pin of annex_gm with its direction, its level and the load that the benches'
board puts on it (benches/benchlib/whole.py).

| pin | direction | level | board in the benches |
|-----|-----------|-------|----------------------|
| vdd | supply | 1.08 to 1.32 V | source through 2 Ohm, ramped from 0 V in 10 us (also 1 ms, section 8) |
| vss | ground | 0 V | |
| clk | input | CMOS, 0 to vdd | 1 MHz from a kit buffer (sg13g2_buf_2) on the bench rail, 200 Ohm of trace, 1 pF pin |
| en | input | CMOS, 0 to vdd, a level | tied to vdd through 1 kOhm with 1 pF, or from a kit buffer through 200 Ohm |
| hi | input | CMOS, 0 to vdd, a level: high asks for the high range | tied to vss or vdd through 1 kOhm with 1 pF, or from a kit buffer through 200 Ohm |
| rext | analog | 2 x I_core x R_ext during a search | R_ext 20 kOhm to vss with 10 pF of pin load (0 to 150 pF also run, section 8) |
| iout1 | output, sources current | 10 uA at tt, 32.7 uA in the high range; up to vdd - 0.21 V in the low range | diode-connected NMOS of six units of 1.2 um / 4 um, twice Mn1's units, the radio's bias input |
| iout2 | output, sources current | as iout1 | as iout1 |
| done | output | CMOS, kit buffer sg13g2_buf_4 | 2 pF |
| code4 to code0 | output | CMOS, kit buffer sg13g2_buf_4, MSB first | 2 pF each |

Inside the part, kit standard cells on vdd receive clk, en and hi (cells/dio.sp). During a search the
compare legs drive 2 x I_core into rext, and the comparator compares its voltage with that of the
replica string. The code pins carry the last completed code, which the main string holds.

## 4. Operating conditions

The part is specified over the conditions below. The three corners of the specification combine
them as named above.

| quantity | min | typ | max | unit |
|----------|-----|-----|-----|------|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| clock | | 1 | | MHz |
| R_ext | | 20 | | kOhm |
| load on the rext pin | 0 | 10 | 70 | pF |
| supply ramp from 0 V | 10 | | 1000 | us |

R_ext from 19730 to 20270 Ohm (+-1 LSB in quarter steps, `make sweep-rext` at tt, commit 380bda1)
rounds to the nearest code, with gm(Mn1) x R_ext within 0.97 % of one. Other values of R_ext have not been run.

## 5. Calibration sequence

Two resets from bias_ok hold the logic. okb (core alive) rises once the core carries current and
falls when vdd collapses to 0 V, and while it is low every register is cleared (code 10000, done 0).
In a dip of vdd to 0.3 V okb failed to fall and, at tt and ss_cold, vokb read in range, so a
completed code and done are then kept only as far as the logic's registers hold at that supply,
which is not simulated.
vokb (supply in range) compares a sum of two substrate PNPs' base-emitter voltages with the
supply. It rises at 0.98 to 1.03 V and falls 14 to 15 mV lower (CI e9ecb7f). While vokb is low a
running search is abandoned and the next one waits. After done, vokb changes nothing. Both resets
good start a short delay (about 2 us at tt), and the logic leaves reset.

The search counts the edges of clk from the first edge that sees en high with both resets
released (rtl/annex_fsm.sv). The table gives each step at 1 MHz.

| clock edge | step |
|------------|------|
| 0, 1 | en passes a two-stage synchronizer |
| 2 | compare legs on, trial code 10000 on the replica string |
| 3 to 9 | settling, eight cycles (2 to 9) at trial 10000 |
| 10 + 3j | trial bit 4 - j set (j = 0 to 4) |
| 11 + 3j | second settling cycle |
| 12 + 3j | comparator clock high for one cycle |
| 13 + 3j | comparator read, the bit cleared if the replica's voltage lies above rext's, the next bit set |
| 26 | done rises, legs off, the main string and the pins take the code |
| 27 on | the logic gates its own clock |

A search takes 26 cycles. After a 10 us supply ramp with en tied high the logic left reset 12.4,
16.1 and 9.9 us after the ramp's start, and done rose 28.5, 32.5 and 26.5 us after its end, at
tt, ss_cold and ff_hot (CI e9ecb7f). Figure 7.1 shows one such calibration.

en is a level. done falls at once when en falls, and the code holds. The next high en starts a new
search from 10000. en low during a search abandons it, restores the last completed code and leaves
done low. en tied high calibrates once at power-up.

**The range.** hi is a level, synchronized on the free-running clk like en (two flops), never on
the clock that the logic gates after done. The logic's output hs selects the high range; it is a
flop on clk, hs = hi_s2 AND completed AND no search running, where completed is set at the first
done and cleared only by okb low. So:

| event | range |
|-------|-------|
| power-up, until the first done | low: every search runs in the low range, with hi high or low |
| done, hi high | high from the done edge |
| after done, hi rises | high from the third clk edge after hi rises, with en high (clock gated) or low |
| after done, hi falls | low from the second clk edge after hi falls |
| a new search (en low, then high) | low from the edge that turns the compare legs on until its done |
| okb low (vdd to 0 V; a dip to 0.3 V leaves it high) | low until the next done |

clk must keep running for hs to follow hi. A range change runs no search and keeps the code: the
copy of the main string, on the same code gates, joins the main string in parallel, so the core's
resistor halves and gm(Mn1) = 2 / R_ext from the same calibration.

## 6. Electrical characteristics

Each table gives min, typ and max over the corners tt, ss_cold and ff_hot, with typ the figure at
tt. A row judged at tt alone gives typ only. "Extracted" means the whole circuit with the core from
its layout and the other blocks as schematics with wire loads. "Extracted core" means a bench of
the analog blocks with the core from its layout. "Schematic" means the block's schematic alone.
Every figure is from CI e9ecb7f unless the text names another run.

### 6.1 Calibration and outputs

The rows of the specification on the calibrated part follow.

| row | what | min | typ | max | limit | unit | from |
|-----|------|-----|-----|-----|-------|------|------|
| gmr | gm(Mn1) x R_ext - 1 after calibration | -3.60 | -0.51 | +1.01 | within +-8 | % | extracted |
| gmr_mismatch | gm(Mn1) x R_ext - 1 over 30 samples at tt, mean - 3 sigma, mean, mean + 3 sigma | -5.50 | -0.21 | +5.08 | within +-12 | % | extracted |
| trim_residual | \|R_trim / R_ext - 1\| after calibration | 0.12 | 0.28 | 0.28 | <= 3 | % | extracted |
| done_time | done after the end of a 10 us supply ramp | 26.5 | 28.5 | 32.5 | <= 50 | us | extracted |
| function_tt | worse output against 10 uA at tt | | 0.13 | | <= 10 | % | extracted |
| function | worse output against 10 uA | | 0.13 | 34.4 | <= 50 | % | extracted |
| supply_current | supply current after calibration, less the two outputs, tt | | 16.3 | | <= 30 | uA | extracted |
| supply_sensitivity | change of the core's current from 1.08 to 1.32 V | 0.43 | 0.74 | 0.90 | <= 6 | % | extracted core |
| drift (stretch) | largest change of gm(Mn1) x R_ext over -40 to 85 C, code frozen at 27 C | | 0.85 | | <= 10 | % | extracted |
| model_agreement | \|model - transistors\| of gm(Mn1) x R_ext after calibration, tt | | 0.00 | | <= 2 | pp | model |
| model_gmr | \|gm(Mn1) x R_ext - 1\| that the model predicts after calibration | 0.51 | 0.51 | 4.45 | <= 8 | % | model |
| search_gmr | \|gm(Mn1) x R_ext - 1\| after the model bench's transistor search | 0.51 | 0.51 | 3.60 | <= 8 | % | extracted core |
| client_gmr | \|gm R_ext / 2 - 1\| of the radio's input device (six Mn1 units on iout1) | 0.51 | 0.51 | 3.60 | <= 8 | % | extracted |
| mirror_ratio | \|iout1 / (2 I(Mn1)) - 1\| | 0.0003 | 0.004 | 0.11 | <= 0.5 | % | extracted |

The calibrated codes were 10000, 01010 and 10111 at tt, ss_cold and ff_hot. At tt gm(Mn1) x R_ext
read 0.9949 and both outputs 9.987 uA; at ss_cold 0.9640 and 6.879 uA, at ff_hot 1.0101 and 13.44
uA. The mismatch run's sigma is 1.76 %, and its codes spread 14 to 18 (sigma 0.99 LSB). At
ss_cold the calibration sets the trim resistor to R_ext (residual 0.15 %), and gm x R of the
core itself is 0.964 there: since Mp2 is a plain diode, Mn2 runs a few % off Mn1's current
(docs/design-notes.md, section 7).

### 6.2 Start-up, supply detector and stability

The rows of the core's start-up, the logic's resets and the loop follow.

| row | what | min | typ | max | limit | unit | from |
|-----|------|-----|-----|-----|-------|------|------|
| startup | core within 2 % of its final current, from the start of a 10 us ramp | 6.93 | 7.36 | 7.85 | <= 15 | us | extracted core |
| startup_injection | start-up current left in the core, in % of I_core | 0.00001 | 0.0033 | 0.092 | <= 0.3 | % | extracted core |
| loop_gain | positive-feedback loop gain at DC | 0.588 | 0.588 | 0.596 | <= 0.8 | | extracted core |
| stability | largest \|T\| from 1 Hz to 10 GHz, which lies at DC | 0.588 | 0.588 | 0.596 | <= 0.9 | | extracted core |
| release_time | both resets release the logic, from the start of a 10 us ramp | 9.9 | 12.4 | 16.1 | <= 30 | us | extracted core |
| release_vdd | supply at the release in a 10 us ramp | 1.080 | 1.200 | 1.306 | >= 1.07 | V | extracted |
| vok_rise | supply at the release in a 1 ms ramp | 0.980 | 1.001 | 1.025 | <= 1.05 | V | extracted core |
| vok_fall | supply where vokb falls in a droop to 0.95 V | 0.966 | 0.986 | 1.010 | >= 0.955 | V | extracted core |
| release_low | lowest supply at the release over 10 us, 100 us and 1 ms ramps and after a dip | 0.980 | 1.001 | 1.025 | >= 0.95 | V | extracted core |
| dip_okb | okb's receiver output falls on a dip of vdd to 0 V, in % of vdd | 97.9 | 99.8 | 100 | >= 90 | % | extracted core |
| droop_okb | okb's receiver output through a droop to 0.95 V | 0.95 | | | >= 0.9 | V | extracted core |
| droop_vokb | vokb's receiver output falls in a droop to 0.95 V, in % of vdd | 100 | | | >= 90 | % | extracted core |
| droop_back | vokb's receiver output high again after the droop, in % of vdd | 100 | | | >= 90 | % | extracted core |
| vok_rise_mismatch | rising threshold, mean + 3 sigma of 30 samples at tt | | | 1.022 | <= 1.05 | V | extracted core |
| vok_fall_mismatch | falling threshold, mean - 3 sigma of 30 samples at tt | 0.971 | | | >= 0.95 | V | extracted core |

The stability row reads the same as loop_gain because the largest \|T\| lies at DC at each corner
(docs/review.md, R10). The vok_rise and vok_fall figures at tt, ss_cold and ff_hot are 1.001,
1.025 and 0.980 V rising and 0.986, 1.010 and 0.966 V falling. bias_ok draws 1.86, 0.91 and
3.59 uA.

### 6.3 Trim array and comparator

The rows of the trim array and the comparator follow. An LSB is that of the string itself.

| row | what | min | typ | max | limit | unit | from |
|-----|------|-----|-----|-----|-------|------|------|
| trim_span_low | R(code 0) of the main string against 20 kOhm, tt | | -21.5 | | <= -20 | % | extracted core |
| trim_span_high | R(code 31) of the main string against 20 kOhm, tt | | +20.5 | | >= +20 | % | extracted core |
| trim_reach | how far 20 kOhm lies inside the main string's range | 9.79 | | | >= 5 | % | extracted core |
| trim_step_min | smallest step of R(code), both strings | 0.951 | | | >= 0.5 | LSB | extracted core |
| trim_step_max | largest step of R(code), both strings | | | 1.183 | <= 1.5 | LSB | extracted core |
| trim_half (own) | \|R in the high range / (R in the low range / 2) - 1\| over the codes | 0.020 | 0.031 | 0.187 | <= 0.2 | % | extracted core |
| cmp_trip | worst trip point through the real input networks, pin 0, 10 and 30 pF | 0.039 | 0.039 | 0.055 | <= 0.25 | LSB | extracted core |
| cmp_offset | input-referred offset over 30 samples at tt, mean - 3 sigma and mean + 3 sigma | -9.32 | | +9.19 | within +-10 | mV | schematic |
| cmp_decision | clock edge to outp with 1 mV beyond the trip point | | 3.77 | 4.87 | <= 400 | ns | schematic |
| cmp_idle | supply current with the clock stopped and both inputs at 0 V | | 1.4 | 65 | <= 100 | nA | schematic |
| headroom | least Vds - Vds,sat of the bias devices, legs on at codes 0 and 31 | 76.3 | 76.3 | 84.9 | >= 50 | mV | extracted core |
| disturb_edge | largest departure of an output while the compare legs switch | 0.34 | 0.42 | 0.57 | <= 2 | % | extracted core |
| disturb_shift | change of an output's settled value with the legs on and off | | | 0.0056 | <= 0.1 | % | extracted core |

The headroom reads 76.3, 84.9 and 83.3 mV at tt, ss_cold and ff_hot. rppd moves the trim string
as a whole over the corners. It spans -14.5 to +31.0 % about 20 kOhm at ss_cold (`make crossings`
at commit b7d968e), and at ff_hot its top end lies 9.79 % above 20 kOhm (the row trim_reach). The
offset's mean +- 3 sigma gives a sigma of 3.09 mV at tt.

### 6.4 Logic and flow

The rows of the logic follow. The logic has no analog corner.

| row | what | figure | limit | from |
|-----|------|--------|-------|------|
| rtl_bench | failed checks of the logic bench against its reference model (Icarus) | 0 | 0 | logic |
| rtl_reset | outputs unknown after reset (Icarus) | 0 | 0 | logic |
| flow_slack | worst setup or hold slack of the routed logic, slow and fast corners, 5 % derate | +0.106 ns | >= 0 ns | flow |
| flow_violations | routing DRC violations and unrouted nets of the logic | 0 | 0 | flow |
| gates_bench | failed checks of the logic bench on the routed netlist (Icarus, kit cell models) | 0 | 0 | flow |
| gates_reset | outputs unknown after reset on the routed netlist | 0 | 0 | flow |
| calibrate_cpu (stretch) | CPU time of one whole-circuit calibration run | 152 to 157 | <= 180 s | extracted |

The routed logic holds 206 cells, 32 of them flip-flops, and one latch of the clock gate, in
3246 um2. Its least slack is hold at the fast corner. Setup slack is about 499 ns at both corners
with the 1 MHz clock. en, hi, por_n and vok are asynchronous inputs, untimed. The gate-level runs have
zero delay, since Icarus reads no timing from the kit's cell models.

Figure 6.1 is the routed logic, 133.6 um square with its power rings, plotted by `make
flow-plot` (flow/plot.py) from `make flow` at commit e9ecb7f on 2026-12-26 (206 cells, 3246 um2,
hold slack +0.1064 ns at the fast corner, no routing violation).

![Figure 6.1](fsm_layout.png)

calibrate_cpu is a cost of the sign-off, not of the part. It read 152 to 157 s in CI e9ecb7f, with
two recorded runs beside it on the 8 cores; one calibration took 103 s alone at tt. Before the
drawn core's fingers were joined in its extraction, it read 276 to 286 s in a CI run (design
notes, section 7).

### 6.5 The drawn core

The drawn core is signed off on its own by `signoff run signoff/core.toml`, on Magic's extraction.
Its rows follow.

| row | what | figure | limit | unit | from |
|-----|------|--------|-------|------|------|
| core_current_tt | Mn1's current at code 16 with the core's loads, low range, tt | 4.993 | 4.893 to 5.093 | uA | extracted core |
| core_current_ss_cold | the same at ss_cold | 3.006 | 2.946 to 3.066 | uA | extracted core |
| core_current_ff_hot | the same at ff_hot | 7.754 | 7.598 to 7.908 | uA | extracted core |
| core_current_hi_tt | Mn1's current at code 16 in the high range, tt | 16.39 | 16.06 to 16.72 | uA | extracted core |
| core_current_hi_ss_cold | the same at ss_cold | 9.696 | 9.502 to 9.890 | uA | extracted core |
| core_current_hi_ff_hot | the same at ff_hot | 26.24 | 25.71 to 26.76 | uA | extracted core |
| core_width | width of the drawn core | 142.5 | <= 150 | um | layout |
| core_height | height of the drawn core | 92.2 | <= 120 | um | layout |
| lu_b | N+ areas outside an n-well farther than 20 um from a substrate tie | 0 | 0 | | layout |
| m1_wide_space, m1_wide10_space | Metal1 wide-metal spacing violations | 0 | 0 | | layout |
| m2to5_wide_space, m2to5_wide10_space | Metal2 to Metal5 wide-metal spacing violations | 0 | 0 | | layout |
| tm2_wide_space | TopMetal2 wide-metal spacing violations | 0 | 0 | | layout |

The limits of the core's current are the schematic's figure at each corner and range +- 2 %. DRC
(KLayout) and LVS (netgen) are clean, and the planted layout fault is caught by LVS. The core
covers 13139 um2.

### 6.6 Outputs over the supply and compliance

The iout_supply bench sweeps the supply of the analog blocks at each corner's calibrated code (DC,
core extracted, legs off, outputs into their radio loads, low range). It also lifts iout1 above its
load at the corner's own supply and reads the highest output voltage at which iout1 stays within 1 %
of its current into the load. Its figures follow (curves fc9fe52).

| corner | code | iout at 1.08 V | iout at 1.32 V | change over the supply | load voltage | compliance, below vdd |
|--------|------|----------------|----------------|------------------------|--------------|-----------------------|
| tt | 16 | 9.943 uA | 10.016 uA | 0.74 % | 0.394 V | 0.172 V |
| ss_cold | 10 | 6.879 uA | 6.940 uA | 0.90 % | 0.420 V | 0.148 V |
| ff_hot | 23 | 13.404 uA | 13.436 uA | 0.27 % | 0.378 V | 0.202 V |

iout1 and iout2 read the same to six digits. The change of the outputs differs from the row
supply_sensitivity, which reads the core's own current in a stepped transient. The high range's
outputs were not swept over the supply; its core current changes by 0.94 to 1.18 % from 1.08 to
1.32 V (row supply_hi, section 6.8).

### 6.7 Output current noise

The noise of iout1 into its radio load is an estimate from ngspice's .noise of the core and the
output mirror at the calibrated code, low range. ngspice has no periodic noise analysis, and
after calibration the clocked parts are off. The model's hand equation (the core's devices, the
trim resistor's thermal noise and the flicker terms, through the mirror ratio) stands beside
each figure. The trim array's rppd resistors carry 6.9, 7.1 and 6.6 % of the noise power.

| corner | code | at 1 kHz | at 1 MHz | 1 kHz to 10 MHz | model at 1 kHz | model at 1 MHz | model, 1 kHz to 10 MHz |
|--------|------|----------|----------|-----------------|----------------|----------------|------------------------|
| tt | 16 | 33.2 pA/rtHz | 4.43 pA/rtHz | 9.9 nA rms | 33.5 pA/rtHz | 3.84 pA/rtHz | 8.2 nA rms |
| ss_cold | 10 | 28.3 pA/rtHz | 3.65 pA/rtHz | 8.3 nA rms | 28.7 pA/rtHz | 3.20 pA/rtHz | 6.9 nA rms |
| ff_hot | 23 | 38.2 pA/rtHz | 5.21 pA/rtHz | 11.5 nA rms | 38.4 pA/rtHz | 4.48 pA/rtHz | 9.5 nA rms |

The hand equation reads 13 to 14 % low at 1 MHz and 17 to 18 % low in the integral, since it
leaves out the cascodes, bias_ok's copies of the core current and induced gate noise. At 10 uA the
integrated noise is about 0.1 % of the output current. The high range's noise was not simulated.

### 6.8 The high range

The rows of the high range (the project's own, in signoff/annex_gm.toml) follow, read 5 us after
hi rises in the calibrate deck, after the low range's figures (gm*R, client, mirror, supply
current), and in a deck of their own for the range changes (range bench: hi tied high from
t = 0, falling at 50 us and rising at 70 us).

| row | what | min | typ | max | limit | unit | from |
|-----|------|-----|-----|-----|-------|------|------|
| gmr_hi | gm(Mn1) x R_ext / 2 - 1 after calibration | -3.27 | -2.21 | -2.11 | within +-8 | % | extracted |
| gmr_hi_mismatch | the same over 30 samples at tt, mean - 3 sigma, mean, mean + 3 sigma | -6.47 | -1.79 | +2.89 | within +-12 | % | extracted |
| client_gmr_hi | \|gm R_ext / 4 - 1\| of the radio's input device | 2.08 | 2.21 | 3.27 | <= 8 | % | extracted |
| mirror_ratio_hi | \|iout1 / (2 I(Mn1)) - 1\| | 0.086 | 0.148 | 0.194 | <= 0.5 | % | extracted |
| supply_current_hi | supply current less the two outputs, tt | | 49.1 | | <= 60 | uA | extracted |
| range_settle | both outputs within 2 % of their final value after hi falls and after it rises | 3.27 | 3.27 | 3.28 | <= 20 | us | extracted |
| range_hold | changes of the code and done through both range changes | 0 | 0 | 0 | 0 | | extracted |
| startup_hi | done after the ramp with hi tied high from t = 0 | 26.5 | 28.5 | 32.5 | <= 50 | us | extracted |
| startup_hi_code | \|code with hi tied high - code with hi low\| | 0 | 0 | 0 | 0 | LSB | extracted |
| headroom_hi | least Vds - Vds,sat of the bias devices, codes 0 and 31 | 13.6 | 33.3 | 33.3 | >= 50 | mV | extracted core, unmet |
| supply_hi | change of the core's current from 1.08 to 1.32 V | 0.94 | 0.95 | 1.18 | <= 6 | % | extracted core |
| loop_gain_hi | positive-feedback loop gain at DC | 0.611 | 0.619 | 0.632 | <= 0.8 | | extracted core |
| stability_hi | largest \|T\| from 1 Hz to 10 GHz | 0.611 | 0.619 | 0.632 | <= 0.9 | | extracted core |
| drift_hi (stretch) | largest change of gm(Mn1) x R_ext / 2 over -40 to 85 C, code frozen at 27 C | | 1.61 | | <= 10 | % | extracted |
| model_agreement_hi | \|model - transistors\| of gm(Mn1) x R_ext / 2, tt | | 0.0003 | | <= 2 | pp | model |
| model_gmr_hi | \|gm(Mn1) x R_ext / 2 - 1\| that the model predicts | 1.77 | 2.19 | 4.23 | <= 8 | % | model |
| search_gmr_hi | the same after the model bench's transistor search | 2.10 | 2.19 | 3.25 | <= 8 | % | extracted core |

In the high range both outputs carry 32.72 uA at tt, 22.44 uA at ss_cold and 44.53 uA at ff_hot
(the calibrate deck; the range bench reads 32.78, 22.49 and 44.60 uA a few us later, figure 7.3).
headroom_hi misses: at code 0, where the core runs 26 to 44 uA, Mn2's cascode keeps 33.3, 30.4 and
13.6 mV above Vds,sat at tt, ss_cold and ff_hot. Calibrated parts run at codes 9 to 24 at every
corner and crossing run; the row stands open with its three recorded attempts
(docs/attempts/headroom_hi_1.md to _3.md). The mismatch run's sigma is 1.56 %.

## 7. Typical curves

Figure 7.1 shows one calibration at tt from a 10 us supply ramp with en tied high. The resets
release the logic at 12.4 us, the trial code walks 10000, 11000, 10100, 10010, 10001 and back to
10000, and done rises at 38.5 us (28.5 us after the ramp). Both outputs stay between 9.76 and
10.09 uA from 12 to 40 us and read 9.99 uA at 64 us; hi then rises at 65 us, as the calibrate
bench reads the high range, and the outputs end at 32.8 uA. The figure comes from the calibrate
bench's deck (`signoff sim signoff/annex_gm.toml calibrate --corner tt --samples 0`) rerun with
its waveforms saved: `make curves` at commit fc9fe52 on 2026-12-26 ("curves fc9fe52"), core
extracted.

![Figure 7.1](calibration.png)

Figure 7.2 shows both outputs over the supply at each corner's calibrated code, from `signoff sim
benches/records.toml iout_supply --corner tt,ss_cold,ff_hot --samples 0`, curves fc9fe52, core
extracted. From 1.08 to 1.32 V they move 0.74 % at tt (code 16, 9.943 to 10.016 uA), 0.90 % at
ss_cold (code 10, 6.879 to 6.940 uA) and 0.27 % at ff_hot (code 23, 13.404 to 13.436 uA).

![Figure 7.2](iout_supply.png)

Figure 7.3 shows iout1 through the range bench's changes of hi at tt, ss_cold and ff_hot (`signoff
sim signoff/annex_gm.toml range --corner tt,ss_cold,ff_hot --samples 0`, curves fc9fe52, core
extracted): hi tied high from t = 0, so the search runs in the low range and the high range
begins at done; hi falls at 50 us and rises at 70 us. iout2 equals iout1 at every point.

| corner | code | low range | high range | settled after hi falls | settled after hi rises | done after the ramp |
|--------|------|-----------|------------|------------------------|------------------------|---------------------|
| tt | 16 | 9.987 uA | 32.78 uA | 2.56 us | 3.27 us | 28.5 us |
| ss_cold | 10 | 6.879 uA | 22.49 uA | 2.61 us | 3.33 us | 32.5 us |
| ff_hot | 23 | 13.44 uA | 44.60 uA | 2.54 us | 3.27 us | 26.5 us |

The outputs move about 1.5 us after hi changes, once the logic has synchronized it. At that clock
edge each output spikes for about 15 ns, by +8 % when hi falls and -8 % when it rises. The code
and done did not change, and the code with hi tied high equals the code with hi low.

![Figure 7.3](range_change.png)

Figure 7.4 is the drawn core, 142.4 x 92.2 um, plotted by `make layout` (layout/finish.py) at commit
ab80e18 on 2026-12-26. From the bottom it holds the trim switches of the main, copy and replica
strings in three groups, the trim array's base section (left, with the range switches and their
always-on twins in a row above it) and its LSB section (right), the three strings' units
interleaved with dummies at the ends, the NMOS row of Mn1, Mn2 and the K_hi units with the
start-up leg, the followers of Mn2's cascode bias, and at the top the mirror's two PMOS rows with
the cascode units in their well on the left.

![Figure 7.4](core_layout.png)

Figures 7.5 to 7.9 come from the model (records 3ff65ae). The lines are the model's, whose
parameters the model bench simulates at each point, and the circles are the transistor search
of the same bench (core extracted, legs, comparator and output mirror as schematics, no FSM). Two
of the 27 boards gave no figures and are left out of the plots, which name them: the transistor
search at tt with a 1.08 V supply and the trip-point deck at ff_hot with a 1.2 V supply both
stopped on 'timestep too small' (section 9).

Figure 7.5 gives gm(Mn1) x R_ext after calibration against R_ext from 16 to 24 kOhm. Inside the
trim range the model's error is a sawtooth of one LSB about the corner's own offset (-2.5 to
+1.2 % at tt, -7.0 to -1.4 % at ss_cold, -1.0 to +1.6 % at ff_hot). Outside it the code stays at
a rail and the error grows with R_ext's distance: below about 17.2 kOhm at ss_cold (code 0,
-10.0 % at 16 kOhm) and above about 21.8 kOhm at ff_hot (code 31, +11.0 % at 24 kOhm).

![Figure 7.5](gmr_rext.png)

Figure 7.6 gives gm(Mn1) x R_ext against temperature with the code frozen at the calibration at
27 C, at the process and passives of tt, ss_cold and ff_hot. At the transistor points it moves at
most 0.84, 1.03 and 0.77 pp from its 27 C value between -40 and 85 C.

![Figure 7.6](gmr_temp.png)

Figure 7.7 gives gm(Mn1) x R_ext after calibration against supply. At the transistor points it
rises by 0.53 pp from 1.08 to 1.32 V at ss_cold (-3.60 to -3.07 %) and by 0.14 pp at ff_hot (+0.87
to +1.01 %); at tt it reads -0.51 % at 1.2 V and -0.34 % at 1.32 V.

![Figure 7.7](gmr_supply.png)

Figure 7.8 gives the current noise density of iout1 into its radio load, from .noise and from
the model's hand equation (section 6.7).

![Figure 7.8](noise.png)

Figure 7.9 gives gm(Mn1) x R_ext / 2 in the high range against temperature, with the code
frozen at the calibration at 27 C. At the transistor points it reads -1.56, -2.19 and -3.76 % at
-40, 27 and 85 C at tt (code 16), -1.83, -2.37 and -4.37 % with ss_cold's process and passives
(code 9 at 27 C) and -1.14, -1.82 and -3.35 % with ff_hot's (code 24).

![Figure 7.9](gmr_temp_hi.png)

## 8. Application notes

**Hold en high until done.** A search cut short by en low returns to the last completed code with
done low. en tied high calibrates once at power-up on any supply ramp.

**R_ext open or shorted.** The code runs to a rail and done still rises. With R_ext open the code
went to 11111 and the outputs to 7.5 uA (23.7 uA in the high range), with R_ext shorted to 00000
and 14.8 uA (51.0 uA), and done rose 28.5 us after the ramp in both (`make sweep-fault` at tt on
the circuits of commit b7d968e, 2026-12-26). No run at a corner or
a crossing calibrated to a rail (codes 9 to 24), so a rail code with done high points to the
board.

**Supply ramps.** Ramps of 10 us, 100 us and 1 ms and a dip to 0 V release the logic at 0.980 V
or above at tt, ss_cold and ff_hot (row release_low). A whole calibration from a 1 ms ramp with en
tied high at tt left reset at 1.001 V and ended on code 16, as from the 10 us ramp, with done
139.5 us before the ramp's end (`make sweep-ramp` on the circuits of commit b7d968e, 2026-12-26);
at ss_cold it ended on code 10 too, with the second supply detector (commit 9aaf278). Ramps faster
than 10 us or slower than 1 ms have not been run.

**Decoupling.** Every figure here was simulated with vdd fed through 2 Ohm and no decoupling
capacitor, and with the logic's drivers sharing vdd with the core. A decoupling capacitor on vdd
has not been simulated. The outputs have been simulated into the radio's diode-connected inputs
only.

**Load on the rext pin.** Up to 70 pF on the rext pin the code is that of the 10 pF board (code 16,
gm(Mn1) x R_ext 0.9949 at tt); at 100 and 150 pF it is one LSB lower (code 15, trim residual 1.30 %)
(`make sweep-pin` at tt with 0, 10, 30, 50, 70, 100 and 150 pF, on the circuits of commit b7d968e,
2026-12-26). Loads between 70 and 100 pF have not been run: keep the pin's load at 70 pF or less.

**Output compliance.** In the low range keep each output at most vdd - 0.21 V. iout1 stays within
1 % of its current into the radio load up to 0.172 V below vdd at tt, 0.148 V at ss_cold and
0.202 V at ff_hot (section 6.6); only iout1 was lifted in that run. In the high range, held at
vdd - 0.21 V with iout2 into its radio load, iout1 falls more than 1 % short of its current into
the radio load at tt and ff_hot (at ss_cold it holds), so that limit holds in the low range only.

**Changing the range.** Drive hi as a level and keep clk running: hs follows hi within three
clock edges after done, with en high or low, and a range change runs no search. With hi tied
high the part calibrates in the low range at power-up and enters the high range at done. A new
search (en low, then high) runs in the low range and returns to the high range at its done if hi
is still high; so does the calibration after a dip of vdd to 0 V. The outputs rise about 3.3
times in the high range (section 6.8): the radio's inputs and the headroom above them must take
that current.

**Codes and done.** The code pins carry the last completed code, which the outputs use. After done
a droop of vdd to 0.95 V changes neither code nor done (logic bench cases of a droop after done,
bias_ok bench droop rows). A dip of vdd to 0 V clears the code to 10000 and done to 0, and with en
high the logic calibrates again once the resets release. A dip to 0.3 V left okb high (and vokb in
range at tt and ss_cold): code and done then hold only as far as the registers do at 0.3 V, which
is not simulated.

## 9. What is not verified

- Every noise figure is an estimate from .noise. No periodic noise analysis of the clocked parts
  has been run, and the noise during a calibration has not been simulated. The model's hand
  noise equation reads 13 to 14 % below .noise at 1 MHz. The high range's noise was not simulated.
- The model's mobility and velocity-saturation term is fitted at code 16 at each corner, and its
  agreement with the transistors is judged against a transistor search of the core, legs and
  comparator at DC, not against the whole-circuit calibration (which gave the same codes).
- In every analog run the FSM is its Verilator model under d_cosim. The routed logic was
  simulated at zero delay, and its LVS has not been run (the stock flow's LVS fails as installed).
- Only the core is drawn, and the logic is placed and routed on its own. legs, cmp, omirror,
  bias_ok and dio are schematics with estimated wire loads, from a floorplan of about 330 x 220 um
  that exists only as an estimate. No top level is drawn.
- At crossings of the range outside the three corners (`make crossings`, docs/review.md, section
  5) the supply detector's falling threshold reads 0.950 V at ff, 85 C, 1.32 V with high-end
  passives, against 0.955 V, and the high range's resistor lies up to 0.43 % off half the low
  range's at ff (0.2 % at the three corners). Every crossing calibrates, in both ranges.
- After a dip of vdd to 0 V at ss, -40 C, both resets read high for about a microsecond near
  0.55 V, while the kit's cells work in weak inversion, before the real release at 1.08 V
  (first_dip_vdd of the bias_ok bench). The logic was not simulated through it.
- With the main string at code 0 Mn2's cascode lacks headroom: in the high range it keeps 13.6 mV
  above Vds,sat at ff_hot (limit 50 mV), and at the crossings at 85 C and 1.08 V it lies 75 to 82 mV
  below Vds,sat in the low range and 137 to 147 mV below in the high range. No calibrated part in
  any run used code 0 (codes 9 to 24).
- Mismatch was run at tt only, over 30 samples, so the comparison's smaller LSB at ss_cold (1.65
  mV against 2.8 mV at tt) has not been run with mismatch. Temperature drift was run at tt only,
  with the code frozen after calibration at 27 C; the model records' points cover the other
  corners' process and passives.
- The 1 ms whole-circuit ramp has not been run at ff_hot, nor with the third supply detector at
  ss_cold.
- The model bench stopped on 'timestep too small' at two boards of `make model-records`: its
  transistor search at tt with a 1.08 V supply (in bias_ok's PNP, 4 ns after a comparator clock
  edge) and its trip-point deck at ff_hot with a 1.2 V supply (in the comparator). The causes were
  not traced; the sign-off's corners do not meet them.
- The high range's outputs were not swept over the supply, and its compliance voltage was not
  read; section 8 says where vdd - 0.21 V falls short.
- A fall of en inside the aperture of the search's last clock edge can leave done's register
  metastable for one cycle. The next edge clears it.
- Output compliance was read on iout1 only, and the outputs have not been run into loads other
  than the radio's diode-connected inputs.

The open items stand in signoff/pending, and docs/review.md tracks each finding of the design
reviews with the run that covers it.
