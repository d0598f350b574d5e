* ------------------------------------------------------------------
* omirror.sp  cascode bias and two cascoded output currents
* ------------------------------------------------------------------
* Each output is twice the core's Mp1: four mirror units (Mp1 is two),
* each under a cascode unit on pc as Mp1's and Mp2's units are, so the
* outputs copy Mp1 at its own Vsd; bmult.sp's cascode units must be this one.
* The cascode unit is wide and short, near weak inversion: with pc about
* 0.1 V below pg the mirror units then keep 50 mV above Vds,sat at every
* corner, code and range, and the cascodes keep clear of the radio load
* at three times the current.
* pc = vdd - Vsg of a self-cascode (xmtop in triode under xmrep) at a few
* times the mirror's density, 0.10 to 0.16 V below pg. xmrep's minimum
* length gives it a threshold that falls from ss, -40 C to ff, 85 C and
* offsets most of the drop's rise with temperature and current. In the
* high range xmtoph widens the top, or the drop would grow with the
* current until pc lay on the cascodes.

.subckt omirror vdd vss pg g1 pc hs hsb iout1 iout2

* sink, a third of a mirror unit's current at a quarter of Mn1's density;
* it mirrors pg, so g1 is left unused
xmcopy   nd    pg    vdd   vdd    sg13_lv_pmos w=4u    l=4u         $ a sixth of a mirror unit
xmnd     nd    nd    vss   vss    sg13_lv_nmos w=1.2u  l=4u         $ Mn1 unit as the sink's diode
xmsink_a pc    nd    vss   vss    sg13_lv_nmos w=1.2u  l=4u         $ sink unit: low Vds,sat at ss, -40 C, high range
xmsink_b pc    nd    vss   vss    sg13_lv_nmos w=1.2u  l=4u         $ sink unit

* self-cascode
xmtop    pcx   pc    vdd   vdd    sg13_lv_pmos w=3u    l=4u         $ triode: pc 0.12 to 0.16 V below pg, low range
xmtoph   pcx   pc    pch   vdd    sg13_lv_pmos w=2.85u l=4u         $ joins in the high range: evens ff_hot's codes 0 and 31
xmsw     pch   hsb   vdd   vdd    sg13_lv_pmos w=1u    l=0.13u      $ range switch, supply side: a few mV against the top's
xmrep    pc    pc    pcx   pcx    sg13_lv_pmos w=0.6u  l=0.13u ng=2 $ minimum length, own well; W sets pc's level
xcpc     pc    vss               cap_cmim     w=30u   l=30u         $ 1.35 pF: holds the cascodes' gates through supply edges

* iout1: four mirror units, four cascode units
xmm1a    m1    pg    vdd   vdd    sg13_lv_pmos w=24u   l=4u   ng=6  $ mirror unit
xmm1b    m1    pg    vdd   vdd    sg13_lv_pmos w=24u   l=4u   ng=6  $ mirror unit
xmm1c    m1    pg    vdd   vdd    sg13_lv_pmos w=24u   l=4u   ng=6  $ mirror unit
xmm1d    m1    pg    vdd   vdd    sg13_lv_pmos w=24u   l=4u   ng=6  $ mirror unit
xmc1a    iout1 pc    m1    m1     sg13_lv_pmos w=32u   l=0.5u ng=8  $ cascode unit, own well: W/L 64
xmc1b    iout1 pc    m1    m1     sg13_lv_pmos w=32u   l=0.5u ng=8  $ cascode unit, own well
xmc1c    iout1 pc    m1    m1     sg13_lv_pmos w=32u   l=0.5u ng=8  $ cascode unit, own well
xmc1d    iout1 pc    m1    m1     sg13_lv_pmos w=32u   l=0.5u ng=8  $ cascode unit, own well

* iout2: four mirror units, four cascode units
xmm2a    m2    pg    vdd   vdd    sg13_lv_pmos w=24u   l=4u   ng=6  $ mirror unit
xmm2b    m2    pg    vdd   vdd    sg13_lv_pmos w=24u   l=4u   ng=6  $ mirror unit
xmm2c    m2    pg    vdd   vdd    sg13_lv_pmos w=24u   l=4u   ng=6  $ mirror unit
xmm2d    m2    pg    vdd   vdd    sg13_lv_pmos w=24u   l=4u   ng=6  $ mirror unit
xmc2a    iout2 pc    m2    m2     sg13_lv_pmos w=32u   l=0.5u ng=8  $ cascode unit, own well
xmc2b    iout2 pc    m2    m2     sg13_lv_pmos w=32u   l=0.5u ng=8  $ cascode unit, own well
xmc2c    iout2 pc    m2    m2     sg13_lv_pmos w=32u   l=0.5u ng=8  $ cascode unit, own well
xmc2d    iout2 pc    m2    m2     sg13_lv_pmos w=32u   l=0.5u ng=8  $ cascode unit, own well

* wires, Metal2 at about 0.1 fF per um with its neighbours
cw_pc    pc    vss   12f  $ 120 um over the bias and the eight cascode units
cw_m1    m1    vss   4f   $ 40 um, mirror units to cascode units
cw_m2    m2    vss   4f   $ 40 um, mirror units to cascode units

.ends omirror
