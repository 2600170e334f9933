Sequencer: sample before the keepers resolve at slow
====================================================

What failed
-----------
With the first vseq sizing the sample pulse opened 2.31 ns after the freeze at slow. The edge bench's sweep showed phase-buffer outputs still moving after that: 2.8 ns after the freeze for a stop 2 ps past the code step, 2.4 ns at 4 ps and 2.0 ns at 8 ps, and 5.3 ns for the stop nearest the step (``signoff sim signoff/kengro.toml edge --corner slow``, schematic). The codes were still monotonic, because the latches stay transparent until strobe.

Cause
-----
A stage frozen part way through its transition is finished by its keeper, and the ring's keepers are weak at 1.08 V and 0 C. The resolution time grows by the keeper's time constant for every factor e closer to the metastable point, and the sweep gives about 0.36 ns at slow against 0.17 ns at typical. Near the code step a frozen p0 climbs slowly and tap0 rises up to 2.4 ns after the freeze.

Fix
---
The settle capacitor is 2.7 um square, so sample opens 2.78 ns after the freeze at slow, 1.46 times the slowest resolution of the stops 8 ps or more from the code step (1.91 ns). Strobe follows the freeze by 4.42 ns, so a count edge 1.91 ns late still has 1.39 times the full carry ripple of 1.81 ns before strobe. Stops closer to the step are not covered by the margin. From the fitted time constant, a phase transition can reach strobe only for a stop within about 0.01 ps of the metastable point, so about one conversion in 10^5 at slow. A faster keeper at slow is left to the ring's redesign, and the sample and strobe delays are sized again with the new ring.
