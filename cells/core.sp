* ------------------------------------------------------------------
* core.sp  beta-multiplier core with start-up and trim array
* ------------------------------------------------------------------
* cbm drives the main string (the completed code), cbr the replica (the
* code on trial), so the core's current holds still during a search.

.subckt core vdd vss pg g1 g2 pc rtop rrep hs hsb cbm4 cbm3 cbm2 cbm1 cbm0
+ cbr4 cbr3 cbr2 cbr1 cbr0

xbmult   vdd vss pg g1 g2 pc rtop hs hsb bmult
xstartup vdd vss pg g1 pc startup
xtrim    vdd vss rtop rrep hs cbm4 cbm3 cbm2 cbm1 cbm0 cbr4 cbr3 cbr2 cbr1 cbr0
+        trim_array

.ends core
