* ------------------------------------------------------------------
* annex_gm.sp  top level of the constant-gm bias generator
* ------------------------------------------------------------------
* The cells come from their own files (cells/); this level only joins them, with the
* SAR FSM as a d_cosim instance between the kit-cell receivers and drivers of dio.
* The FSM library is built by 'make cosim'; $ROOT is the project's root.

.subckt annex_gm vdd vss clk en rext iout1 iout2 done code4 code3 code2 code1 code0

* analog blocks
* g1 and g2 join here; the loop-gain bench breaks the loop at this join
xcore    vdd vss pg g1 g1 rtop rrep cb4 cb3 cb2 cb1 cb0 cb4 cb3 cb2 cb1 cb0 core
xlegs    vdd vss g1 on_b rrep rext                         legs
xcmp     vdd vss cmp_clk rrep rext cmpo                    cmp
xomirror vdd vss pg g1 pc iout1 iout2                      omirror
xbias_ok vdd vss pg g1 okb                                 bias_ok

* logic interface
xdio vdd vss clk en okb cmpo
+    fcode4 fcode3 fcode2 fcode1 fcode0 fdone fcmpclk flegson
+    clk_i en_i porn_i cmp_i
+    code4 code3 code2 code1 code0 cb4 cb3 cb2 cb1 cb0 done cmp_clk on_b
+    dio

* SAR FSM, vectors most significant bit first
aadc [cmp_i porn_i en_i clk_i] [dcmp dporn den dclk] fsm_in
afsm [dcmp dporn den dclk] [dlegson dcmpclk ddone dcode4 dcode3 dcode2 dcode1 dcode0] fsm
adac [dlegson dcmpclk ddone dcode4 dcode3 dcode2 dcode1 dcode0]
+    [flegson fcmpclk fdone fcode4 fcode3 fcode2 fcode1 fcode0] fsm_out

* bridges at mid-rail; 100 ps edges into the kit cells, which give the real ones
.model fsm_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model fsm_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1f)
.model fsm     d_cosim(simulation="$ROOT/build/cosim/annex_fsm_cosim.so" delay=100p)

.ends annex_gm
