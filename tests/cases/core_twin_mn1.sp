* Mn1 as two units: two diode-connected devices on g1
.subckt core vdd vss pg g1 g2 rtop rrep cb4 cb3 cb2 cb1 cb0
xa g1 g1 vss vss sg13_lv_nmos w=3.3u l=4u
xb g1 g1 vss vss sg13_lv_nmos w=3.3u l=4u
xc pg g2 rtop vss sg13_lv_nmos w=3.3u l=4u
.ends
