* garbled: an instance gives bmult too few nodes
.subckt bmult vdd vss pg g1 g2 rtop
xmn1 g1 g1 vss vss sg13_lv_nmos w=3.3u l=4u
.ends
.subckt core vdd vss pg g1 g2 rtop rrep cb4 cb3 cb2 cb1 cb0
xbmult vdd vss pg g1 g2 bmult
.ends
