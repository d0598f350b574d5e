# headroom_hi, attempt 1: Mn2's cascode biased from vss

Row: headroom_hi (own), least Vds - Vds,sat of the bias devices in the high range, legs on at
codes 0 and 31, outputs loaded, at least 50 mV at tt, ss_cold and ff_hot.

Tried: the gate of Mn2's cascode xmmc2 from bias stacks referred to vss: a single diode, a
diode stacked on an Mn1 replica, and stacks switched by hs between the ranges (scratch copies of
cells/bmult.sp, headroom bench and `make char` on the schematics, 2026-12-26).

Result: none keeps both Mn2 and xmmc2 50 mV above Vds,sat in both ranges. The drain that Mn2
needs rides on I R_trim, 0.07 to 0.3 V over codes and ranges, which a bias from vss does not
follow. docs/design-notes.md, section 7 ("Mn2's cascode from vss").
