* ------------------------------------------------------------------
* startup.sp  start-up leg switched off by the core current
* ------------------------------------------------------------------
* With the core off, Mpull holds sense high and Mstart sinks current
* from the Mp2 diode. Once the core runs, Msense (a copy of Mn1) pulls
* sense to a few mV and Mstart is left with leakage only.

.subckt startup vdd vss pg g1

* Sense node
xmpull  sense   vss     vdd  vdd  sg13_lv_pmos w=0.15u l=20u    $ 0.2 to 0.4 uA pull-up
xmsense sense   g1      vss  vss  sg13_lv_nmos w=1.2u  l=4u     $ Mn1 unit, a third of I_core

* Start leg
xmstart pg      sense   vss  vss  sg13_lv_nmos w=0.5u  l=2u     $ long, low leakage when off

.ends startup
