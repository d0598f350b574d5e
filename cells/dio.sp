* ------------------------------------------------------------------
* dio.sp  Logic receivers and drivers of kit standard cells
* ------------------------------------------------------------------
* Receivers: analog nets toward annex_fsm (bridged at the top level).
* Drivers: annex_fsm outputs (f* nets) toward pins and analog blocks.
* cb = NOT code for the trim switches (a switch closes when its bit is 0).
* on_b = NOT legs_on (the legs conduct while on_b is low).
* Loads assumed: pin 2 to 5 pF; trim gates of both strings about
* 0.1 pF a bit; comparator clock: the inv_1 inside cmp plus its route;
* legs: two 30u x 0.5u PMOS switch gates, about 0.4 pF.
.subckt dio vdd vss clk en okb cmpo fcode4 fcode3 fcode2 fcode1 fcode0
+ fdone fcmpclk flegson clk_i en_i porn_i cmp_i code4 code3 code2 code1
+ code0 cb4 cb3 cb2 cb1 cb0 done cmp_clk on_b

* receivers
xrclk    clk_i    clk      vdd  vss  sg13g2_buf_2   $ clock tree of ~30 flops
xren     en_i     en       vdd  vss  sg13g2_buf_1   $ two flops, one gate
xrpor    porn_i   okb      vdd  vss  sg13g2_buf_2   $ every flop reset; squares okb
xrcmp    cmp_i    cmpo     vdd  vss  sg13g2_buf_1   $ one flop; light load on latch

* code pin drivers
xdcode4  code4    fcode4   vdd  vss  sg13g2_buf_4   $ pin, few pF: ns edges
xdcode3  code3    fcode3   vdd  vss  sg13g2_buf_4   $ pin, few pF: ns edges
xdcode2  code2    fcode2   vdd  vss  sg13g2_buf_4   $ pin, few pF: ns edges
xdcode1  code1    fcode1   vdd  vss  sg13g2_buf_4   $ pin, few pF: ns edges
xdcode0  code0    fcode0   vdd  vss  sg13g2_buf_4   $ pin, few pF: ns edges

* trim switch gate inverters (cb = NOT code)
xicb4    cb4      fcode4   vdd  vss  sg13g2_inv_1   $ two switch gates, 0.1 pF
xicb3    cb3      fcode3   vdd  vss  sg13g2_inv_1   $ two switch gates, 0.1 pF
xicb2    cb2      fcode2   vdd  vss  sg13g2_inv_1   $ two switch gates, 0.1 pF
xicb1    cb1      fcode1   vdd  vss  sg13g2_inv_1   $ two switch gates, 0.1 pF
xicb0    cb0      fcode0   vdd  vss  sg13g2_inv_1   $ two switch gates, 0.1 pF

* done pin, comparator clock, legs enable
xddone   done     fdone    vdd  vss  sg13g2_buf_4   $ pin, few pF: ns edges
xdcmpclk cmp_clk  fcmpclk  vdd  vss  sg13g2_buf_2   $ cmp's clock inverter, route
xilegs   on_b     flegson  vdd  vss  sg13g2_inv_1   $ leg switch gates, 0.4 pF

* Drivers stop at buf_4: a pin edge of a few ns is ample at 1 MHz, and a
* stronger cell only adds supply bounce on the vdd the core shares.
.ends dio
