Annex-gm cosim smoke: annex_fsm in d_cosim behind dio, one search
* ------------------------------------------------------------------
* cosim_smoke.sp  annex_fsm (Verilator library) with dio at tt
* ------------------------------------------------------------------
* Needs build/cosim/annex_fsm_cosim.so (make cosim); $ROOT is the
* project root, filled in with the kit models by the corner runner.
* en tied high, okb rises at 3.2 us; the comparator is a stand-in whose
* answers 1 0 1 0 1 for bits 4..0 give code 01010. Expected: done rises
* 26 cycles after the first clock edge that sees por_n high.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/cells/dio.sp
.param vdd=1.2
.option method=gear reltol=1e-4

* supplies: chip and bench
vvdd     vdd      0        {vdd}
vvss     vss      0        0
vbench   vb       0        {vdd}

* 1 MHz clock through a kit inverter: rising edges at 0.5 + k us
vclks    clks     0        pulse({vdd} 0 0.5u 2n 2n 0.498u 1u)
xclk     clkpin   clks     vb   vss  sg13g2_inv_1

* core-alive detector stand-in: okb rises at 3.2 us
voks     oks      0        pulse({vdd} 0 3.2u 50n 50n 1 2)
xok      okb      oks      vb   vss  sg13g2_inv_1

* comparator stand-in: high over 15-18, 21-24, 27-30 us
vcmps    cmps     0        pulse({vdd} 0 15u 2n 2n 3u 6u)
xcmp     cmpo     cmps     vb   vss  sg13g2_inv_1

* logic interface; en tied to vdd
xdio     vdd vss clkpin vdd okb cmpo fcode4 fcode3 fcode2 fcode1 fcode0
+        fdone fcmpclk flegson clk_i en_i porn_i cmp_i code4 code3 code2
+        code1 code0 cb4 cb3 cb2 cb1 cb0 done cmp_clk on_b dio

* annex_fsm: d_in [cmp por_n en clk], d_out [legs_on cmp_clk done code4..0]
arx      [cmp_i porn_i en_i clk_i] [cmp_d porn_d en_d clk_d] rx
afsm     [cmp_d porn_d en_d clk_d]
+        [legs_d cmpclk_d done_d code4_d code3_d code2_d code1_d code0_d] fsm
atx      [legs_d cmpclk_d done_d code4_d code3_d code2_d code1_d code0_d]
+        [flegson fcmpclk fdone fcode4 fcode3 fcode2 fcode1 fcode0] tx
.model fsm d_cosim simulation="$ROOT/build/cosim/annex_fsm_cosim.so" delay=100p
.model rx  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model tx  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+          t_rise=100p t_fall=100p input_load=1f

* loads: pins and the analog blocks' gates
cpin4    code4    vss      3p
cpin3    code3    vss      3p
cpin2    code2    vss      3p
cpin1    code1    vss      3p
cpin0    code0    vss      3p
cpind    done     vss      3p
ccb4     cb4      vss      100f
ccb3     cb3      vss      100f
ccb2     cb2      vss      100f
ccb1     cb1      vss      100f
ccb0     cb0      vss      100f
ccclk    cmp_clk  vss      20f
conb     on_b     vss      50f

.control
set num_threads=1
save clk_i porn_i done code4 code3 code2 code1 code0 cb4 cmp_clk on_b vdd
tran 5n 32u
let vh = 0.5 * v(vdd)[0]
meas tran t_edge0 when v(clk_i)=$&vh rise=4
meas tran t_done when v(done)=$&vh rise=1
meas tran t_cmpclk when v(cmp_clk)=$&vh rise=1
meas tran v4_reset find v(code4) at=3u
meas tran v4 find v(code4) at=31u
meas tran v3 find v(code3) at=31u
meas tran v2 find v(code2) at=31u
meas tran v1 find v(code1) at=31u
meas tran v0 find v(code0) at=31u
meas tran vcb4 find v(cb4) at=31u
meas tran vonb find v(on_b) at=31u
let done_us = t_done * 1e6
let done_cycles = (t_done - t_edge0) / 1u
let code = 16*(v4 gt vh) + 8*(v3 gt vh) + 4*(v2 gt vh) + 2*(v1 gt vh) + (v0 gt vh)
echo "done_us = $&done_us"
echo "done_cycles = $&done_cycles"
echo "code = $&code"
let code4_in_reset = v4_reset gt vh
echo "code4_in_reset = $&code4_in_reset"
echo "cb4_v = $&vcb4"
echo "on_b_v = $&vonb"
rusage time trantime
.endc
.end
