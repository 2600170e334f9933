Counter: floating nodes above vdd
=================================

What failed
-----------
The first node x and the precharged node y of a toggle stage rise above vdd
while they float. In stage 7, x7 reached 1.367 V at typical, 1.46 V at the
fast process at 0 C and 1.538 V at the slow process at 1.32 V, and y7 reached
1.276, 1.39 and 1.407 V (``signoff sim signoff/kengro.toml counter --corner tt
--at fclk=3.0e9``, ``--corner fast --at fclk=3.0e9 --at temp=0``, ``--corner
slow --at fclk=2.0e9 --at vdd=1.32``, schematic). The budget holds every
thin-oxide gate within the corner's vdd.

Cause
-----
When the stage's output rises, its first-node PMOS turns off and x floats
high, and the rest of the output edge couples onto x through that PMOS's
gate-drain and channel charge. y floats low at the same time and is lifted
about 0.17 V by the output NMOS's gate-drain capacitance. y also floats high
once reset is released, lifted by the rising gate of its reset PMOS, and the
rising clock of the stage adds a short step just before y is discharged. A true single-phase stage keeps these nodes dynamic by design, so
the excess follows from the topology and the device overlaps rather than from
a size.

Fix
---
Not fixed. The nodes start each float at most 0.22 V above vdd and leak back
toward it, and no count was wrong at any corner or crossing that was run. A
smaller first-node PMOS or added capacitance on x would reduce the excess but
not remove it, and would slow the stages. Removing it takes a counter without
floating nodes, which costs transistors against the channel's budget. Whether
dynamic nodes fall under the thin-oxide budget is left open.
