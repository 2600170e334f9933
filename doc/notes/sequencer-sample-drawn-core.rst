Sequencer: sample too early for the drawn core at slow
======================================================

What failed
-----------
With the drawn core as the channel's leaf, the edge bench read a
sample_margin of 5.4% at slow against at least 30% (``signoff sim
signoff/kengro.toml edge --corner slow``, extracted core). The slowest
phase-buffer resolution after the freeze had grown from 1.65 ns on the ring and
latch schematics to 2.43 ns, while the freeze to sample stayed at 2.56 ns.

Cause
-----
On the drawn core each phase carries 4.9 fF of wire against the 2.5 fF that
the ring schematic estimated, so the stop keepers resolve a frozen stage more
slowly, and the latch's pmos stack is twice as wide as before, which raises
the Schmitt trigger's rising threshold. The two were not separated.

Fix
---
The settle capacitor grew from 2.7 um to 3.25 um square, and the sample window
capacitor shrank from 1.85 um to 1.2 um square, so that most of the added
settle time comes out of the window and the dead time stays under 8 ns. With
3.4 um and 1.2 um the edge bench gave a sample_margin of 44% and a dead time of
7.81 ns at slow; with 3.25 um it gives 35% and 7.59 ns.

This is only in part a fix. The window no longer meets its own sizing rule at
slow: from the freeze, strobe comes at 4.23 ns, and a count edge as late as the
slowest resolution (2.43 ns) followed by the full eight-stage ripple (1.87 ns)
would end at 4.30 ns. The carry bench, with its stop 42 to 51 ps after the
128th rise of tap0, still reads the right count. Faster resolution of the
frozen stage and the phase buffers at slow would restore both margins within
the dead time, for example wider stop keepers, which load the phases and so
move the tuning range again. That redesign has not been made.
