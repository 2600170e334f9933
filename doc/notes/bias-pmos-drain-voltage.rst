Bias: pmos tail current over the corners
========================================

What failed
-----------
With the PMOS diode at its own gate voltage, a PMOS tail at a drain-source
voltage of 0.2 V carried 69.7 uA at ss, 1.08 V and 0 C, 84.8 uA at typical and
99.0 uA at ff, 1.32 V and 85 C at code 0 (a scratch deck of kengro_bias with a
replica tail, schematic), so the pull-up half of the ring followed the corner
by 18% each way.

Cause
-----
A PMOS of l = 0.13u in a tail works at about 0.2 V across it during a
transition, while its diode works at its gate voltage, 0.45 to 0.85 V. The
ratio of the two currents depends on the output conductance, which changes
with the corner.

Fix
---
The PMOS reference is a diode held near the tail's working point by a cascode:
xdp carries the current with about 0.2 V across it, xdc sits above it with its
gate at vcp, and a 0.3 um by 0.3 um diode at half the reference current sets
vcp. The tail current at 0.2 V then moved from 96.8 to 121.9 uA over the four
extreme crossings and by under 2% between the two that set the tuning range,
ss at 1.08 V and 0 C and ff at 1.32 V and 85 C (same scratch deck, at a
reference ratio 25% above the final one).
