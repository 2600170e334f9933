Ring: sneak path through shared tail rails
==========================================

What failed
-----------
The first ring gated all eight half stages with one shared footer and one
shared header. In reset, with run low, p5 sat at 1.02 V and the keeper rail at
1.17 V instead of 1.2 V (``signoff sim signoff/kengro.toml noise --corner tt``
on an earlier deck, schematic).

Cause
-----
With the footer off, every starving NMOS still met at the virtual ground. A
high phase whose input device was on (the pending stage) reached a low phase
of another stage through two starving devices and the floating virtual ground,
so the keepers carried a starving current instead of a leakage.

Fix
---
Each stage has its own pair of tails, shared by its two halves, with the run
switch between tail and rail. In a frozen stage at most one input device of
the pair is on, so no path connects a high phase to a low one. Sharing the tail
also halves the gate load on vbn and vbp.
