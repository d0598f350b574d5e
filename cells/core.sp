* ------------------------------------------------------------------
* core.sp  beta-multiplier core with start-up and trim array
* ------------------------------------------------------------------

.subckt core vdd vss pg g1 g2 rtop rrep cb4 cb3 cb2 cb1 cb0

xbmult   vdd vss pg g1 g2 rtop bmult
xstartup vdd vss pg g1 startup
xtrim    vss rtop rrep cb4 cb3 cb2 cb1 cb0 trim_array

.ends core
