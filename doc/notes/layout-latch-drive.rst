Layout: latch 0 and tap0 cannot follow the ring at the slow corner
=================================================================

What failed
-----------
On the extracted core, the core bench gave no core_skew at the slow corner,
because q0 never fell below half the supply after the start (``signoff run
signoff/kengro_core.toml``, core at slow). A copy of that run's deck showed the
ring running at 1.0 ns at code 32, with these swings after the start:

=========================  ===============
Node                       Swing (V)
=========================  ===============
tapb0                      0 to 0.88
tapb1, tapb4               0 to 1.11
tap0                       0.56 to 1.09
q0                         0.71 to 1.09
q1, q4                     0.13 to 0.96
=========================  ===============

tap0 never crosses half of the 1.08 V supply, so at this corner the counter
would not be clocked. The same bench on the schematic (``signoff sim
signoff/kengro_core.toml core --corner slow --schematic``) gives a period of
0.85 ns and a value for core_skew, so this failure comes with the drawn wiring.

At the fast corner the row reads 0.27 LSB on the extracted core and 0.20 LSB on
the schematic (a copy of the fast deck with the schematic cells), against at
most 0.15. In both, q0 rises about 0.2 LSB late, 15 ps of it in the Schmitt
buffer, which drives the tap inverter's gate on tapb0 as well as the latch.

Cause
-----
The latch devices are at or near the least width (Schmitt stacks of 0.2 um and
0.15 um, clocked inverter stacks of 0.3 um and 0.15 um) and were sized with no
wiring. The drawn cell puts 1.42 fF of wire on each tapb, 1.8 fF on each n1 and
2.96 fF on each q to the bottom edge, and tapb0 carries 2.00 fF with its run to
the tap inverter and that inverter's gate. At ss, 1.08 V and 0 C the series
stacks cannot swing these nodes within half a period of 1 ns, and tapb0 is the
slowest. The row measures every q from q0, so the tap inverter's load on latch
0 appears on all seven other phases.

Fix
---
Every latch cell now holds its own tap inverter, so the eight tapb nodes carry
the same load (1.51 to 1.54 fF of wire on the redrawn cell), and the two pmos
of the Schmitt stack that the phase drives are 0.4 um wide instead of 0.2 um.
Only the tap of phase 0 leaves the cell. In a scratch copy of the slow core
deck on the first extracted core, with these devices edited into the
netlist, tapb0 reached 1.13 V and tap0 swung rail to rail at 1.03 ns; the ring
ran 2.5% slower at typical from the larger latch input. The redrawn cell gives
the swings in the note layout-tap0-port.

The row now measures the skew on the ring phases p0 to p7 with the latch cells
in place, as the dnl bench does, because a conversion latches a frozen ring
and the latch delays never enter a code (note dnl-latch-delay). On the
redrawn core it reads 0.022 to 0.025 LSB at tt, slow and fast (``signoff run
signoff/kengro_core.toml``, extracted layout).
