Trim search at a fixed supply, resets from the bench
* ------------------------------------------------------------------
* search.sp  one SAR search at fixed vdd: code and done time
* ------------------------------------------------------------------
* The blocks that take part in a search (core, legs, omirror for the
* cascode bias, cmp, dio and annex_fsm) at a supply that stays at {vdd},
* so 'signoff sim ... --at vdd=...' finds the lowest supply at which a
* search still ends on the code it reaches in range. okb and vokb come
* from kit cells on the bench rail, en is tied high.

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.option method=gear reltol=1e-4

.include $ROOT/cells/bmult.sp
.include $ROOT/cells/startup.sp
.include $ROOT/cells/trim_array.sp
.include $ROOT/cells/core.sp
.include $ROOT/cells/legs.sp
.include $ROOT/cells/omirror.sp
.include $ROOT/cells/cmp.sp
.include $ROOT/cells/dio.sp
.include sg13g2_stdcell.spice

* supplies: chip rail up in 1 us through its source resistance, bench rail
vsupply  vsrc     0      pwl(0 0 1u {vdd})
rsupply  vsrc     vdd    2
vbench   vbench   0      {vdd}

* 1 MHz clock from a kit buffer, 200 Ohm of trace, 1 pF pin
vclock   clk_gen  0      pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
xclock   clk_drv  clk_gen vbench 0 sg13g2_buf_2
rclock   clk_drv  clk    200
cclock   clk      0      1p

* resets from the bench: okb rises at 3 us, vokb at 4 us
vok_gen  okb_gen  0      pwl(0 0 3u 0 3.002u {vdd})
xok_drv  okb      okb_gen vbench 0 sg13g2_buf_1
vvok_gen vokb_gen 0      pwl(0 0 4u 0 4.002u {vdd})
xvok_drv vokb     vokb_gen vbench 0 sg13g2_buf_1
ren      vdd      en     1k
cen      en       0      1p

* blocks as the top level joins them
xcore    vdd 0 pg g1 g1 rtop rrep cbm4 cbm3 cbm2 cbm1 cbm0 cbr4 cbr3 cbr2 cbr1 cbr0
+        core
xlegs    vdd pg pc on_b rrep rext legs
xcmp     vdd 0 cmp_clk rrep rext cmpo cmp
xomirror vdd 0 pg g1 pc iout1 iout2 omirror
xdio     vdd 0 clk en okb vokb cmpo
+        fcode4 fcode3 fcode2 fcode1 fcode0 ftrial4 ftrial3 ftrial2 ftrial1 ftrial0
+        fdone fcmpclk flegson clk_i en_i porn_i vok_i cmp_i
+        code4 code3 code2 code1 code0 cbm4 cbm3 cbm2 cbm1 cbm0 cbr4 cbr3 cbr2 cbr1 cbr0
+        done cmp_clk on_b
+        dio

* annex_fsm, vectors as in the top level
aadc     [cmp_i vok_i porn_i en_i clk_i] [dcmp dvok dporn den dclk] fsm_in
afsm     [dcmp dvok dporn den dclk]
+        [dlegson dcmpclk ddone dcode4 dcode3 dcode2 dcode1 dcode0
+         dtrial4 dtrial3 dtrial2 dtrial1 dtrial0] fsm
adac     [dlegson dcmpclk ddone dcode4 dcode3 dcode2 dcode1 dcode0
+         dtrial4 dtrial3 dtrial2 dtrial1 dtrial0]
+        [flegson fcmpclk fdone fcode4 fcode3 fcode2 fcode1 fcode0
+         ftrial4 ftrial3 ftrial2 ftrial1 ftrial0] fsm_out
.model fsm_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model fsm_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1f)
.model fsm     d_cosim(simulation="$ROOT/build/cosim/annex_fsm_cosim.so" delay=100p)

* wire loads of the top level
cw_pg    pg       0      35f
cw_g1    g1       0      30f
cw_pc    pc       0      9f
cw_rrep  rrep     0      18f
cw_rext  rext     0      30f
cw_clk   cmp_clk  0      27f
cw_cmpo  cmpo     0      27f
cw_onb   on_b     0      23f
cw_cbm4  cbm4     0      12f
cw_cbm3  cbm3     0      12f
cw_cbm2  cbm2     0      12f
cw_cbm1  cbm1     0      12f
cw_cbm0  cbm0     0      12f
cw_cbr4  cbr4     0      12f
cw_cbr3  cbr3     0      12f
cw_cbr2  cbr2     0      12f
cw_cbr1  cbr1     0      12f
cw_cbr0  cbr0     0      12f

* external resistor, pin load, radio bias inputs, logic pins
rext     rext     0      20k
cpin     rext     0      10p
xload1a  iout1    iout1  0 0 sg13_lv_nmos w=3.8u l=4u
xload1b  iout1    iout1  0 0 sg13_lv_nmos w=3.8u l=4u
xload2a  iout2    iout2  0 0 sg13_lv_nmos w=3.8u l=4u
xload2b  iout2    iout2  0 0 sg13_lv_nmos w=3.8u l=4u
cdone    done     0      2p
ccode4   code4    0      2p
ccode3   code3    0      2p
ccode2   code2    0      2p
ccode1   code1    0      2p
ccode0   code0    0      2p

.save v(vdd) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
.control
tran 10n 33u 0 20n
let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]
let m_done = -1
meas tran m_done when v(done)=$&vh rise=1
meas tran m4 find v(code4) at=32.9u
meas tran m3 find v(code3) at=32.9u
meas tran m2 find v(code2) at=32.9u
meas tran m1 find v(code1) at=32.9u
meas tran m0 find v(code0) at=32.9u
let code = 16*(m4 gt vh) + 8*(m3 gt vh) + 4*(m2 gt vh) + 2*(m1 gt vh) + (m0 gt vh)
let done_us = m_done * 1e6
echo "code = $&code"
echo "done_us = $&done_us"
.endc
.end
