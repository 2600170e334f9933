Bias: narrow-width shift in the vbn mirror
==========================================

What failed
-----------
With the NMOS tails drawn as two fingers of 3 um and their diode as one finger
of 0.64 um, all at l = 0.13u, a tail carried 1.42 times its share of the diode
current at typical, 1.22 times at ss, 1.08 V and 0 C and 1.58 times at ff,
1.32 V and 85 C (a scratch deck of kengro_bias with a replica tail at its drain
voltage, schematic). The ring at code 0 then ran 17% faster at fast and 16%
slower at slow than the ideal bias gave, and the tuning range missed at both
ends.

Cause
-----
At l = 0.13u the threshold of a narrow NMOS rises, and by an amount that changes
with the corner. The same scratch deck read 16.9 uA per um at 0.64 um against
23.0 at 3 um for the same gate voltage at typical. The PMOS mirror that fed the
NMOS diode added a drain-voltage error of the opposite sign at the same corners.

Fix
---
The DAC current is copied by long (l = 0.5u) mirrors, whose copies do not move
with their drain voltage, and the NMOS diode is one finger of 0.5 um. With the
long feed the narrow diode's shift and the tail's short-channel shift cancel:
the tail current at a drain voltage of 0.2 V is 84.6, 85.1 and 85.4 uA at
typical, slow and fast at code 0 (bias bench at each corner, itail0_ua).
