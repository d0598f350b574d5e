* ------------------------------------------------------------------
* legs.sp  switched cascoded 2 x I_core copies for calibration
* ------------------------------------------------------------------
.subckt legs vdd pg pc on_b orep oext

* The off switch sits between mirror and cascode, where its gate drive is
* about 0.8 V. It is wide for a few mV of drop out of the mirror's headroom;
* its off leakage (nA at ff, 85 C) only reaches the pins once calibrated.

* replica leg
xmr_a    mr    pg    vdd   vdd    sg13_lv_pmos w=24u l=4u  ng=6 $ mirror unit
xmr_b    mr    pg    vdd   vdd    sg13_lv_pmos w=24u l=4u  ng=6 $ mirror unit
xsr      cr    on_b  mr    vdd    sg13_lv_pmos w=30u l=0.5u ng=4 $ off switch, 0.5 kOhm
xcr_a    orep  pc    cr    cr     sg13_lv_pmos w=8u l=1u   ng=2 $ cascode unit, own well
xcr_b    orep  pc    cr    cr     sg13_lv_pmos w=8u l=1u   ng=2 $ cascode unit, own well

* external-resistor leg
xme_a    me    pg    vdd   vdd    sg13_lv_pmos w=24u l=4u  ng=6 $ mirror unit
xme_b    me    pg    vdd   vdd    sg13_lv_pmos w=24u l=4u  ng=6 $ mirror unit
xse      ce    on_b  me    vdd    sg13_lv_pmos w=30u l=0.5u ng=4 $ off switch, 0.5 kOhm
xce_a    oext  pc    ce    ce     sg13_lv_pmos w=8u l=1u   ng=2 $ cascode unit, own well
xce_b    oext  pc    ce    ce     sg13_lv_pmos w=8u l=1u   ng=2 $ cascode unit, own well

.ends legs
