* a core whose Mn2 has two units on g2 and one whose gate is switched (the high range's unit),
* drain and source written either way; a trim switch with its drain on rtop is no Mn2 unit
.subckt bmult vdd vss pg g1 g2 rtop hs hsb
xmp1 g1 pg vdd vdd sg13_lv_pmos w=24u l=4u ng=6
xmp2 pg pg vdd vdd sg13_lv_pmos w=24u l=4u ng=6
xmn1 g1 g1 vss vss sg13_lv_nmos w=1.2u l=4u
xmn2a d2 g2 rtop vss sg13_lv_nmos w=1.2u l=4u
xmn2b rtop g2 d2 vss sg13_lv_nmos w=1.2u l=4u
xmn2x d2 gx rtop vss sg13_lv_nmos w=1.2u l=4u
xpass gx hs g2 vss sg13_lv_nmos w=1u l=0.13u
xdown gx hsb vss vss sg13_lv_nmos w=1u l=0.13u
xmc2 pg vc d2 vss sg13_lv_nmos w=8u l=0.3u
.ends
.subckt core vdd vss pg g1 g2 rtop hs hsb
xbmult vdd vss pg g1 g2 rtop hs hsb bmult
xsw rtop hs vss vss sg13_lv_nmos w=40u l=0.13u ng=8
.ends
