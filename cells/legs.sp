* ------------------------------------------------------------------
* legs.sp  switched 2 x I_core copies for calibration
* ------------------------------------------------------------------
* The legs mirror from a reference of their own, pgl, so turning them on
* and off moves no node of the core or the output mirror: switching legs
* that hang on pg kicked the outputs by up to 150% (the mirrors' channel
* charge changes with their drain voltage). The sink on g1 never switches;
* its current is steered into the reference diode or to vdd.
* Both legs see the same voltage when the comparison trips, so their ratio
* needs no cascode; their absolute current only sets the LSB in volts.

.subckt legs vdd vss g1 on_b orep oext

* enable, active high
xinv     on    on_b  vdd   vss    sg13g2_inv_1

* reference: a Mn1 unit's current, steered
xsink    sx    g1    vss   vss    sg13_lv_nmos w=1.2u l=4u         $ Mn1 unit, I_core / 3, always on
xsteer   pgl   on    sx    vss    sg13_lv_nmos w=1u   l=0.13u      $ into the diode while on; NMOS, as pgl is low at ss
xdump    vdd   on_b  sx    vss    sg13_lv_nmos w=1u   l=0.13u      $ from vdd while off
xdiode   pgl   pgl   vdd   vdd    sg13_lv_pmos w=8u   l=4u   ng=2  $ a third of a mirror unit
xoff     pgl   on    vdd   vdd    sg13_lv_pmos w=1u   l=0.13u      $ holds the legs off

* replica leg, 2 x I_core
xmr_a    orep  pgl   vdd   vdd    sg13_lv_pmos w=24u  l=4u   ng=6  $ mirror unit
xmr_b    orep  pgl   vdd   vdd    sg13_lv_pmos w=24u  l=4u   ng=6  $ mirror unit

* external-resistor leg, 2 x I_core
xme_a    oext  pgl   vdd   vdd    sg13_lv_pmos w=24u  l=4u   ng=6  $ mirror unit
xme_b    oext  pgl   vdd   vdd    sg13_lv_pmos w=24u  l=4u   ng=6  $ mirror unit

* wires, Metal2 at about 0.1 fF per um with its neighbours
cw_pgl   pgl   vss   6f   $ 60 um, the diode to the four mirror units
cw_orep  orep  vss   3f   $ 30 um to the block's edge
cw_oext  oext  vss   3f   $ 30 um to the block's edge

.ends legs
