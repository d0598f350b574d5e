* ------------------------------------------------------------------
* bmult.sp  cascoded beta-multiplier, K = 5
* ------------------------------------------------------------------
* The lv NMOS in moderate inversion gains about 3% of current per 0.1 V
* of drain voltage even at l = 4u, so Mn2's drain is cascoded: without
* xmmc2 the core current moves 7 to 10% over the supply range.
* xmmc1 stacks on the Mn1 diode to set the cascode gate.

.subckt bmult vdd vss pg g1 g2 rtop

* PMOS mirror
xmp1    cascode pg      vdd    vdd  sg13_lv_pmos w=8u  l=4u ng=2  $ contract unit
xmp2    pg      pg      vdd    vdd  sg13_lv_pmos w=8u  l=4u ng=2  $ contract unit, diode

* NMOS cascodes
xmmc1   cascode cascode g1     vss  sg13_lv_nmos w=30u l=1u       $ wide: low Vgs, Mp1 room
xmmc2   pg      cascode drain2 vss  sg13_lv_nmos w=8u  l=1u       $ drain2 near 0.3 V at ss

* Mn1 diode
xmn1    g1      g1      vss    vss  sg13_lv_nmos w=3.8u l=4u      $ gm*R = 1.03 at 5 uA, 15 um2

* Mn2, five Mn1 units
xmn2a   drain2  g2      rtop   vss  sg13_lv_nmos w=3.8u l=4u      $ Mn1 unit
xmn2b   drain2  g2      rtop   vss  sg13_lv_nmos w=3.8u l=4u      $ Mn1 unit
xmn2c   drain2  g2      rtop   vss  sg13_lv_nmos w=3.8u l=4u      $ Mn1 unit
xmn2d   drain2  g2      rtop   vss  sg13_lv_nmos w=3.8u l=4u      $ Mn1 unit
xmn2e   drain2  g2      rtop   vss  sg13_lv_nmos w=3.8u l=4u      $ Mn1 unit

.ends bmult
