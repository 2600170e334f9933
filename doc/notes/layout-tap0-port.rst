Layout: tap0 short of the rail through a port at the bottom edge
================================================================

What failed
-----------
The first drawing with the tap inverter inside every latch cell took tap0 from
the cell of p0 on metal 2 past the row ends and down the left end to a port at
the bottom edge, where the separate tap inverter had its port. A copy of the
slow deck of ``signoff run -j 2 signoff/kengro_core.toml`` (core at slow,
extracted layout) that also measures the latch nodes between 30 and 45 ns
showed tapb0 swinging fully (-0.030 to 1.138 V), but tap0 only from -0.014 to
1.020 V on the 1.08 V supply. The ring ran at 1.032 ns.

Cause
-----
The route put 2.24 fF of wire on tap0, 16 um of it along the left end, on top
of the bench's 3 fF and the counter's input inverter. At this corner tapb0 is
low for only about 0.3 ns of each period, and the tap inverter's pmos (0.3u)
turns back before it has charged all of that to the rail. The core and latch
schematics with their estimated wire loads, which put no wire on tap, give
1.078 V in the same deck.

Fix
---
tap0 now leaves the cell of p0 on metal 4 between the rails of the tap
inverter and runs straight to the left edge, with 1.18 fF of wire. The same
copy of the deck gives -0.016 to 1.060 V. A port on metal 2 at the row ends
(0.77 fF) gave 1.072 V but is not at an edge, and a metal 3 line between the
rails to the edge carried 2.42 fF, most of it to the rails beside it. The wire
from the port to the counter is the bench's 3 fF.
