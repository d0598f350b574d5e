* ------------------------------------------------------------------
* breakdown_cells.sp  small netlist for the mismatch breakdown tests
* ------------------------------------------------------------------
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends sg13g2_inv_1

.subckt pair vdd vss inp inn out
xinp     x1   inp  s    vdd  sg13_lv_pmos w=4u l=1u   $ input
xinn     x2   inn  s    vdd  sg13_lv_pmos w=4u l=1u   $ input
xln1     x1   x2   vss  vss  sg13_lv_nmos w=2u
+ l=0.5u
xres     s    vdd  vss       rppd w=1u l=5u
xbuf     out  x1   vdd  vss  sg13g2_inv_1
cwire    out  vss  1f
.ends pair

.subckt top vdd vss a b out
xp       vdd  vss  a    b    out  pair
xm       a    vss  vss  vss  sg13_lv_nmos w=1u l=1u mm_ok=1
.ends top
