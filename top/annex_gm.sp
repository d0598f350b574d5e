* ------------------------------------------------------------------
* annex_gm.sp  top level of the constant-gm bias generator
* ------------------------------------------------------------------
* The cells come from their own files (cells/); this level only joins them, with the
* SAR FSM as a d_cosim instance between the kit-cell receivers and drivers of dio.
* The FSM library is built by 'make cosim'; $ROOT is the project's root.

.subckt annex_gm vdd vss clk en hi rext iout1 iout2 done code4 code3 code2 code1 code0

* analog blocks
* g1 and g2 join here; the loop-gain bench breaks the loop at this join
xcore    vdd vss pg g1 g1 pc rtop rrep hs hsb cbm4 cbm3 cbm2 cbm1 cbm0 cbr4 cbr3 cbr2 cbr1 cbr0
+        core
xlegs    vdd vss g1 on_b rrep rext                         legs
xcmp     vdd vss cmp_clk rrep rext cmpo                    cmp
xomirror vdd vss pg g1 pc hs hsb iout1 iout2               omirror
xbias_ok vdd vss pg g1 okb vokb                            bias_ok

* logic interface
xdio vdd vss clk en hi okb vokb cmpo
+    fcode4 fcode3 fcode2 fcode1 fcode0 ftrial4 ftrial3 ftrial2 ftrial1 ftrial0
+    fdone fcmpclk flegson fhs clk_i en_i hi_i porn_i vok_i cmp_i
+    code4 code3 code2 code1 code0 cbm4 cbm3 cbm2 cbm1 cbm0 cbr4 cbr3 cbr2 cbr1 cbr0
+    done cmp_clk on_b hs hsb
+    dio

* SAR FSM, vectors most significant bit first
aadc [hi_i cmp_i vok_i porn_i en_i clk_i] [dhi dcmp dvok dporn den dclk] fsm_in
afsm [dhi dcmp dvok dporn den dclk]
+    [dhs dlegson dcmpclk ddone dcode4 dcode3 dcode2 dcode1 dcode0
+     dtrial4 dtrial3 dtrial2 dtrial1 dtrial0] fsm
adac [dhs dlegson dcmpclk ddone dcode4 dcode3 dcode2 dcode1 dcode0
+     dtrial4 dtrial3 dtrial2 dtrial1 dtrial0]
+    [fhs flegson fcmpclk fdone fcode4 fcode3 fcode2 fcode1 fcode0
+     ftrial4 ftrial3 ftrial2 ftrial1 ftrial0] fsm_out

* bridges at mid-rail; 100 ps edges into the kit cells, which give the real ones
.model fsm_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model fsm_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1f)
.model fsm     d_cosim(simulation="$ROOT/build/cosim/annex_fsm_cosim.so" delay=100p)

* ------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------
* Floorplan, about 330 x 220 um, pads along the bottom edge:
*
*   +---------+ +-------------------+ +---------+ +-------+
*   | bias_ok | |                   | | legs    | | cmp   |
*   | 40 x 40 | |  core 150 x 120   | | 60 x 40 | | 40x40 |
*   +---------+ |                   | +---------+ +-------+
*               |   trim array at   | | omirror |
*               |   the bottom edge | | 60 x 40 |
*               +-------------------+ +---------+
*   +-------------------------------------------------------+
*   | dio and annex_fsm cells, 300 x 60                     |
*   +-------------------------------------------------------+
*     clk  en  hi  done  code4..code0    rext  iout1  iout2
*
* Every net runs on Metal2 at 0.2 um, taken as 0.15 fF/um: 18.2 aF/um2 of
* area and 34.8 aF/um of fringe a side to substrate, and 41 aF/um a side
* to a neighbour at minimum space (nominal values of the kit's Magic
* extraction rules).
cw_pg    pg       vss  35f   $ wire: 230 um of Metal2, core to legs, omirror and bias_ok
cw_g1    g1       vss  30f   $ wire: 200 um of Metal2, core to the legs and bias_ok
cw_pc    pc       vss  15f   $ wire: 100 um of Metal2, omirror to the core's mirror
cw_rrep  rrep     vss  18f   $ wire: 120 um of Metal2, trim array to legs and cmp
cw_rext  rext     vss  30f   $ wire: 200 um of Metal2, R_ext pad to legs and cmp
cw_clk   cmp_clk  vss  27f   $ wire: 180 um of Metal2, dio to cmp
cw_cmpo  cmpo     vss  27f   $ wire: 180 um of Metal2, cmp to dio
cw_onb   on_b     vss  23f   $ wire: 150 um of Metal2, dio to legs
cw_okb   okb      vss  12f   $ wire: 80 um of Metal2, bias_ok to dio
cw_vokb  vokb     vss  12f   $ wire: 80 um of Metal2, bias_ok to dio
cw_cbm4  cbm4     vss  12f   $ wire: 80 um of Metal2, dio to trim array
cw_cbm3  cbm3     vss  12f   $ wire: 80 um of Metal2, dio to trim array
cw_cbm2  cbm2     vss  12f   $ wire: 80 um of Metal2, dio to trim array
cw_cbm1  cbm1     vss  12f   $ wire: 80 um of Metal2, dio to trim array
cw_cbm0  cbm0     vss  12f   $ wire: 80 um of Metal2, dio to trim array
cw_cbr4  cbr4     vss  12f   $ wire: 80 um of Metal2, dio to trim array
cw_cbr3  cbr3     vss  12f   $ wire: 80 um of Metal2, dio to trim array
cw_cbr2  cbr2     vss  12f   $ wire: 80 um of Metal2, dio to trim array
cw_cbr1  cbr1     vss  12f   $ wire: 80 um of Metal2, dio to trim array
cw_cbr0  cbr0     vss  12f   $ wire: 80 um of Metal2, dio to trim array
cw_hs    hs       vss  30f   $ wire: 200 um of Metal2, dio to trim array, Mn2 and omirror
cw_hsb   hsb      vss  30f   $ wire: 200 um of Metal2, dio to Mn2 and omirror

.ends annex_gm
