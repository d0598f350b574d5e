* ------------------------------------------------------------------
* bmult.sp  cascoded beta-multiplier, K = 14/3, K_hi = 16/3
* ------------------------------------------------------------------
* Mirror count: Mp1 and Mp2 are two mirror units each (w=24u l=4u ng=6).
* Two units lift pg about 50 mV at ss, -40 C, where the high range's Mn2
* side (Mp2, xmmc2, Mn2, I R_trim / 2) has no room with one.
* Mp1's units sit under the output mirror's cascode unit on pc, as the
* outputs' units do, so the outputs copy Mp1 at its own Vsd: iout = 2
* I(Mn1) whatever the corner. Mp2 is a plain diode: as a low-voltage
* cascode mirror it left Mp2 and its cascode 20 mV short of Vds,sat at
* ff, 85 C (Vsg - Vds,sat of a mirror unit is about 0.2 V there), and
* its Vsd, unlike Mp1's, moves only gm*R, which the trim takes out.
* Every NMOS on g1 is built from one unit, w = 1.2u l = 4u: Mn1 is three
* units and Mn2 fourteen, K = 14/3; the high range gates in two more
* (K_hi = 16/3), which keeps its gm*R within 2 % of the low range's at
* about 3.4 times the current.

.subckt bmult vdd vss pg g1 g2 pc rtop hs hsb

* PMOS mirror, Mn1 side, under the outputs' cascode unit
xmp1_1   s1      pg      vdd    vdd  sg13_lv_pmos w=24u l=4u ng=6   $ mirror unit
xmp1_2   s1      pg      vdd    vdd  sg13_lv_pmos w=24u l=4u ng=6   $ mirror unit
xmpc1_1  g1      pc      s1     s1   sg13_lv_pmos w=32u l=0.5u ng=8 $ the outputs' cascode unit, own well
xmpc1_2  g1      pc      s1     s1   sg13_lv_pmos w=32u l=0.5u ng=8 $ the outputs' cascode unit, own well

* PMOS mirror, Mn2 side, a plain diode
xmp2_1   pg      pg      vdd    vdd  sg13_lv_pmos w=24u l=4u ng=6   $ mirror unit, diode
xmp2_2   pg      pg      vdd    vdd  sg13_lv_pmos w=24u l=4u ng=6   $ mirror unit, diode

* Mn2's cascode, its gate a PMOS follower's Vsg above rtop
* Mn2's drain then rides on I R_trim, which sets most of what Mn2 needs
* as the code and the range move the current; a bias from vss could not
* hold both Mn2 and xmmc2 saturated over both ranges.
xmmc2    pg      cb      drain2 vss  sg13_lv_nmos w=16u l=0.3u       $ wide and short: low Vds,sat, 26 to 44 uA at code 0 in the high range
xmpb     cb      pg      vdd    vdd  sg13_lv_pmos w=8u  l=4u ng=2   $ a third of a mirror unit, I_core / 6
xmpf     vss     rtop    cb     cb   sg13_lv_pmos w=1u  l=4u         $ follower, own well: low range
xmpfh    fx      rtop    cb     cb   sg13_lv_pmos w=6u   l=4u         $ joins in the high range: lowers cb as the current rises
xmsf     fx      hs      vss    vss  sg13_lv_nmos w=1u  l=0.13u      $ range switch of the follower

* Mn1 diode, three units, 14.4 um2
xmn1_1   g1      g1      vss    vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmn1_2   g1      g1      vss    vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmn1_3   g1      g1      vss    vss  sg13_lv_nmos w=1.2u l=4u        $ unit

* Mn2, fourteen units
xmn2_1   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmn2_2   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmn2_3   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmn2_4   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmn2_5   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmn2_6   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmn2_7   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmn2_8   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmn2_9   drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmn2_10  drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmn2_11  drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmn2_12  drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmn2_13  drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmn2_14  drain2  g2      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit

* K_hi: two more Mn2 units, switched by their gates only
xmnk_1   drain2  gk      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmnk_2   drain2  gk      rtop   vss  sg13_lv_nmos w=1.2u l=4u        $ unit
xmgn     gk      hs      g2     vss  sg13_lv_nmos w=1u  l=0.5u       $ passes g2 in the high range
xmgp     gk      hsb     g2     vdd  sg13_lv_pmos w=1u  l=0.5u       $ passes g2 in the high range
xmgoff   gk      hsb     vss    vss  sg13_lv_nmos w=1u  l=0.5u       $ holds the gates at vss in the low range

.ends bmult
