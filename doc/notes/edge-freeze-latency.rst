Edge bench: sweep placed past the edge
======================================

What failed
-----------
The first edge bench placed its sweep at the p0 crossing less the delay from the stop pin to run falling. Every swept stop gave code 9, so the sweep missed the 7 to 8 step by about two LSB.

Cause
-----
The stages keep moving for about 250 ps after run falls, while the charge left on the tail nodes drains, so the freeze is later than run's fall by nearly two stage delays. This is a fixed offset, common to every conversion, and cancels in the code error and the LSB.

Fix
---
The bench finds the stop time of the first count by bisection (seven runs over 600 ps), then sweeps 17 stops in 2 ps steps around it.
