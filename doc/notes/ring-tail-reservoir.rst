Ring: period insensitive to the starving current
================================================

What failed
-----------
With the run switch between the input devices and the starving device, a 15%
cut of the starving current moved the period by 2% (0.869 ns to 0.888 ns,
``signoff sim signoff/kengro.toml noise --corner tt`` on an earlier deck,
schematic).

Cause
-----
The switch and the wide starving drain formed a tail node of several fF held
at the rail between transitions. When an input device turned on, the phase
shared its charge with that node at once, so a large part of the swing was
not limited by the starving current.

Fix
---
The switch moved to the rail side, where its node stays at the rail while run
is high, and the starving devices were folded into four fingers to halve their
drain area. The period now follows the current, though with an exponent of
about 0.5 rather than 1 (see the ring reference page, section Measured at
typical), so the tuning range is still short of its budget.
