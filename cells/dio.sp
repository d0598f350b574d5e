* ------------------------------------------------------------------
* dio.sp  Logic receivers and drivers of kit standard cells
* ------------------------------------------------------------------
* Receivers: analog nets toward annex_fsm (bridged at the top level).
* Drivers: annex_fsm outputs (f* nets) toward pins and analog blocks.
* cbm = NOT code for the main string, cbr = NOT trial for the replica
* (a switch closes when its bit is 0).
* on_b = NOT legs_on (the legs conduct while on_b is low).
* hs = the FSM's range output, hsb = NOT hs, both straight from fhs so
* that neither waits for the other.
* Loads assumed: pin 2 to 5 pF; trim gates of one string about 0.1 pF a
* bit plus its wire; comparator clock: the cells inside cmp plus
* its route; legs: two 30u x 0.5u PMOS switch gates, about 0.4 pF;
* hs: the range switch (two 80u x 0.13u in series, about 0.2 pF), the
* switches of Mn2's extra units and of omirror's bias, 30 fF of wire;
* hsb: the same less the range switch.
.subckt dio vdd vss clk en hi okb vokb cmpo fcode4 fcode3 fcode2 fcode1 fcode0
+ ftrial4 ftrial3 ftrial2 ftrial1 ftrial0 fdone fcmpclk flegson fhs
+ clk_i en_i hi_i porn_i vok_i cmp_i code4 code3 code2 code1 code0
+ cbm4 cbm3 cbm2 cbm1 cbm0 cbr4 cbr3 cbr2 cbr1 cbr0 done cmp_clk on_b hs hsb

* receivers
xrclk    clk_i    clk      vdd  vss  sg13g2_buf_2   $ clock tree of ~30 flops
xren     en_i     en       vdd  vss  sg13g2_buf_1   $ two flops, one gate
xrhi     hi_i     hi       vdd  vss  sg13g2_buf_1   $ two flops, one gate
xrpor    porn_i   okb      vdd  vss  sg13g2_buf_2   $ every flop reset; squares okb
xrvok    vok_i    vokb     vdd  vss  sg13g2_buf_1   $ two flops, one gate
xrcmp    cmp_i    cmpo     vdd  vss  sg13g2_buf_1   $ one flop; light load on latch

* code pin drivers
xdcode4  code4    fcode4   vdd  vss  sg13g2_buf_4   $ pin, few pF: ns edges
xdcode3  code3    fcode3   vdd  vss  sg13g2_buf_4   $ pin, few pF: ns edges
xdcode2  code2    fcode2   vdd  vss  sg13g2_buf_4   $ pin, few pF: ns edges
xdcode1  code1    fcode1   vdd  vss  sg13g2_buf_4   $ pin, few pF: ns edges
xdcode0  code0    fcode0   vdd  vss  sg13g2_buf_4   $ pin, few pF: ns edges

* main string gates (cbm = NOT code)
xicbm4   cbm4     fcode4   vdd  vss  sg13g2_inv_1   $ one switch gate, 0.1 pF
xicbm3   cbm3     fcode3   vdd  vss  sg13g2_inv_1   $ one switch gate, 0.1 pF
xicbm2   cbm2     fcode2   vdd  vss  sg13g2_inv_1   $ one switch gate, 0.1 pF
xicbm1   cbm1     fcode1   vdd  vss  sg13g2_inv_1   $ one switch gate, 0.1 pF
xicbm0   cbm0     fcode0   vdd  vss  sg13g2_inv_1   $ one switch gate, 0.1 pF

* replica string gates (cbr = NOT trial)
xicbr4   cbr4     ftrial4  vdd  vss  sg13g2_inv_1   $ one switch gate, 0.1 pF
xicbr3   cbr3     ftrial3  vdd  vss  sg13g2_inv_1   $ one switch gate, 0.1 pF
xicbr2   cbr2     ftrial2  vdd  vss  sg13g2_inv_1   $ one switch gate, 0.1 pF
xicbr1   cbr1     ftrial1  vdd  vss  sg13g2_inv_1   $ one switch gate, 0.1 pF
xicbr0   cbr0     ftrial0  vdd  vss  sg13g2_inv_1   $ one switch gate, 0.1 pF

* done pin, comparator clock, legs enable
xddone   done     fdone    vdd  vss  sg13g2_buf_4   $ pin, few pF: ns edges
xdcmpclk cmp_clk  fcmpclk  vdd  vss  sg13g2_buf_2   $ cmp's clock cells, route
xilegs   on_b     flegson  vdd  vss  sg13g2_inv_1   $ leg switch gates, 0.4 pF

* range: both from fhs; buf_2's two stages into about 0.2 pF and inv_1's
* one into about 0.1 pF cross mid-rail within 30 ps of each other
xdhs     hs       fhs      vdd  vss  sg13g2_buf_2   $ range switch and units, ~0.2 pF
xihsb    hsb      fhs      vdd  vss  sg13g2_inv_1   $ units and omirror, ~0.1 pF

* Drivers stop at buf_4: a pin edge of a few ns is ample at 1 MHz, and a
* stronger cell only adds supply bounce on the vdd the core shares.
.ends dio
