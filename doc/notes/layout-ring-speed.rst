Layout: the drawn ring is faster than its schematic
===================================================

What failed
-----------
On the extracted core the row tuning_code0 is missed at typical at 1.32 V:
1.0385 ns at 0 C and 1.0497 ns at 85 C, against at least 1.05 ns (``signoff sim
-j 2 --samples 0 signoff/kengro.toml tuning --corner tt``). The ring and latch
schematics with their estimated wire loads give 1.112 and 1.122 ns there. The
drawn ring is 3 to 7% faster than its schematic over the codes, although each
phase carries 4.8 fF of wire against the estimate of 2.5 fF.

Cause
-----
Magic writes every transistor of the extracted netlist with pre_layout=0. With
it, the kit's models take about 9 nm off the gate overlap (lov) and 20 to 30 nm
off dlq, because the extraction is taken to supply what those terms estimate.
The schematics keep the default pre_layout=1. In a copy of the core bench's
deck at typical, the extracted core runs at 0.819 ns at code 32, and 1.008 ns
with pre_layout=1 set on its transistors. The schematic without wire loads
runs at 0.715 ns, and with its estimated loads at about 0.86 ns (the tuning
bench at code 32). The terms that pre_layout=0 drops slow the drawn ring by
23%, more than the 5% by which it beats its schematic, so they account for
the difference.

Fix
---
The extracted figures stand, and the tuning range was moved to the drawn
ring. A copy of the extracted core with the redrawn latch devices edited in
gave code 0 at 1.0225 ns at fast, 85 C, 1.32 V, and code 63 at 0.919 ns at
slow, 85 C, 1.08 V (tuning bench at the 12 crossings). A fit of a + b/I to its
ten codes at each crossing (within 0.7%) showed that a uniform cut of the DAC
current cannot meet both ends, because the drawn ring is faster by more at
fast and code 0 than at slow and code 63. A smaller base widens the range
instead: with 44 base units in place of 47, the same netlist gave code 0 at
1.072 ns at worst, code 63 at 0.928 ns at worst and a largest step of 1.72%.
