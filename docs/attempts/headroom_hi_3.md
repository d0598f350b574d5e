# headroom_hi, attempt 3: the cascode's width and the follower swept together

Row: headroom_hi (own), at least 50 mV at tt, ss_cold and ff_hot.

Tried: xmmc2 of 8, 16, 20 and 24 um (l = 0.3 um) against the high range's follower of 1.9 to
6 um, with the follower from rtop of attempt 2 (headroom bench at the three corners on
scratch copies of the schematics, 2026-12-26). Least margin in the high range, mV:

| xmmc2 | follower | tt | ss_cold | ff_hot |
|-------|----------|----|---------|--------|
| 8u    | 1.9u     | 2.0 | 50.7 | -94.1 |
| 16u   | 3u       | 7.8 | 65.0 | -80.8 |
| 16u   | 5u       | 49.6 | 40.4 | -12.4 |
| 16u   | 6u       | 33.3 | 30.3 | 13.3 |
| 20u   | 5u       | 47.1 | 51.6 | -27.6 |
| 20u   | 6u       | 47.9 | 42.5 | -2.8 |
| 24u   | 5u       | 36.2 | 60.5 | -39.5 |

Result: the design keeps 16u and 6u, the largest least margin (13.3 mV at ff_hot, code 0).
At code 0 in the high range Mn2 and xmmc2 share pg - rtop, 0.425 V at tt, against 0.332 V of
their two Vds,sat: no split of it meets 50 mV at both ends of the corners.
docs/design-notes.md, section 7.
