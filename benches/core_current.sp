Core alone: supply current and trim voltage at code 16, real loads
* ------------------------------------------------------------------
* core_current.sp  core supply current and trim voltage at code 16
* ------------------------------------------------------------------
* The core's own supply carries both mirror branches and the start-up
* pull-up, so its current is about twice I_core; rtop is I_core times
* the main string. Both are averaged once the core has settled.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include $ROOT/cells/bmult.sp
.include $ROOT/cells/startup.sp
.include $ROOT/cells/trim_array.sp
.include $ROOT/cells/core.sp
.include $ROOT/cells/legs.sp
.include $ROOT/cells/omirror.sp
.include $ROOT/cells/bias_ok.sp

.param vdd=1.2
.option method=gear reltol=1e-4

* supply ramp, 0 to vdd in 10 us, through its source resistance
vsupply  vsrc 0 pwl(0 0 10u {vdd})
rsupply  vsrc vdd 2
vcore    vdd vddcore 0

* code 16 on both strings from tie cells: cb4 low, cb3..cb0 high
xtie4    cb4  vdd 0 sg13g2_tielo
xtie3    cb3  vdd 0 sg13g2_tiehi
xtie2    cb2  vdd 0 sg13g2_tiehi
xtie1    cb1  vdd 0 sg13g2_tiehi
xtie0    cb0  vdd 0 sg13g2_tiehi

xcore    vddcore 0 pg g1 g1 rtop rrep cb4 cb3 cb2 cb1 cb0 cb4 cb3 cb2 cb1 cb0 core

* loads on pg and g1: legs on, output mirror, core-alive detector
xlegon   on_b vdd 0 sg13g2_tielo
xlegs    vdd pg pc on_b rrep rext legs
rext     rext 0 20k
cext     rext 0 10p
xomirror vdd 0 pg g1 pc iout1 iout2 omirror
xbias_ok vdd 0 pg g1 okb bias_ok
xporn    porn okb vdd 0 sg13g2_buf_2

* radio bias inputs: six Mn1 units each, twice Mn1 for twice I_core
xload1a  iout1 iout1 0 0 sg13_lv_nmos w=1.2u l=4u
xload1b  iout1 iout1 0 0 sg13_lv_nmos w=1.2u l=4u
xload1c  iout1 iout1 0 0 sg13_lv_nmos w=1.2u l=4u
xload1d  iout1 iout1 0 0 sg13_lv_nmos w=1.2u l=4u
xload1e  iout1 iout1 0 0 sg13_lv_nmos w=1.2u l=4u
xload1f  iout1 iout1 0 0 sg13_lv_nmos w=1.2u l=4u
xload2a  iout2 iout2 0 0 sg13_lv_nmos w=1.2u l=4u
xload2b  iout2 iout2 0 0 sg13_lv_nmos w=1.2u l=4u
xload2c  iout2 iout2 0 0 sg13_lv_nmos w=1.2u l=4u
xload2d  iout2 iout2 0 0 sg13_lv_nmos w=1.2u l=4u
xload2e  iout2 iout2 0 0 sg13_lv_nmos w=1.2u l=4u
xload2f  iout2 iout2 0 0 sg13_lv_nmos w=1.2u l=4u

.control
save i(vcore) v(rtop)
tran 10n 40u uic
meas tran icore avg i(vcore) from=35u to=40u
meas tran vrtop avg v(rtop) from=35u to=40u
let icore_ua = 1e6 * abs(icore)
let vrtop_mv = 1e3 * vrtop
echo "icore_ua = $&icore_ua"
echo "vrtop_mv = $&vrtop_mv"
.endc

.end
