Core start-up: 10 us supply ramp from zero, code 16, real loads
* ------------------------------------------------------------------
* startup.sp  core start-up time and residual start-up injection
* ------------------------------------------------------------------
* Every node starts at 0 V. The core's own supply current is the core
* current here: it is settled when within 2% of its value at the end.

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

* code 16 from tie cells on the ramping supply: cb4 low, cb3..cb0 high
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
xload1a  iout1 iout1 0 0 sg13_lv_nmos w=3.8u l=4u
xload1b  iout1 iout1 0 0 sg13_lv_nmos w=3.8u l=4u
xload2a  iout2 iout2 0 0 sg13_lv_nmos w=3.8u l=4u
xload2b  iout2 iout2 0 0 sg13_lv_nmos w=3.8u l=4u
xbias_ok vdd 0 pg g1 okb vokb bias_ok
xporn    porn okb vdd 0 sg13g2_buf_2
xvok     vok vokb vdd 0 sg13g2_buf_1

.control
save i(vcore) @n.xcore.xstartup.xmstart.nsg13_lv_nmos[ids] @n.xcore.xbmult.xmn1.nsg13_lv_nmos[ids]
tran 5n 40u uic
let icore = abs(i(vcore))
let ifinal = icore[length(icore) - 1]
let outside = abs(icore - ifinal) gt 0.02 * ifinal
let settle_us = 1e6 * vecmax(time * outside)
let istart = @n.xcore.xstartup.xmstart.nsg13_lv_nmos[ids]
let imn1 = @n.xcore.xbmult.xmn1.nsg13_lv_nmos[ids]
let inject_pct = 100 * istart[length(istart) - 1] / imn1[length(imn1) - 1]
let icore_ua = 1e6 * imn1[length(imn1) - 1]
echo "settle_us = $&settle_us"
echo "inject_pct = $&inject_pct"
echo "icore_ua = $&icore_ua"
.endc

.end
