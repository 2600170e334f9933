Ring: latched in the common mode
================================

What failed
-----------
With input pairs of 1 and 2 um and keepers of 0.15 um on current-limited rails
(rail sources mirrored from vbn and vbp at a fifteenth of a tail), the ring did
not oscillate. It started, then settled with p0, p2, p4 and p6 high and the odd
phases low, at every current with the tails fully on and at 90 uA and above at
tt, 1.08 V and 0 C (scratch decks of the ring with ideal current biasing and the
latch cells as load, schematic).

Cause
-----
Each half of the ring is a loop of eight inverters, which has a stable static
state with p(k) equal to p(k+4). Only the keepers hold the two halves
complementary. At start the pending stage's PMOS tail node sat at 0 V, so its
rising output lagged the falling one by about 0.5 ns; with keepers much weaker
than the inputs, the halves drifted apart and the loop latched. A reset that
drove only p1 to p4 low could not set the complements once the keepers were
current-limited.

Fix
---
The keepers are plain cross-coupled pairs on the rails, at a sixth of the input
width (0.2 um against 1.2 um), so their strength scales with the inputs across
the corners. The reset drives p1 to p4 low while run is low and the keepers set
the other four. The tuning bench shows the ring running at all twelve crossings
from code 0 to 63 and with the tails fully on.
