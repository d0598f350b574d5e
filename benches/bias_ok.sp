Core-alive and supply-in-range resets: ramps, a dip and a droop
* ------------------------------------------------------------------
* bias_ok.sp  release of both resets over ramps, dip and droop
* ------------------------------------------------------------------
* The core powers up at code 10000 with the legs off, as the logic holds
* them in reset; okb and vokb drive dio's receivers over their wires. The
* release is the moment both receivers are high. Three runs, each from
* every node at zero:
*   fast   ramp of 10 us; dip to 0 V at 40 us (1 us down, 5 us off, 10 us
*          up); droop to 0.95 V at 75 us (20 us down, 10 us held, 20 us up)
*   medium ramp of 100 us
*   slow   ramp of 1 ms: the release comes at the rising threshold
* The falling threshold is vdd where vokb falls in the slow droop.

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

* supply straight onto vdd; vnom keeps the corner's vdd
* At these microamps a source resistance changes nothing, but with 2 Ohm
* the simulator stopped ('timestep too small' at vdd) at a detector
* crossing in some runs.
vsupply  vdd    0      pwl(0 0 10u {vdd} 40u {vdd} 41u 0 46u 0 56u {vdd}
+                          75u {vdd} 95u 0.95 105u 0.95 125u {vdd})
vnom     nom    0      {vdd}

* reset code 10000 (cbm, cbr = NOT code) and legs off, from kit inverters
* Tie cells hold high-impedance inner nodes that stopped the simulator's
* timestep at detector crossings; an inverter with its input on a rail
* drives the same level.
xdrv4    cb4    vdd    vdd 0 sg13g2_inv_1
xdrv3    cb3    0      vdd 0 sg13g2_inv_1
xdrv2    cb2    0      vdd 0 sg13g2_inv_1
xdrv1    cb1    0      vdd 0 sg13g2_inv_1
xdrv0    cb0    0      vdd 0 sg13g2_inv_1
xdrvon   on_b   0      vdd 0 sg13g2_inv_1

* blocks as the top level joins them; vsense reads the detector's supply
xcore    vdd 0 pg g1 g1 rtop rrep cb4 cb3 cb2 cb1 cb0 cb4 cb3 cb2 cb1 cb0 core
xomirror vdd 0 pg g1 pc iout1 iout2 omirror
xlegs    vdd pg pc on_b rrep rext legs
vsense   vdd    vdd_ok 0
xbias_ok vdd_ok 0 pg g1 okb vokb bias_ok

* dio's receivers over the top level's wires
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

.save v(vdd) v(nom) v(porn) v(vok) i(vsense)
.control
* fast run: 10 us ramp, dip, droop
tran 20n 140u 0 50n uic
let vn = v(nom)[0]
set vnom = "$&vn"
let vh = 0.5 * vn
let both = (v(porn) gt 0.5 * v(vdd)) * (v(vok) gt 0.5 * v(vdd))
meas tran m_release when both=0.5 rise=1
meas tran m_release_vdd find v(vdd) when both=0.5 rise=1
meas tran m_dip_porn find v(porn) at=45.9u
meas tran m_dip_release_vdd find v(vdd) when both=0.5 rise=2
meas tran m_droop_porn min v(porn) from=75u to=125u
meas tran m_fall_vdd find v(vdd) when v(vok)=$&vh fall=1 td=75u
meas tran m_droop_vok min v(vok) from=95u to=105u
meas tran m_back_vok find v(vok) at=139u
meas tran m_isupply avg i(vsense) from=130u to=140u
set release_us = "$&m_release"
set release_vdd = "$&m_release_vdd"
let dip_drop = 100 * (1 - m_dip_porn / vn)
set dip_okb_drop_pct = "$&dip_drop"
set dip_release_vdd = "$&m_dip_release_vdd"
set droop_okb_min_v = "$&m_droop_porn"
set fall_vdd = "$&m_fall_vdd"
let droop_drop = 100 * (1 - m_droop_vok / vn)
set droop_vokb_drop_pct = "$&droop_drop"
let back = 100 * m_back_vok / vn
set droop_back_pct = "$&back"
let ibias = 1e6 * m_isupply
set ibias_ok_ua = "$&ibias"

* medium run: 100 us ramp
alter @vsupply[pwl] = [ 0 0 100u $vnom ]
tran 50n 130u 0 100n uic
let both = (v(porn) gt 0.5 * v(vdd)) * (v(vok) gt 0.5 * v(vdd))
meas tran m_release100_vdd find v(vdd) when both=0.5 rise=1
set release100_vdd = "$&m_release100_vdd"

* slow run: 1 ms ramp
alter @vsupply[pwl] = [ 0 0 1m $vnom ]
tran 500n 1.02m 0 1u uic
let both = (v(porn) gt 0.5 * v(vdd)) * (v(vok) gt 0.5 * v(vdd))
meas tran m_rise_vdd find v(vdd) when both=0.5 rise=1
set rise_vdd = "$&m_rise_vdd"

let release_us = $release_us * 1e6
echo "release_us = $&release_us"
echo "release_vdd = $release_vdd"
echo "release100_vdd = $release100_vdd"
echo "rise_vdd = $rise_vdd"
echo "fall_vdd = $fall_vdd"
compose releases values $release_vdd $release100_vdd $rise_vdd $dip_release_vdd
let lowest = vecmin(releases)
echo "release_min_vdd = $&lowest"
echo "dip_okb_drop_pct = $dip_okb_drop_pct"
echo "dip_release_vdd = $dip_release_vdd"
echo "droop_okb_min_v = $droop_okb_min_v"
echo "droop_vokb_drop_pct = $droop_vokb_drop_pct"
echo "droop_back_pct = $droop_back_pct"
echo "ibias_ok_ua = $ibias_ok_ua"
.endc
.end
