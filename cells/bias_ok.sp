* ------------------------------------------------------------------
* bias_ok.sp  core-alive and supply-in-range resets
* ------------------------------------------------------------------
.subckt bias_ok vdd vss pg g1 okb vokb

* ---- core alive (okb) ----
* A PMOS copy against an NMOS copy of half its current: det rises once
* the core carries current at all and falls with it. Nothing here stores
* charge, so okb falls when vdd collapses to 0 V. Once the core stops, det
* has no pull-down (xdn's gate g1 falls too), and in a dip to 0.3 V the
* inverters follow the supply: okb stayed high. The supply detector below
* holds the search off until vdd is in range. Below about 0.6 V, where
* the kit's cells work in weak inversion, okb and vokb can read high for
* a moment as vdd comes back after a dip (0.55 V at ss, -40 C).
xdp      det    pg     vdd    vdd    sg13_lv_pmos w=3u   l=8u    $ about I_core / 32: a mirror unit carries I_core / 2
xdn      det    g1     vss    vss    sg13_lv_nmos w=0.3u l=20u   $ about I_core / 64
xdl      det    vss    vss    vss    sg13_lv_nmos w=1u   l=0.13u $ leaker, off-state leakage
xdi      detb   det    vdd    vss    sg13g2_inv_1
xdo      okb    detb   vdd    vss    sg13g2_inv_1                $ wire and one receiver

* ---- supply in range ----
* A bandgap comparison with no MOS threshold in it. Resistors from vdd
* bias two substrate PNPs, q1 one unit and q2 eight; inm is a tap just
* below e1 and inp a tap on the string from vdd to e2. The pair trips
* where a vdd + (1 - a) Vbe2 = c Vbe1, a fraction of Vbe1 plus a
* multiple of Vbe1 - Vbe2: within 10 mV of 1.0 V from -40 to 85 C and
* over the resistor corners for the network alone. The pair's threshold
* cancels; its mismatch reaches vdd multiplied by about 1 / a. xrs pulls
* e2 low enough that below the PNPs' turn-on inp stays under inm, so no
* false window opens at low vdd. About 3900 um2 of rhigh in all.
xr1      vdd    e1     vss           rhigh        w=0.5u l=148u  $ 0.44 MOhm, feeds q1
xr4      e1     inm    vss           rhigh        w=0.5u l=144u  $ 0.43 MOhm, c = 0.955
xr5      inm    inh    vss           rhigh        w=0.5u l=2970u $ 8.8 MOhm
xr5h     inh    vss    vss           rhigh        w=0.5u l=20u   $ hysteresis step
xq1      vss    vss    e1            pnpMPA                      $ one unit
xr2      vdd    inp    vss           rhigh        w=0.5u l=706u  $ 2.1 MOhm
xr3      inp    e2     vss           rhigh        w=0.5u l=164u  $ 0.48 MOhm, a = 0.188
xrs      e2     vss    vss           rhigh        w=0.5u l=3669u $ 10.8 MOhm
xq2_1    vss    vss    e2            pnpMPA                      $ eight units round q1
xq2_2    vss    vss    e2            pnpMPA                      $ unit
xq2_3    vss    vss    e2            pnpMPA                      $ unit
xq2_4    vss    vss    e2            pnpMPA                      $ unit
xq2_5    vss    vss    e2            pnpMPA                      $ unit
xq2_6    vss    vss    e2            pnpMPA                      $ unit
xq2_7    vss    vss    e2            pnpMPA                      $ unit
xq2_8    vss    vss    e2            pnpMPA                      $ unit

* first stage: NMOS pair in weak inversion
xkt      tail   g1     vss    vss    sg13_lv_nmos w=0.6u l=20u   $ about I_core / 32
xkp      md     inp    tail   vss    sg13_lv_nmos w=12u  l=3u    $ pair, 36 um2
xkm      vx     inm    tail   vss    sg13_lv_nmos w=12u  l=3u    $ pair, 36 um2
xkd      md     md     vdd    vdd    sg13_lv_pmos w=6u   l=6u    $ load diode
xko      vx     md     vdd    vdd    sg13_lv_pmos w=6u   l=6u    $ load mirror

* second stage: vx against inm
* vx cannot fall below the tail, near 0.5 V, so a second pair compares
* it with inm and a PMOS mirror drives vy. In range needs the mirror to
* beat its sink, so at low vdd, where the loads cannot carry the tails'
* current, the stage reads out of range. Against md in place of inm the
* stage would add no offset, but ngspice then crept in steps of about
* 15 ns at ff 85 C while the first stage was starved; against inm the
* offset moves the threshold about 20 mV up at ss and down at ff.
xsa      sd     vx     tr     vss    sg13_lv_nmos w=1u   l=1u    $ small, light on vx
xsb      vdd    inm    tr     vss    sg13_lv_nmos w=1u   l=1u    $ small, light on vx
xsn      tr     g1     vss    vss    sg13_lv_nmos w=0.6u l=20u   $ about I_core / 32
xsd      sd     sd     vdd    vdd    sg13_lv_pmos w=6u   l=6u    $ as the load
xsm      vy     sd     vdd    vdd    sg13_lv_pmos w=6u   l=6u    $ in range: twice the sink
xsk      vy     g1     vss    vss    sg13_lv_nmos w=0.3u l=20u   $ about I_core / 64
xvi      vyb    vy     vdd    vss    sg13g2_inv_1
xvj      inr    vyb    vdd    vss    sg13g2_inv_1                $ inr high: vdd in range

* hysteresis: a short step of xr5 until the release
* Before the release c is larger and the rising threshold about 20 mV
* higher. The switch is steered by the delay node dl, whose cap slows
* the loop: steered by inr or by vokb, the loop closed through logic
* gates alone and snapped in picoseconds.
xhs      inh    dl     vss    vss    sg13_lv_nmos w=2u   l=0.13u $ shorts xr5h after it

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
