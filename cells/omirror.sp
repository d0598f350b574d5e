* ------------------------------------------------------------------
* omirror.sp  cascode bias and two cascoded 10 uA outputs
* ------------------------------------------------------------------
.subckt omirror vdd vss pg g1 pc iout1 iout2

* cascode bias: pc = vdd - Vsg(mbias) at I_core / 5
* Vsg(mbias) = Vsd(mirror) + Vsg(cascode), the mirror kept about 0.1 V
* above its Vds,sat at ss, -40 C and 1.08 V.
xmsink   pc    g1  vss   vss    sg13_lv_nmos w=0.76u l=4u        $ Mn1 unit / 5, about 1 uA
xmbias   pc    pc  vdd   vdd    sg13_lv_pmos w=1u    l=15u       $ long, weak: sets Vsd(mirror)

* iout1: two mirror units, two cascode units
xmm1a    m1    pg  vdd   vdd    sg13_lv_pmos w=8u    l=4u   ng=2 $ mirror unit
xmm1b    m1    pg  vdd   vdd    sg13_lv_pmos w=8u    l=4u   ng=2 $ mirror unit
xmc1a    iout1 pc  m1    m1     sg13_lv_pmos w=8u    l=1u   ng=2 $ cascode unit, own well
xmc1b    iout1 pc  m1    m1     sg13_lv_pmos w=8u    l=1u   ng=2 $ cascode unit, own well

* iout2: two mirror units, two cascode units
xmm2a    m2    pg  vdd   vdd    sg13_lv_pmos w=8u    l=4u   ng=2 $ mirror unit
xmm2b    m2    pg  vdd   vdd    sg13_lv_pmos w=8u    l=4u   ng=2 $ mirror unit
xmc2a    iout2 pc  m2    m2     sg13_lv_pmos w=8u    l=1u   ng=2 $ cascode unit, own well
xmc2b    iout2 pc  m2    m2     sg13_lv_pmos w=8u    l=1u   ng=2 $ cascode unit, own well

.ends omirror
