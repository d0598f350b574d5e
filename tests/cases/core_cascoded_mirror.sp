* a core whose PMOS mirror is two units a side, each cascoded on pc: Mp1's cascodes feed g1,
* Mp2's feed pg (a low-voltage cascode mirror); a bias device on pg feeds neither
.subckt core vdd vss pg g1 g2 pc rtop
xmp1_1 s1 pg vdd vdd sg13_lv_pmos w=24u l=4u ng=6
xmp1_2 vdd pg s1 vdd sg13_lv_pmos w=24u l=4u ng=6
xmpc1 g1 pc s1 s1 sg13_lv_pmos w=8u l=1u ng=2
xmp2_1 s2 pg vdd vdd sg13_lv_pmos w=24u l=4u ng=6
xmp2_2 s2 pg vdd vdd sg13_lv_pmos w=24u l=4u ng=6
xmpc2 pg pc s2 s2 sg13_lv_pmos w=8u l=1u ng=2
xmpb cb pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xmn1 g1 g1 vss vss sg13_lv_nmos w=1.2u l=4u
xmn2 pg g2 rtop vss sg13_lv_nmos w=1.2u l=4u
.ends
