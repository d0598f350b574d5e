Annex-gm cosim smoke: annex_fsm in d_cosim behind dio, one search
* ------------------------------------------------------------------
* cosim_smoke.sp  annex_fsm (Verilator library) with dio at tt
* ------------------------------------------------------------------
* Needs build/cosim/annex_fsm_cosim.so (make cosim); $ROOT is the
* project root, filled in by tests/test_cosim.py, which runs this deck.
* en tied high, okb rises at t_ok (3.2 us) and vokb at 5.2 us; the comparator
* is a stand-in whose answers 1 0 1 0 1 for bits 4..0 give code 01010.
* Expected: done rises 26 cycles after the first clock edge that sees
* vokb high; the code pins hold 10000 until then while the replica
* gates (cbr) follow the trial. hi rises at 33.2 us, after done, with the
* FSM's clock gated, and falls at 37.2 us: hs rises on the third clock
* edge after hi and falls on the second, hsb opposite, code and done
* unchanged.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/cells/dio.sp
.param vdd=1.2
* okb's rise: 3.2 us, after three clock edges that see it low; 0.2 us
* puts it before the first edge, as at a fast corner on a supply ramp,
* where only the level at time zero can have reset the registers
.param t_ok=3.2u
.option method=gear reltol=1e-4

* supplies: chip and bench
vvdd     vdd      0        {vdd}
vvss     vss      0        0
vbench   vb       0        {vdd}

* 1 MHz clock through a kit inverter: rising edges at 0.5 + k us
vclks    clks     0        pulse({vdd} 0 0.5u 2n 2n 0.498u 1u)
xclk     clkpin   clks     vb   vss  sg13g2_inv_1

* reset stand-ins: okb rises at t_ok, vokb at 5.2 us
voks     oks      0        pulse({vdd} 0 {t_ok} 50n 50n 1 2)
xok      okb      oks      vb   vss  sg13g2_inv_1
vvoks    voks     0        pulse({vdd} 0 5.2u 50n 50n 1 2)
xvok     vokb     voks     vb   vss  sg13g2_inv_1

* comparator stand-in: high over 17-20, 23-26, 29-32 us
vcmps    cmps     0        pulse({vdd} 0 17u 2n 2n 3u 6u)
xcmp     cmpo     cmps     vb   vss  sg13g2_inv_1

* hi pin: high from 33.2 to 37.2 us
vhis     his      0        pulse({vdd} 0 33.2u 2n 2n 4u 20u)
xhi      hipin    his      vb   vss  sg13g2_inv_1

* logic interface; en tied to vdd
xdio     vdd vss clkpin vdd hipin okb vokb cmpo fcode4 fcode3 fcode2 fcode1 fcode0
+        ftrial4 ftrial3 ftrial2 ftrial1 ftrial0 fdone fcmpclk flegson fhs
+        clk_i en_i hi_i porn_i vok_i cmp_i code4 code3 code2 code1 code0
+        cbm4 cbm3 cbm2 cbm1 cbm0 cbr4 cbr3 cbr2 cbr1 cbr0 done cmp_clk on_b hs hsb dio

* annex_fsm: d_in [hi cmp vok por_n en clk],
* d_out [hs legs_on cmp_clk done code4..0 trial4..0]
arx      [hi_i cmp_i vok_i porn_i en_i clk_i] [hi_d cmp_d vok_d porn_d en_d clk_d] rx
afsm     [hi_d cmp_d vok_d porn_d en_d clk_d]
+        [hs_d legs_d cmpclk_d done_d code4_d code3_d code2_d code1_d code0_d
+         trial4_d trial3_d trial2_d trial1_d trial0_d] fsm
atx      [hs_d legs_d cmpclk_d done_d code4_d code3_d code2_d code1_d code0_d
+         trial4_d trial3_d trial2_d trial1_d trial0_d]
+        [fhs flegson fcmpclk fdone fcode4 fcode3 fcode2 fcode1 fcode0
+         ftrial4 ftrial3 ftrial2 ftrial1 ftrial0] tx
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
ccbm4    cbm4     vss      110f
ccbm3    cbm3     vss      110f
ccbm2    cbm2     vss      110f
ccbm1    cbm1     vss      110f
ccbm0    cbm0     vss      110f
ccbr4    cbr4     vss      110f
ccbr3    cbr3     vss      110f
ccbr2    cbr2     vss      110f
ccbr1    cbr1     vss      110f
ccbr0    cbr0     vss      110f
ccclk    cmp_clk  vss      50f
conb     on_b     vss      0.4p
chs      hs       vss      0.2p
chsb     hsb      vss      0.1p

.control
set num_threads=1
save clk_i vok_i hi_i done code4 code3 code2 code1 code0 cbm4 cbr4 cbr3 cmp_clk on_b hs hsb vdd
tran 5n 40u
let vh = 0.5 * v(vdd)[0]
meas tran t_vok when v(vok_i)=$&vh rise=1
meas tran t_done when v(done)=$&vh rise=1
meas tran t_cmpclk when v(cmp_clk)=$&vh rise=1
meas tran v4_reset find v(code4) at=3u
meas tran v4_mid find v(code4) at=22u
meas tran vcbm4_mid find v(cbm4) at=22u
meas tran vcbr4_mid find v(cbr4) at=22u
meas tran vcbr3_mid find v(cbr3) at=22u
meas tran v4 find v(code4) at=33u
meas tran v3 find v(code3) at=33u
meas tran v2 find v(code2) at=33u
meas tran v1 find v(code1) at=33u
meas tran v0 find v(code0) at=33u
meas tran vcbr4 find v(cbr4) at=33u
meas tran vonb find v(on_b) at=33u
meas tran t_hi when v(hi_i)=$&vh rise=1
meas tran t_hi_fall when v(hi_i)=$&vh fall=1
meas tran t_hs when v(hs)=$&vh rise=1
meas tran t_hsb when v(hsb)=$&vh fall=1
meas tran t_hs_fall when v(hs)=$&vh fall=1
meas tran t_hsb_rise when v(hsb)=$&vh rise=1
meas tran vhs_max_before max v(hs) from=1u to=33u
meas tran vhs_high find v(hs) at=36.8u
meas tran vhsb_high find v(hsb) at=36.8u
meas tran vhs_low find v(hs) at=39.8u
meas tran vdone_after find v(done) at=39.8u
meas tran w4 find v(code4) at=39.8u
meas tran w3 find v(code3) at=39.8u
meas tran w2 find v(code2) at=39.8u
meas tran w1 find v(code1) at=39.8u
meas tran w0 find v(code0) at=39.8u
let done_us = t_done * 1e6
let t_edge0 = 1u * ceil((t_vok - 0.5u) / 1u) + 0.5u
let done_cycles = (t_done - t_edge0) / 1u
let code = 16*(v4 gt vh) + 8*(v3 gt vh) + 4*(v2 gt vh) + 2*(v1 gt vh) + (v0 gt vh)
echo "done_us = $&done_us"
echo "done_cycles = $&done_cycles"
echo "code = $&code"
let code4_in_reset = v4_reset gt vh
echo "code4_in_reset = $&code4_in_reset"
let code4_mid_search = v4_mid gt vh
echo "code4_mid_search = $&code4_mid_search"
echo "cbm4_mid_v = $&vcbm4_mid"
echo "cbr4_mid_v = $&vcbr4_mid"
echo "cbr3_mid_v = $&vcbr3_mid"
echo "cbr4_v = $&vcbr4"
echo "on_b_v = $&vonb"
* hs and hsb: clock edges from hi to hs (an edge at 0.5 + k us)
let hs_rise_edges = ceil((t_hs - 0.5u) / 1u) - ceil((t_hi - 0.5u) / 1u)
let hs_fall_edges = ceil((t_hs_fall - 0.5u) / 1u) - ceil((t_hi_fall - 0.5u) / 1u)
let hs_skew_rise_ns = (t_hs - t_hsb) * 1e9
let hs_skew_fall_ns = (t_hs_fall - t_hsb_rise) * 1e9
let code_after_hi = 16*(w4 gt vh) + 8*(w3 gt vh) + 4*(w2 gt vh) + 2*(w1 gt vh) + (w0 gt vh)
let done_after_hi = vdone_after gt vh
echo "hs_max_before_v = $&vhs_max_before"
echo "hs_rise_edges = $&hs_rise_edges"
echo "hs_fall_edges = $&hs_fall_edges"
echo "hs_high_v = $&vhs_high"
echo "hsb_high_v = $&vhsb_high"
echo "hs_low_v = $&vhs_low"
echo "hs_skew_rise_ns = $&hs_skew_rise_ns"
echo "hs_skew_fall_ns = $&hs_skew_fall_ns"
echo "code_after_hi = $&code_after_hi"
echo "done_after_hi = $&done_after_hi"
rusage time trantime
.endc
.end
