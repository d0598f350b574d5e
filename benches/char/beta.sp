Beta-multiplier characterization: gm*R against the unit's W and L, one unit ratio
* ------------------------------------------------------------------
* beta.sp  beta-multiplier loop sweep for gm*R, n, gds/Id
* ------------------------------------------------------------------
* Mn1 is n1 and Mn2 n2 units of one size; benches/char/char.py types the
* unit lines in at the mark below, includes the output mirror (its bias
* makes pc) and adds the corner models, .temp and vdd. Mn1's gm and
* current are those of its first unit times n1. The loop is bmult's in
* the low range.

.param vdd=1.2
.param wunit=1.2u
.param lunit=4u
.param rtrim=20k

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* PMOS mirror and cascodes as in bmult; vp1 offsets Mp1 for the mismatch estimate
vp1      gp1  pg   0
xmp1_1   s1   gp1  vdd  vdd sg13_lv_pmos w=24u l=4u ng=6
xmp1_2   s1   gp1  vdd  vdd sg13_lv_pmos w=24u l=4u ng=6
xmpc1_1  g1   pc   s1   s1  sg13_lv_pmos w=8u  l=1u ng=2
xmpc1_2  g1   pc   s1   s1  sg13_lv_pmos w=8u  l=1u ng=2
xmp2_1   s2   pg   vdd  vdd sg13_lv_pmos w=24u l=4u ng=6
xmp2_2   s2   pg   vdd  vdd sg13_lv_pmos w=24u l=4u ng=6
xmpc2_1  pg   pc   s2   s2  sg13_lv_pmos w=8u  l=1u ng=2
xmpc2_2  pg   pc   s2   s2  sg13_lv_pmos w=8u  l=1u ng=2

* Mn2's cascode and its follower bias as in bmult
xmc2     pg   cb   d2   0   sg13_lv_nmos w=8u  l=0.3u
xmpb     cb   pg   vdd  vdd sg13_lv_pmos w=8u  l=4u ng=2
xmpf     0    rtop cb   cb  sg13_lv_pmos w=1u  l=4u

* Mn2's gate through vn2, which offsets it for the mismatch estimate
vn2      g2   g1   0

* UNITS

* Trimmed resistor as calibrated: equal to R_ext
rtrim    rtop 0    {rtrim}

* pc from the output mirror in the low range, its outputs into diode loads
* CELLS
xom      vdd  0    pg   g1   pc   0    vdd  iout1 iout2 omirror
xload1   iout1 iout1 0  0   sg13_lv_nmos w=7.2u l=4u
xload2   iout2 iout2 0  0   sg13_lv_nmos w=7.2u l=4u

.nodeset v(g1)=0.4 v(pg)=0.75 v(pc)=0.45 v(s1)=0.95 v(s2)=0.95 v(cb)=0.7 v(d2)=0.25

.control
* Per point: "nom" at the corner's vdd, Mn1's gm with Mn2 and with Mp1
* offset by 1 mV, then Mn1's current at 1.08 V and 1.32 V.
foreach lval LENGTHS
  foreach wval WIDTHS
    alterparam lunit = $lval
    alterparam wunit = $wval
    reset
    op
    let ids1 = @n.xmn1_1.nsg13_lv_nmos[ids] * N1
    let gm1  = @n.xmn1_1.nsg13_lv_nmos[gm] * N1
    let gmb1 = @n.xmn1_1.nsg13_lv_nmos[gmb] * N1
    let ids2 = @n.xmn2_1.nsg13_lv_nmos[ids] * N2
    let gm2  = @n.xmn2_1.nsg13_lv_nmos[gm] * N2
    let gds2 = @n.xmn2_1.nsg13_lv_nmos[gds] * N2
    let idsp = abs(@n.xmp1_1.nsg13_lv_pmos[ids])
    let gmp  = @n.xmp1_1.nsg13_lv_pmos[gm]
    let gdsp = @n.xmp1_1.nsg13_lv_pmos[gds]
    let hp1  = abs(@n.xmp1_1.nsg13_lv_pmos[vds]) - abs(@n.xmp1_1.nsg13_lv_pmos[vdss])
    let hp2  = abs(@n.xmp2_1.nsg13_lv_pmos[vds]) - abs(@n.xmp2_1.nsg13_lv_pmos[vdss])
    let hc2  = @n.xmc2.nsg13_lv_nmos[vds] - @n.xmc2.nsg13_lv_nmos[vdss]
    let hn2  = @n.xmn2_1.nsg13_lv_nmos[vds] - @n.xmn2_1.nsg13_lv_nmos[vdss]
    let vg1  = v(g1)
    let vtop = v(rtop)
    echo "nom $lval $wval $&ids1 $&gm1 $&gmb1 $&ids2 $&gm2 $&gds2 $&idsp $&gmp $&gdsp $&hp1 $&hp2 $&hc2 $&hn2 $&vg1 $&vtop"
    alter vn2 dc = 1m
    op
    let gm1n = @n.xmn1_1.nsg13_lv_nmos[gm] * N1
    echo "off_n $lval $wval $&gm1n"
    alter vn2 dc = 0
    alter vp1 dc = 1m
    op
    let gm1p = @n.xmn1_1.nsg13_lv_nmos[gm] * N1
    echo "off_p $lval $wval $&gm1p"
    alter vp1 dc = 0
    alter vsupply dc = 1.08
    op
    let ilo = @n.xmn1_1.nsg13_lv_nmos[ids] * N1
    echo "supply_lo $lval $wval $&ilo"
    alter vsupply dc = 1.32
    op
    let ihi = @n.xmn1_1.nsg13_lv_nmos[ids] * N1
    echo "supply_hi $lval $wval $&ihi"
    alter vsupply dc = VDD
  end
end
.endc

.end
