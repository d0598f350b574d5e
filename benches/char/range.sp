Core characterization in both ranges: gm*R, I_core and headroom at one corner
* ------------------------------------------------------------------
* range.sp  the core in one range on one resistor
* ------------------------------------------------------------------
* benches/char/char.py fills in the marks below: the cells, the range's
* and the code's levels, the core's resistor (a bench resistor of
* R_trim beside bmult and the start-up leg, or the whole core with its
* trim array at a code), the radio loads and the op readings, and adds
* the corner models, .temp and vdd.

.param vdd=1.2

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* CELLS

* range and code levels from the bench
* LEVELS

* the core and its resistor
* RESISTOR

* pc from the output mirror, its outputs into the radio's bias inputs
xom      vdd  0    pg   g1   pc   hs   hsb  iout1 iout2 omirror
viout1   iout1 load1 0
viout2   iout2 load2 0
* LOADS

.nodeset v(g1)=0.45 v(pg)=0.65 v(pc)=0.4

.control
op
* READINGS
.endc

.end
