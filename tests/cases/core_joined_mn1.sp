* Mn1 as one device of two fingers, as layout/merge_fingers.py writes an extraction
.subckt core vdd vss pg g1 g2 rtop rrep cb4 cb3 cb2 cb1 cb0
xa g1 g1 vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=6.6e-06 l=4u ng=2 pre_layout=0
xc pg g2 rtop vss sg13_lv_nmos w=3.3u l=4u
.ends
