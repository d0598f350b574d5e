Core-alive detector release in a 10 us supply ramp
* ------------------------------------------------------------------
* bias_ok.sp  okb release time and vdd in a supply ramp
* ------------------------------------------------------------------
* The supply ramps from 0 to vdd in 10 us with every node at zero. The
* core powers up at code 10000 with the legs off, as the logic holds them
* in reset; okb drives the kit buffer of the logic interface.

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.option method=gear reltol=1e-4

.include $ROOT/cells/bmult.sp
.include $ROOT/cells/startup.sp
.include $ROOT/cells/trim_array.sp
.include $ROOT/cells/core.sp
.include $ROOT/cells/omirror.sp
.include $ROOT/cells/legs.sp
.include $ROOT/cells/bias_ok.sp
.include sg13g2_stdcell.spice

* supply ramp through its source resistance
vsupply  vsrc   0      pwl(0 0 10u {vdd})
rsupply  vsrc   vdd    2

* reset code 10000 (cb = NOT code) and legs off, from kit tie cells
xtie4    cb4    vdd 0  sg13g2_tielo
xtie3    cb3    vdd 0  sg13g2_tiehi
xtie2    cb2    vdd 0  sg13g2_tiehi
xtie1    cb1    vdd 0  sg13g2_tiehi
xtie0    cb0    vdd 0  sg13g2_tiehi
xtieon   on_b   vdd 0  sg13g2_tiehi

* blocks as the top level joins them; vsense reads the detector's supply
xcore    vdd 0 pg g1 g1 rtop rrep cb4 cb3 cb2 cb1 cb0 cb4 cb3 cb2 cb1 cb0 core
xomirror vdd 0 pg g1 pc iout1 iout2 omirror
xlegs    vdd pg pc on_b rrep rext legs
vsense   vdd    vdd_ok 0
xbias_ok vdd_ok 0 pg g1 okb bias_ok
xokload  porn   okb    vdd 0 sg13g2_buf_1

* pin and radio bias inputs
rext     rext   0      20k
cpin     rext   0      10p
xload1a  iout1  iout1  0 0 sg13_lv_nmos w=3.8u l=4u
xload1b  iout1  iout1  0 0 sg13_lv_nmos w=3.8u l=4u
xload2a  iout2  iout2  0 0 sg13_lv_nmos w=3.8u l=4u
xload2b  iout2  iout2  0 0 sg13_lv_nmos w=3.8u l=4u

.save v(vdd) v(okb) v(pg) v(g1) i(vsense)
.control
tran 20n 50u uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran release_s when v(okb)=half rise=1
meas tran release_vdd find v(vdd) at=release_s
meas tran isupply avg i(vsense) from=45u to=50u
let release_us = release_s * 1e6
let ibias_ok_ua = isupply * 1e6
echo "release_us = $&release_us"
echo "release_vdd = $&release_vdd"
echo "ibias_ok_ua = $&ibias_ok_ua"
.endc
.end
