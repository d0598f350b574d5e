Supply detector thresholds in slow supply ramps
* ------------------------------------------------------------------
* vok_threshold.sp  rising and falling thresholds of the supply detector
* ------------------------------------------------------------------
* vdd rises from 0 to vdd in 50 us and falls back to 0.9 V in another
* 50 us. The thresholds are read at the detector's output inr, before the
* release delay; the detector's own delay of about 0.2 us puts each
* reading a few mV outside the static threshold, on the safe side of both
* rows. Short, for the mismatch run.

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

* supply straight onto vdd
* At the detector's microamps a source resistance moves the thresholds by
* microvolts, but with 2 Ohm the simulator stopped ('timestep too small'
* at vdd) at a crossing in 1 to 8 of the 30 mismatch samples.
vsupply  vdd    0      pwl(0 0 50u {vdd} 100u 0.9)

* code 10000 and legs off, as in reset
xtie4    cb4    vdd 0  sg13g2_tielo
xtie3    cb3    vdd 0  sg13g2_tiehi
xtie2    cb2    vdd 0  sg13g2_tiehi
xtie1    cb1    vdd 0  sg13g2_tiehi
xtie0    cb0    vdd 0  sg13g2_tiehi
xtieon   on_b   vdd 0  sg13g2_tiehi

* blocks as the top level joins them, resets into dio's receivers
xcore    vdd 0 pg g1 g1 rtop rrep cb4 cb3 cb2 cb1 cb0 cb4 cb3 cb2 cb1 cb0 core
xomirror vdd 0 pg g1 pc iout1 iout2 omirror
xlegs    vdd pg pc on_b rrep rext legs
xbias_ok vdd 0 pg g1 okb vokb bias_ok
cw_okb   okb    0      12f
cw_vokb  vokb   0      12f
xrpor    porn   okb    vdd 0 sg13g2_buf_2
xrvok    vok    vokb   vdd 0 sg13g2_buf_1

* pin and radio bias inputs
rext     rext   0      20k
cpin     rext   0      10p
xload1a  iout1  iout1  0 0 sg13_lv_nmos w=3.8u l=4u
xload1b  iout1  iout1  0 0 sg13_lv_nmos w=3.8u l=4u
xload2a  iout2  iout2  0 0 sg13_lv_nmos w=3.8u l=4u
xload2b  iout2  iout2  0 0 sg13_lv_nmos w=3.8u l=4u

.save v(vdd) v(xbias_ok.inr)
.control
tran 50n 100u 0 100n uic
let over = v(xbias_ok.inr) - 0.5 * v(vdd)
meas tran rise_vdd find v(vdd) when over=0 rise=1 td=30u
meas tran fall_vdd find v(vdd) when over=0 fall=1 td=50u
let hysteresis_mv = 1000 * (rise_vdd - fall_vdd)
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
