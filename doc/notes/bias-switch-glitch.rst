Bias: slow settling after a code step
=====================================

What failed
-----------
With series on/off switches in the DAC weights, a code step took 20 to 27 ns
to settle within 0.1 % of the final current, and the 31 to 32 step kicked the
current read on vbp up by 35 % (bias testbench at typical, schematic).

Cause
-----
A weight that was off had its drain at 0 V. When its switch closed, the drain
charged from vbp, and the drain swing of every switched weight coupled into the
shared reference gate line. The reference diode restores that line with a time
constant of about 5 ns, which set the tail of every step.

Fix
---
Each weight is steered instead of switched. An NMOS switch on the code bit
passes it to vbp and a PMOS switch on the same bit passes it to a dump diode
that sits near the vbp level, so the weight drains move by tens of millivolts
instead of 0.6 V. With the largest interface load this brought the worst
settling from 27.6 to 22.3 ns. A dump diode of w = 1u, which matches the vbp
density at mid code, gave 20.4 ns, and running the vbn diode at 2 Idac gave
18.7 ns (15.4 ns with the ring load). The charge of the NMOS switch gates still
kicks vbp by up to 15 % of the current for about a nanosecond on a step. The
steering costs 7 instances and about 6 uW of dump current at code 32.
