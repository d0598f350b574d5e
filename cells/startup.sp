* ------------------------------------------------------------------
* startup.sp  start-up leg switched off by the core current
* ------------------------------------------------------------------
* With the core off, Mpull holds sense high and Mstart sinks current
* from pg. The mirror's cascodes hang on pc, which the output mirror's
* bias sink (a Mn1 unit on g1) leaves floating high while the core is
* off, so Mstartc pulls pc down as well. Once the core runs, Msense (a
* copy of Mn1) pulls sense to a few mV and both are left with leakage.

.subckt startup vdd vss pg g1 pc

* Sense node
xmpull   sense   vss     vdd  vdd  sg13_lv_pmos w=0.15u l=20u    $ 0.2 to 0.4 uA pull-up
xmsense  sense   g1      vss  vss  sg13_lv_nmos w=1.2u  l=4u     $ Mn1 unit, a third of I_core

* Start legs
xmstart  pg      sense   vss  vss  sg13_lv_nmos w=0.5u  l=2u     $ long, low leakage when off
xmstartc pc      sense   vss  vss  sg13_lv_nmos w=0.5u  l=2u     $ as xmstart, on the cascodes' gate

.ends startup
