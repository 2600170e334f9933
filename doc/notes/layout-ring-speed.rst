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
Open. The layout could add a matched load to every phase, but the tuning range
was sized on the schematic with pre_layout=1, and which of the two models the
gate capacitance of the drawn devices correctly is a question for the
extraction, not for the drawing. The extracted figures stand as they are.
