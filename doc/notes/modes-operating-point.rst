Modes bench: no operating point at slow on the drawn core
=========================================================

What failed
-----------
With the drawn core as the channel's leaf, the modes bench gave no figure at
slow: ngspice found no operating point (gmin and source stepping failed,
singular matrix at the bench SPAD's state node) and the transient never
started (``signoff sim signoff/kengro.toml modes --corner slow``, extracted
core). The same bench on the ring and latch schematics converged.

Cause
-----
The bench SPAD's avalanche state is a behavioural source with a switched
branch, and with the extracted core's many small coupling capacitors the
Newton iteration at the operating point lands on a singular matrix. A node
set of the state at 0 did not help. In a copy of the deck that only computed
the operating point, a shunt of 1 pS on every node (``.option rshunt=1e12``)
converged, and gmin stepping of 100 steps, source stepping or trapezoidal
integration did not.

Fix
---
The modes bench sets ``.option rshunt=1e12``. A shunt of 1 pS draws 1 pA at
1 V, far below every current that the bench reads. With it the bench converts
as before at slow: false_starts, lost_conversions and calibration_stops are
0 (same command).
