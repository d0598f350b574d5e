Core loop gain by double injection at the g1-g2 join, codes 0, 16, 31
* ------------------------------------------------------------------
* loopgain.sp  positive-feedback loop gain of the core, Tian's method
* ------------------------------------------------------------------
* At each join a series source (vinj*) and a shunt current (iinj*) into
* g1 break the loop with both sides loaded. Voltage injection gives
* Tv = -v(g1)/v(g2), current injection Ti = (i - i2)/i2 with i2 the
* current into g2, and T = (Tv Ti - 1)/(Tv + Ti + 2). The core loop is
* positive feedback, so T is near -|T| at low frequency; |T| < 1 is
* stable.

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

* supply through its source resistance
vsupply  vsrc 0 {vdd}
rsupply  vsrc vdd 2
xtiehi   high vdd 0 sg13g2_tiehi
xtielo   low  vdd 0 sg13g2_tielo

* ------------------------------------------------------------------
* Code 0 (cb = 11111)
* ------------------------------------------------------------------
xcore0   vdd 0 pg0 g1_0 g2_0 rtop0 rrep0 high high high high high high high high high high core
vinj0    g2_0 g1_0 dc 0 ac 1
iinj0    0 g1_0 dc 0 ac 0
xlegs0   vdd pg0 pc0 low rrep0 rext0 legs
rext0    rext0 0 20k
cext0    rext0 0 10p
xomir0   vdd 0 pg0 g1_0 pc0 iout1_0 iout2_0 omirror
xld1a0   iout1_0 iout1_0 0 0 sg13_lv_nmos w=3.8u l=4u
xld1b0   iout1_0 iout1_0 0 0 sg13_lv_nmos w=3.8u l=4u
xld2a0   iout2_0 iout2_0 0 0 sg13_lv_nmos w=3.8u l=4u
xld2b0   iout2_0 iout2_0 0 0 sg13_lv_nmos w=3.8u l=4u
xbok0     vdd 0 pg0 g1_0 okb0 vokb0 bias_ok
xporn0    porn0 okb0 vdd 0 sg13g2_buf_2
xvok0     vok0 vokb0 vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------
* Code 16 (cb = 01111)
* ------------------------------------------------------------------
xcore16  vdd 0 pg16 g1_16 g2_16 rtop16 rrep16 low high high high high low high high high high core
vinj16   g2_16 g1_16 dc 0 ac 1
iinj16   0 g1_16 dc 0 ac 0
xlegs16  vdd pg16 pc16 low rrep16 rext16 legs
rext16   rext16 0 20k
cext16   rext16 0 10p
xomir16  vdd 0 pg16 g1_16 pc16 iout1_16 iout2_16 omirror
xld1a16  iout1_16 iout1_16 0 0 sg13_lv_nmos w=3.8u l=4u
xld1b16  iout1_16 iout1_16 0 0 sg13_lv_nmos w=3.8u l=4u
xld2a16  iout2_16 iout2_16 0 0 sg13_lv_nmos w=3.8u l=4u
xld2b16  iout2_16 iout2_16 0 0 sg13_lv_nmos w=3.8u l=4u
xbok16    vdd 0 pg16 g1_16 okb16 vokb16 bias_ok
xporn16   porn16 okb16 vdd 0 sg13g2_buf_2
xvok16    vok16 vokb16 vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------
* Code 31 (cb = 00000)
* ------------------------------------------------------------------
xcore31  vdd 0 pg31 g1_31 g2_31 rtop31 rrep31 low low low low low low low low low low core
vinj31   g2_31 g1_31 dc 0 ac 1
iinj31   0 g1_31 dc 0 ac 0
xlegs31  vdd pg31 pc31 low rrep31 rext31 legs
rext31   rext31 0 20k
cext31   rext31 0 10p
xomir31  vdd 0 pg31 g1_31 pc31 iout1_31 iout2_31 omirror
xld1a31  iout1_31 iout1_31 0 0 sg13_lv_nmos w=3.8u l=4u
xld1b31  iout1_31 iout1_31 0 0 sg13_lv_nmos w=3.8u l=4u
xld2a31  iout2_31 iout2_31 0 0 sg13_lv_nmos w=3.8u l=4u
xld2b31  iout2_31 iout2_31 0 0 sg13_lv_nmos w=3.8u l=4u
xbok31    vdd 0 pg31 g1_31 okb31 vokb31 bias_ok
xporn31   porn31 okb31 vdd 0 sg13g2_buf_2
xvok31    vok31 vokb31 vdd 0 sg13g2_buf_1

.control
* voltage injection
ac dec 20 1 10g
let tv0  = -v(g1_0)  / v(g2_0)
let tv16 = -v(g1_16) / v(g2_16)
let tv31 = -v(g1_31) / v(g2_31)
set voltplot = $curplot

* current injection
alter vinj0  acmag = 0
alter vinj16 acmag = 0
alter vinj31 acmag = 0
alter iinj0  acmag = 1
alter iinj16 acmag = 1
alter iinj31 acmag = 1
ac dec 20 1 10g
let ti0  = (1 + i(vinj0))  / (-i(vinj0))
let ti16 = (1 + i(vinj16)) / (-i(vinj16))
let ti31 = (1 + i(vinj31)) / (-i(vinj31))
let tv0  = {$voltplot}.tv0
let tv16 = {$voltplot}.tv16
let tv31 = {$voltplot}.tv31
let t0  = mag((tv0  * ti0  - 1) / (tv0  + ti0  + 2))
let t16 = mag((tv16 * ti16 - 1) / (tv16 + ti16 + 2))
let t31 = mag((tv31 * ti31 - 1) / (tv31 + ti31 + 2))

let t_dc = max(max(t0[0], t16[0]), t31[0])
let t_peak = max(max(vecmax(t0), vecmax(t16)), vecmax(t31))
let t_dc_code0 = t0[0]
let t_dc_code16 = t16[0]
let t_dc_code31 = t31[0]
echo "t_dc = $&t_dc"
echo "t_peak = $&t_peak"
echo "t_dc_code0 = $&t_dc_code0"
echo "t_dc_code16 = $&t_dc_code16"
echo "t_dc_code31 = $&t_dc_code31"
.endc

.end
