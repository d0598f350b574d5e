* ------------------------------------------------------------------
* cmp.sp  PMOS-input StrongARM comparator with SR latch
* ------------------------------------------------------------------
.subckt cmp vdd vss clk inp inn outp

* input networks, equal on both sides
* Each evaluation kicks 30 to 40 fC into the pair's gates, and the two
* sources differ (replica node about 0.25 pF, pin up to 30 pF). The gates
* hold on their own caps, cut from the sources by switches that open before
* the tail turns on and close only after the reset has taken the kick back,
* so no kick charge reaches either source. The series resistor makes each
* switch's own charge split the same way on both sides.
xrfp     inp   np    vss          rppd     w=0.5u l=96u          $ 50 kOhm
xrfn     inn   nn    vss          rppd     w=0.5u l=96u          $ 50 kOhm
xswp     np    trk   gp    vss    sg13_lv_nmos w=0.3u l=0.13u    $ small: little charge
xswn     nn    trk   gn    vss    sg13_lv_nmos w=0.3u l=0.13u    $ small: little charge
xcfp     gp    vss                cap_cmim w=26u  l=26u          $ 1 pF hold
xcfn     gn    vss                cap_cmim w=26u  l=26u          $ 1 pF hold

* clock phases, high = evaluate
* trk opens on the rising edge one gate after clk, before clkb turns the
* tail on, and closes about 0.7 ns after the falling edge, after the reset.
xdlya    clkd  clk   vdd   vss    sg13g2_dlygate4sd1_1
xclkb    clkb  clkd  vdd   vss    sg13g2_inv_1
xdlyb1   clkm  clk   vdd   vss    sg13g2_dlygate4sd3_1
xdlyb2   clkl  clkm  vdd   vss    sg13g2_dlygate4sd3_1
xtrk     trk   clk   clkl  vdd vss sg13g2_nor2_1

* StrongARM core
* The pair's gates sit about 1 V below its sources, so its gm/Id is near 3
* and x1 - x2 carries the input only about 1:1 when the PMOS latch takes
* over: its threshold offset counts in full at the input. The NMOS latch is
* long, so it turns on after the PMOS side has decided and its offset counts
* about a tenth.
xtail    s     clkb  vdd   vdd    sg13_lv_pmos w=2u   l=0.13u      $ tail switch
xinp     x1    gp    s     s      sg13_lv_pmos w=20u  l=1u    ng=4 $ input, 20 um2
xinn     x2    gn    s     s      sg13_lv_pmos w=20u  l=1u    ng=4 $ input, 20 um2
xlp1     o1    o2    x1    vdd    sg13_lv_pmos w=8u   l=0.5u  ng=2 $ latch, 4 um2
xlp2     o2    o1    x2    vdd    sg13_lv_pmos w=8u   l=0.5u  ng=2 $ latch, 4 um2
xln1     o1    o2    vss   vss    sg13_lv_nmos w=4u   l=2u         $ latch, 8 um2, late
xln2     o2    o1    vss   vss    sg13_lv_nmos w=4u   l=2u         $ latch, 8 um2, late

* reset to vss while clk is low
xrx1     x1    clkb  vss   vss    sg13_lv_nmos w=0.5u l=0.13u      $ reset
xrx2     x2    clkb  vss   vss    sg13_lv_nmos w=0.5u l=0.13u      $ reset
xro1     o1    clkb  vss   vss    sg13_lv_nmos w=0.5u l=0.13u      $ reset
xro2     o2    clkb  vss   vss    sg13_lv_nmos w=0.5u l=0.13u      $ reset

* output buffers, so the latch's state loads both sides alike
xbo1     o1b   o1    vdd   vss    sg13g2_inv_1
xbo2     o2b   o2    vdd   vss    sg13g2_inv_1

* SR latch, active low: o2 rises when inp > inn
xsrp     outp  o2b   outn  vdd vss sg13g2_nand2_1
xsrn     outn  o1b   outp  vdd vss sg13g2_nand2_1

.ends cmp
