Sequencer: slow stop latch
==========================

What failed
-----------
From the stop pin to run falling took 0.7 ns at typical, and the dead time came to 8.9 ns, over the 8 ns budget of the architecture (scratch transient of the sequencer alone).

Cause
-----
The stop latch's forward inverter had a weak PMOS (w = 0.3 um, l = 0.4 um) so that the reset could overpower it, and it drove run, the first settle stage and the latch feedback. stopped rose 0.4 ns after stoppedb fell. The three settle, sample and hold capacitors were also larger than needed.

Fix
---
The forward PMOS is 1 um at minimum length, the reset devices are 2 um, and the MIM capacitors are 2.3 to 2.7 um square. The edge bench now reads a freeze latency of 218 ps and a dead time of 6.3 ns at typical.
