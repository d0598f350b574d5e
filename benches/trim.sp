Trim array: R(code) of the main and replica strings at all 32 codes
* ------------------------------------------------------------------
* trim.sp  trim array resistance, steps and replica offset
* ------------------------------------------------------------------
* The main string carries I_core and the replica 2 x I_core, as in use.
* Steps are in LSB of the string itself, (R(31) - R(0)) / 31.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include $ROOT/cells/trim_array.sp

.param vdd=1.2
.option method=gear reltol=1e-4

vsupply  vdd 0 {vdd}

* code bits, then cb = NOT code from kit inverters as in dio
vcode4   code4 0 0
vcode3   code3 0 0
vcode2   code2 0 0
vcode1   code1 0 0
vcode0   code0 0 0
xinv4    cb4 code4 vdd 0 sg13g2_inv_1
xinv3    cb3 code3 vdd 0 sg13g2_inv_1
xinv2    cb2 code2 vdd 0 sg13g2_inv_1
xinv1    cb1 code1 vdd 0 sg13g2_inv_1
xinv0    cb0 code0 vdd 0 sg13g2_inv_1

* string currents: core branch and compare leg
imain    vdd rtop 5u
irep     vdd rrep 10u

xtrim    0 rtop rrep cb4 cb3 cb2 cb1 cb0 cb4 cb3 cb2 cb1 cb0 trim_array

.control
* Each op opens a new plot, so results gather in lists and are composed
* into vectors at the end.
op
let vhigh = v(vdd)
set vh = "$&vhigh"
set mainlist = ( )
set replist = ( )
set ronlist = ( )
let code = 0
while code < 32
  let b4 = floor(code / 16)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  let v4 = b4 * $vh
  let v3 = b3 * $vh
  let v2 = b2 * $vh
  let v1 = b1 * $vh
  let v0 = b0 * $vh
  alter vcode4 dc = $&v4
  alter vcode3 dc = $&v3
  alter vcode2 dc = $&v2
  alter vcode1 dc = $&v1
  alter vcode0 dc = $&v0
  set codenow = "$&code"
  op
  let rm = v(rtop) / 5u
  let rr = v(rrep) / 10u
  let rs = @n.xtrim.xsm4.nsg13_lv_nmos[vds] / @n.xtrim.xsm4.nsg13_lv_nmos[ids]
  set mainlist = ( $mainlist $&rm )
  set replist = ( $replist $&rr )
  set ronlist = ( $ronlist $&rs )
  let code = $codenow + 1
end

compose rmain values $mainlist
compose rrep values $replist
compose rsw values $ronlist
let lsb_main = (rmain[31] - rmain[0]) / 31
let lsb_rep  = (rrep[31] - rrep[0]) / 31
let step_main = (rmain[1,31] - rmain[0,30]) / lsb_main
let step_rep  = (rrep[1,31] - rrep[0,30]) / lsb_rep
let span_lo_pct = 100 * (rmain[0] / 20k - 1)
let span_hi_pct = 100 * (rmain[31] / 20k - 1)
let step_min_lsb = min(vecmin(step_main), vecmin(step_rep))
let step_max_lsb = max(vecmax(step_main), vecmax(step_rep))
let rep_offset_lsb = mean(rmain - rrep) / lsb_main
let lsb_ohm = lsb_main
let r16_ohm = rmain[16]
let ron_ohm = rsw[0]
let reach_pct = min(0 - span_lo_pct, span_hi_pct)
echo "span_lo_pct = $&span_lo_pct"
echo "span_hi_pct = $&span_hi_pct"
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
echo "rep_offset_lsb = $&rep_offset_lsb"
echo "lsb_ohm = $&lsb_ohm"
echo "r16_ohm = $&r16_ohm"
echo "ron_ohm = $&ron_ohm"
echo "reach_pct = $&reach_pct"
.endc

.end
