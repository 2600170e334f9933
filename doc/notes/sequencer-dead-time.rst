Sequencer: dead time over 8 ns at slow
======================================

What failed
-----------
With the delays moved from vbn to the fixed vseq and the start latch fixed for slow, the edge bench read a dead time of 8.35 ns at slow from the stop pin to the stop latch clearing, over the 8 ns budget (``signoff sim signoff/kengro.toml edge --corner slow``, schematic). A scratch transient of the same bench showed the reset pulse ending 9.45 ns after the stop. Until it ends the start latch is held in reset, so a hit edge cannot start a conversion, and the dead time is now counted to the end of the reset pulse.

Cause
-----
After strobe the chain ran through the hold ramp (1.49 ns at slow), the done inverter on that slow ramp (0.49 ns), the start latch's weak feedback PMOS raising startb (0.72 ns), the stop latch reset behind it (0.45 ns), and then unwound through three precharge PMOS of 0.6 um (1.1 ns) before done fell. At fast the same chain gave 5.8 ns, because the fixed ramp current makes the ramps of the three corners alike (1.46 to 1.75 ns for the settle ramp) while the inverters and latches are slowest at slow.

Fix
---
The hold capacitor is 1.2 um square, near the smallest MIM of the kit, because most of the hold is the latch reset itself. The precharge PMOS are 1.2 um, and the feedback PMOS of both latches are 0.2 um long instead of 0.4 um. The settle and window capacitors were then set for the sample and strobe rules (2.7 and 1.85 um square, see the sequencer page). The dead time to the end of the reset is 7.46 ns at slow and 4.70 ns at fast, and the hold 2.03 and 1.26 ns. The shorter feedback PMOS leaves 340 ps between started crossing vdd/2 and the end of the hit window at slow.
