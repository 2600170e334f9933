Fine DNL: latch delay in the figure
===================================

What failed
-----------
At slow the dnl bench read 0.16, 0.40, 0.23 and 0.21 LSB over mismatch samples
1, 2, 4 and 5, and sample 3 gave no figure ("code 6 follows code 4 at 3.6 ns")
(``signoff sim signoff/kengro.toml dnl --corner slow``, schematic, ring before
the run buffer). The bench then took the transitions from q0 to q7 through
latches held open.

Cause
-----
In a scratch copy of sample 3, the same run's ring phases p0 to p7 gave a DNL
within 0.02 LSB, while q0 to q7 gave 0.38 LSB. The delay from a phase to its q
through the Schmitt trigger and the clocked inverter, both of near-minimum
devices at 1.08 V and 0 C, differed by up to 130 ps between cells. In a
conversion the latches are opaque while the ring runs and open only on the
frozen, resolved ring, so that delay never enters a code. The code boundaries
are where the keepers resolve a frozen stage, at the crossing of each
complementary pair.

The failure of sample 3 came from the start: with run driven by a 1/0.5 um
inverter, p5 fell and rose again before p1 rose, so the first transitions were
out of order (note sequencer-run-drive).

Attempt
-------
The Schmitt devices doubled in width (latch cell, scratch copy) would halve
their mismatch, but the extra phase load put code 63 above 1 ns at slow in
sample 4 (1.018 ns), and samples 2 and 3 still failed at the start.

Fix
---
The dnl bench writes the ring phases with the latch cells in place as their
load, and the post takes each code's transition as the mean of p(k) rising and
p(k+4) falling through vdd/2. run is driven through the sequencer's output
stage.
