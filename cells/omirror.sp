* ------------------------------------------------------------------
* omirror.sp  cascode bias and two cascoded 10 uA outputs
* ------------------------------------------------------------------
.subckt omirror vdd vss pg g1 pc hs hsb iout1 iout2

* cascode bias: a self-cascode of a short top device over a cascode unit
* The top device sits in triode under the same gate as the cascode unit,
* so the mirrors keep about its Vsd, which grows with the current and the
* temperature as the mirrors' Vds,sat does.
xmsink   pc    g1  vss   vss    sg13_lv_nmos w=1.2u  l=4u       $ Mn1 unit, I_core / 3
xmtop    pcx   pc  vdd   vdd    sg13_lv_pmos w=1u    l=4u       $ sets the mirrors' Vsd
xmrep    pc    pc  pcx   pcx    sg13_lv_pmos w=8u    l=1u   ng=2 $ cascode unit, own well

* iout1: two mirror units, two cascode units
xmm1a    m1    pg  vdd   vdd    sg13_lv_pmos w=24u   l=4u   ng=6 $ mirror unit
xmm1b    m1    pg  vdd   vdd    sg13_lv_pmos w=24u   l=4u   ng=6 $ mirror unit
xmc1a    iout1 pc  m1    m1     sg13_lv_pmos w=8u    l=1u   ng=2 $ cascode unit, own well
xmc1b    iout1 pc  m1    m1     sg13_lv_pmos w=8u    l=1u   ng=2 $ cascode unit, own well

* iout2: two mirror units, two cascode units
xmm2a    m2    pg  vdd   vdd    sg13_lv_pmos w=24u   l=4u   ng=6 $ mirror unit
xmm2b    m2    pg  vdd   vdd    sg13_lv_pmos w=24u   l=4u   ng=6 $ mirror unit
xmc2a    iout2 pc  m2    m2     sg13_lv_pmos w=8u    l=1u   ng=2 $ cascode unit, own well
xmc2b    iout2 pc  m2    m2     sg13_lv_pmos w=8u    l=1u   ng=2 $ cascode unit, own well

* wires, Metal2 at about 0.1 fF per um with its neighbours
cw_pc    pc    vss   6f   $ 60 um over the bias and the four cascode units
cw_m1    m1    vss   2f   $ 20 um, mirror units to cascode units
cw_m2    m2    vss   2f   $ 20 um, mirror units to cascode units

.ends omirror
