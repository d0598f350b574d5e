* ------------------------------------------------------------------
* bias_ok.sp  core-alive and supply-in-range resets
* ------------------------------------------------------------------
.subckt bias_ok vdd vss pg g1 okb vokb

* ---- core alive (okb) ----
* A PMOS copy against an NMOS copy of half its current: det rises once
* the core carries current at all and falls with it. Nothing here stores
* charge, so okb falls on any collapse of vdd and rises again only once
* the core is running; the supply detector below holds the search off
* until vdd is in range.
xdp      det    pg     vdd    vdd    sg13_lv_pmos w=1.5u l=8u    $ about I_core / 32
xdn      det    g1     vss    vss    sg13_lv_nmos w=0.3u l=20u   $ about I_core / 64
xdl      det    vss    vss    vss    sg13_lv_nmos w=1u   l=0.13u $ leaker, off-state leakage
xdi      detb   det    vdd    vss    sg13g2_inv_1
xdo      okb    detb   vdd    vss    sg13g2_inv_1                $ wire and one receiver

* ---- supply in range ----
* vdd trips at Vsg(xvp) + I x R(xvr) + Vgs(xvc), each at a copy of the
* core current. The long devices sit in strong inversion, where the
* constant-gm current's overdrive rises as mobility falls and offsets the
* falling thresholds, so both thresholds lie within 0.98 to 1.03 V at tt,
* ss -40 C and ff 85 C. That balance holds only where process and
* temperature pull against each other: at ss 85 C the rising threshold is
* 1.10 V, at ff -40 C 0.89 V.
xvp      vp     vp     vdd    vdd    sg13_lv_pmos w=2u   l=7.3u  $ PMOS diode, 15 um2
xvr      vp     va     vss           rppd         w=1u   l=60u   $ about 15 kOhm
xvs      va     g1     vss    vss    sg13_lv_nmos w=1.8u l=16u   $ about I_core / 8
xvc      vx     va     vss    vss    sg13_lv_nmos w=3.8u l=48u   $ comparator, 182 um2
xvq      vx     pg     vdd    vdd    sg13_lv_pmos w=3u   l=4u    $ about I_core / 8
xvi      inr    vx     vdd    vss    sg13g2_inv_1                $ inr high: vdd in range

* hysteresis: more reference current until the release
* An extra part of the reference raises the rising threshold 20 to 35 mV
* above the falling one. It is steered by the delay node dl, whose cap
* slows the loop: steered by inr or by vokb, the loop closed through logic
* gates alone and snapped in picoseconds, which stopped the simulator's
* timestep at the crossings.
xvh      vh     pg     vdd    vdd    sg13_lv_pmos w=1.5u l=24u   $ about I_core / 100
xvw      vx     dl     vh     vdd    sg13_lv_pmos w=0.5u l=0.13u $ into vx until the release
xvd      vh     dl     vss    vss    sg13_lv_nmos w=0.3u l=0.13u $ to vss after it

* ---- release delay ----
* Both good starts a core copy charging the delay cap; either one bad
* empties it at once, while vdd still drives the reset device. vokb
* falls with readyb, without waiting for the cap. The charging current
* is monotonic, so the inverter needs no snap.
xrn      readyb inr    okb    vdd    vss    sg13g2_nand2_1
xcp      dl     pg     vdd    vdd    sg13_lv_pmos w=1.5u l=8u    $ about I_core / 32
xcc      dl     vss                  cap_cmim     w=18u  l=18u   $ 0.5 pF: 2 us at tt
xcr      dl     readyb vss    vss    sg13_lv_nmos w=1u   l=0.13u $ fast reset
xcs      dlb    dl     vdd    vss    sg13g2_inv_1                $ trips near vdd / 2
xvo      vokb   dlb    readyb vdd    vss    sg13g2_nor2_1        $ wire and one receiver

.ends bias_ok
