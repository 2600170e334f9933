Counter bench: carries in flight read as errors
===============================================

What failed
-----------
The first counter bench sampled the count 0.85 ns after every clock edge at 1 GHz and found 8 errors (counts 64, 96 and so on), and 3 at 1.9 GHz.

Cause
-----
A ripple counter's upper bits settle only after the carry has passed every stage (1.2 ns for the 127 to 128 carry at typical), longer than a clock period. No edge was lost or added. In the channel the count is read only once the ring has frozen, 3.8 ns after the stop.

Fix
---
The bench clocks the counter in bursts of 16 edges with 4 ns pauses and reads the count 3 ns after the last edge of every burst, and reads the 1.9 GHz burst 3 ns after its last edge. The counter itself was not changed for this.
