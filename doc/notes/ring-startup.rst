Ring: slow first periods after run rises
========================================

What failed
-----------
The trim search kept code 16 at a period of 1.000 ns or more, but the
20 periods that followed averaged 0.986 ns (``signoff sim signoff/kengro.toml
dnl --corner tt --samples 0``, earlier sizing, schematic). The periods after
run rose were 1.050, 1.017, 1.001, 0.993 and 0.989 ns before settling at
0.985 ns.

Cause
-----
The trial period was taken from q0 rises 2 to 6, inside the start-up
transient. The transient itself settles with a time constant of about two
periods. The likely source is the charge that the tail switches move onto
vbn and vbp when run rises, which the bias then restores. This is not yet
confirmed by a probe of vbn and vbp.

Fix
---
The trial now measures q0 rises 5 to 8 and the final record runs 27 periods,
so the 20 periods read by the post start after about 7. The start-up transient
itself is still present in the ring and adds a near-constant offset to short
intervals.
