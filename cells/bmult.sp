* ------------------------------------------------------------------
* bmult.sp  cascoded beta-multiplier, K = 14/3
* ------------------------------------------------------------------
* The lv NMOS in moderate inversion gains about 3% of current per 0.1 V
* of drain voltage even at l = 4u, so Mn2's drain is cascoded: without
* xmmc2 the core current moves 7 to 10% over the supply range.
* xmmc1 stacks on the Mn1 diode to set the cascode gate.
* Every NMOS on g1 is built from one unit, w = 1.2u l = 4u: Mn1 is three
* units and Mn2 fourteen, K = 14/3, which puts gm*R within 1% of one at
* 5 uA (a ratio of whole units, since the kit's width effects make a
* wider device no K times a unit).

.subckt bmult vdd vss pg g1 g2 pc rtop hs hsb

* PMOS mirror
xmp1    cascode pg      vdd    vdd  sg13_lv_pmos w=24u l=4u ng=6  $ mirror unit: low Vsg leaves xmmc2 room at ss_cold
xmp2    pg      pg      vdd    vdd  sg13_lv_pmos w=24u l=4u ng=6  $ mirror unit, diode

* NMOS cascodes
xmmc1   cascode cascode g1     vss  sg13_lv_nmos w=10u l=0.5u     $ Mn2 50 mV above Vds,sat at ff_hot
xmmc2   pg      cascode drain2 vss  sg13_lv_nmos w=8u  l=0.3u     $ short: itself 50 mV above at ss_cold

* Mn1 diode, three units, 14.4 um2
xmn1_1  g1      g1      vss    vss  sg13_lv_nmos w=1.2u l=4u      $ unit
xmn1_2  g1      g1      vss    vss  sg13_lv_nmos w=1.2u l=4u      $ unit
xmn1_3  g1      g1      vss    vss  sg13_lv_nmos w=1.2u l=4u      $ unit

* Mn2, fourteen units
xmn2_1   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u      $ unit
xmn2_2   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u      $ unit
xmn2_3   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u      $ unit
xmn2_4   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u      $ unit
xmn2_5   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u      $ unit
xmn2_6   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u      $ unit
xmn2_7   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u      $ unit
xmn2_8   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u      $ unit
xmn2_9   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u      $ unit
xmn2_10  drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u      $ unit
xmn2_11  drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u      $ unit
xmn2_12  drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u      $ unit
xmn2_13  drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u      $ unit
xmn2_14  drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u      $ unit

.ends bmult
