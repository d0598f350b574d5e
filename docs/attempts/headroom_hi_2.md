# headroom_hi, attempt 2: a follower from rtop with a switched second follower

Row: headroom_hi (own), at least 50 mV at tt, ss_cold and ff_hot.

Tried: xmmc2's gate a PMOS follower's Vsg above rtop, fed by a sixth of Mp2's current, with a
second follower that hs switches in for the high range; sized for ss_cold: xmmc2 8u/0.3u,
follower 1.9u (`signoff sim signoff/annex_gm.toml headroom --corner tt,ss_cold,ff_hot
--samples 0 --schematic` on a scratch copy, 2026-12-26).

Result: least margin -103 mV, at xmmc2, ff_hot, code 0 in the high range. docs/design-notes.md,
section 7.
