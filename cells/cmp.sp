* ------------------------------------------------------------------
* cmp.sp  PMOS-input StrongARM comparator with SR latch
* ------------------------------------------------------------------
.subckt cmp vdd vss clk inp inn outp

* input networks, equal on both sides
* Each evaluation kicks charge into the pair's gates. The two sources differ
* (replica node about 0.25 pF, pin up to 30 pF), so each gate gets its own
* series resistor and a cap to vss much larger than the kick it must absorb:
* the kick then lands on equal networks and stays common-mode.
xrfp     inp   gp    vss          rppd     w=0.5u l=96u      $ 50 kOhm, isolates source
xrfn     inn   gn    vss          rppd     w=0.5u l=96u      $ 50 kOhm, isolates source
xcfp     gp    vss                cap_cmim w=26u  l=26u      $ 1 pF, absorbs kick
xcfn     gn    vss                cap_cmim w=26u  l=26u      $ 1 pF, absorbs kick

* clock, high = evaluate
xclkb    clkb  clk   vdd   vss    sg13g2_inv_1

* StrongARM core
xtail    s     clkb  vdd   vdd    sg13_lv_pmos w=2u   l=0.13u      $ tail switch
xinp     x1    gp    s     s      sg13_lv_pmos w=20u  l=1u    ng=4 $ input, 20 um2 for offset
xinn     x2    gn    s     s      sg13_lv_pmos w=20u  l=1u    ng=4 $ input, 20 um2 for offset
xlp1     o1    o2    x1    vdd    sg13_lv_pmos w=4u   l=0.5u       $ latch, 2 um2
xlp2     o2    o1    x2    vdd    sg13_lv_pmos w=4u   l=0.5u       $ latch, 2 um2
xln1     o1    o2    vss   vss    sg13_lv_nmos w=2u   l=0.5u       $ latch, 1 um2
xln2     o2    o1    vss   vss    sg13_lv_nmos w=2u   l=0.5u       $ latch, 1 um2

* reset to vss while clk is low
xrx1     x1    clkb  vss   vss    sg13_lv_nmos w=0.5u l=0.13u      $ reset
xrx2     x2    clkb  vss   vss    sg13_lv_nmos w=0.5u l=0.13u      $ reset
xro1     o1    clkb  vss   vss    sg13_lv_nmos w=0.5u l=0.13u      $ reset
xro2     o2    clkb  vss   vss    sg13_lv_nmos w=0.5u l=0.13u      $ reset

* SR latch: o2 rises when inp > inn
xsrp     outp  o1    outn  vdd vss sg13g2_nor2_1
xsrn     outn  o2    outp  vdd vss sg13g2_nor2_1

.ends cmp
