Edge bench: windows too short for the slow corner
=================================================

What failed
-----------
At slow the edge bench gave no figure: the strobe, c0 and valid measures of every bisection and sweep run found nothing, and the sweep lines carried the values of an earlier run (``signoff sim signoff/kengro.toml edge --corner slow``, schematic).

Cause
-----
The runs ended 8 ns (bisection) and 11 ns (sweep) into the transient. At slow the strobe came 5.0 ns after a stop at about 4.5 ns, so 0.3 ns before the end of the bisection window, and valid fell after the end of the sweep window. A failed ``meas`` keeps its previous value in ngspice, so the lines looked complete. The first run's stop at 4.5 ns also came before the first p0 rise at slow (4.9 ns).

Fix
---
Each run now ends 14 ns (bisection) or 16 ns (sweep) after its stop, and the first run's stop is at 8 ns, after the first rise of a 1.9 ns ring. Every measure is set to -1 before it is taken and checked, and a missing edge ends the run with an error.
