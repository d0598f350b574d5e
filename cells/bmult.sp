* ------------------------------------------------------------------
* bmult.sp  cascoded beta-multiplier, K = 5
* ------------------------------------------------------------------
* The lv NMOS in moderate inversion loses about 3% of its current per
* 0.1 V of drain voltage even at l = 4u, so Mn2's drain is cascoded:
* without Mmc2 the core current moves 7 to 10% over the supply range.
* Mmc1 sets the cascode gate one diode above Mn1 and costs Mp1 no room.

.subckt bmult vdd vss pg g1 g2 rtop

* PMOS mirror
xmp1    cascode pg      vdd  vdd  sg13_lv_pmos w=8u  l=4u ng=2  $ contract unit
xmp2    pg      pg      vdd  vdd  sg13_lv_pmos w=8u  l=4u ng=2  $ contract unit, diode

* NMOS cascodes
xmmc1   cascode cascode g1   vss  sg13_lv_nmos w=10u l=1u       $ wide, low Vgs for Mp1 room
xmmc2   pg      cascode drain2 vss sg13_lv_nmos w=3u l=1u       $ Mn2 drain near 0.3 V

* Mn1 diode
xmn1    g1      g1      vss  vss  sg13_lv_nmos w=4u  l=4u       $ gm*R = 1 at 4.9 uA, 16 um2

* Mn2, five Mn1 units
xmn2a   drain2  g2      rtop vss  sg13_lv_nmos w=4u  l=4u       $ Mn1 unit
xmn2b   drain2  g2      rtop vss  sg13_lv_nmos w=4u  l=4u       $ Mn1 unit
xmn2c   drain2  g2      rtop vss  sg13_lv_nmos w=4u  l=4u       $ Mn1 unit
xmn2d   drain2  g2      rtop vss  sg13_lv_nmos w=4u  l=4u       $ Mn1 unit
xmn2e   drain2  g2      rtop vss  sg13_lv_nmos w=4u  l=4u       $ Mn1 unit

.ends bmult
