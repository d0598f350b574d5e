* a hierarchical core: Mn1 in bmult, Mn2 as four units, a start-up device on g1 elsewhere
.subckt bmult vdd vss pg g1 g2 rtop
xmp1 g1 pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xmp2 pg pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xmn1 g1 g1 vss vss sg13_lv_nmos w=3.3u l=4u
xmn2a pg g2 rtop vss sg13_lv_nmos w=3.3u l=4u
xmn2b pg g2 rtop vss sg13_lv_nmos w=3.3u l=4u
xmn2c pg g2 rtop vss
+ sg13_lv_nmos w=3.3u l=4u
xmn2d pg g2 rtop vss sg13_lv_nmos w=3.3u l=4u
.ends
.subckt startup vdd vss pg g1
xms1 vdd kick g1 vss sg13_lv_nmos w=0.5u l=1u
xms2 kick g1 vss vss sg13_lv_nmos w=1u l=4u
.ends
.subckt core vdd vss pg g1 g2 rtop rrep cb4 cb3 cb2 cb1 cb0
xbmult vdd vss pg g1 g2 rtop bmult
xstart vdd vss pg g1 startup
.ends
