Beta-multiplier characterization: gm*R against W and L of Mn1, one K
* ------------------------------------------------------------------
* beta.sp  beta-multiplier loop sweep for gm*R, n, gds/Id
* ------------------------------------------------------------------
* Runs as written for K = 4. The characterization script enables the
* Mn2 lines tagged *K5, *K6 and *K8 for the larger K, and adds the
* corner models, .temp and vdd.

.param vdd=1.2
.param wunit=3.3u
.param lunit=4u
.param rtrim=20k

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* PMOS mirror, contract unit; vp1 offsets Mp1 for the mismatch estimate
vp1     gp1  pg   0
xmp1    vc   gp1  vdd  vdd sg13_lv_pmos w=8u l=4u ng=2
xmp2    pg   pg   vdd  vdd sg13_lv_pmos w=8u l=4u ng=2

* NMOS cascodes as in bmult
xmc1    vc   vc   g1   0   sg13_lv_nmos w=30u l=1u
xmc2    pg   vc   d2   0   sg13_lv_nmos w=8u  l=1u

* Mn1 diode
xmn1    g1   g1   0    0   sg13_lv_nmos w={wunit} l={lunit}

* Mn2, K repeated Mn1 units; vn2 offsets it for the mismatch estimate
vn2     g2   g1   0
xmn2a   d2   g2   rtop 0   sg13_lv_nmos w={wunit} l={lunit}
xmn2b   d2   g2   rtop 0   sg13_lv_nmos w={wunit} l={lunit}
xmn2c   d2   g2   rtop 0   sg13_lv_nmos w={wunit} l={lunit}
xmn2d   d2   g2   rtop 0   sg13_lv_nmos w={wunit} l={lunit}
*K5 xmn2e   d2   g2   rtop 0   sg13_lv_nmos w={wunit} l={lunit}
*K6 xmn2f   d2   g2   rtop 0   sg13_lv_nmos w={wunit} l={lunit}
*K8 xmn2g   d2   g2   rtop 0   sg13_lv_nmos w={wunit} l={lunit}
*K8 xmn2h   d2   g2   rtop 0   sg13_lv_nmos w={wunit} l={lunit}

* Trimmed resistor as calibrated: equal to R_ext
rtrim   rtop 0    {rtrim}

.nodeset v(g1)=0.4 v(vc)=0.75 v(pg)=0.6 v(d2)=0.3

.control
* Per point: "nom" at the corner's vdd, Mn1's gm with Mn2 and with Mp1
* offset by 1 mV, then Mn1's current at 1.08 V and 1.32 V.
foreach lval 2u 3u 4u 6u
  foreach wval 1u 1.5u 2u 2.5u 3u 3.3u 3.6u 3.8u 4u 4.5u 5u 6u 8u 10u 12u
    alterparam lunit = $lval
    alterparam wunit = $wval
    reset
    op
    let ids1 = @n.xmn1.nsg13_lv_nmos[ids]
    let gm1  = @n.xmn1.nsg13_lv_nmos[gm]
    let gmb1 = @n.xmn1.nsg13_lv_nmos[gmb]
    let ids2 = @n.xmn2a.nsg13_lv_nmos[ids]
    let gm2  = @n.xmn2a.nsg13_lv_nmos[gm]
    let gds2 = @n.xmn2a.nsg13_lv_nmos[gds]
    let idsp = abs(@n.xmp1.nsg13_lv_pmos[ids])
    let gmp  = @n.xmp1.nsg13_lv_pmos[gm]
    let gdsp = @n.xmp1.nsg13_lv_pmos[gds]
    let hp1  = abs(@n.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xmp1.nsg13_lv_pmos[vdss])
    let hp2  = abs(@n.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xmp2.nsg13_lv_pmos[vdss])
    let hc2  = @n.xmc2.nsg13_lv_nmos[vds] - @n.xmc2.nsg13_lv_nmos[vdss]
    let hn2  = @n.xmn2a.nsg13_lv_nmos[vds] - @n.xmn2a.nsg13_lv_nmos[vdss]
    let vg1  = v(g1)
    let vtop = v(rtop)
    echo "nom $lval $wval $&ids1 $&gm1 $&gmb1 $&ids2 $&gm2 $&gds2 $&idsp $&gmp $&gdsp $&hp1 $&hp2 $&hc2 $&hn2 $&vg1 $&vtop"
    alter vn2 dc = 1m
    op
    let gm1n = @n.xmn1.nsg13_lv_nmos[gm]
    echo "off_n $lval $wval $&gm1n"
    alter vn2 dc = 0
    alter vp1 dc = 1m
    op
    let gm1p = @n.xmn1.nsg13_lv_nmos[gm]
    echo "off_p $lval $wval $&gm1p"
    alter vp1 dc = 0
    alter vsupply dc = 1.08
    op
    let ilo = @n.xmn1.nsg13_lv_nmos[ids]
    echo "supply_lo $lval $wval $&ilo"
    alter vsupply dc = 1.32
    op
    let ihi = @n.xmn1.nsg13_lv_nmos[ids]
    echo "supply_hi $lval $wval $&ihi"
  end
end
.endc

.end
