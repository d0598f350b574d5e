* the same core as an extraction would give it: flat, devices renumbered, inner nets renamed
.subckt core vdd vss pg g1 g2 rtop rrep cb4 cb3 cb2 cb1 cb0
XM7 pg g2 rtop vss sg13_lv_nmos w=3.3u l=4u
XM3 g1 g1 vss vss sg13_lv_nmos w=3.3u l=4u
XM1 pg g2 rtop vss sg13_lv_nmos w=3.3u l=4u
XM12 xstart_kick g1 vss vss sg13_lv_nmos w=1u l=4u
XM2 g1 pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2
XM9 pg g2 rtop vss sg13_lv_nmos w=3.3u l=4u
XM4 vdd xstart_kick g1 vss sg13_lv_nmos w=0.5u l=1u
XM5 pg g2 rtop vss sg13_lv_nmos w=3.3u l=4u
.ends
