Carry bench: stop a whole nanosecond after the carry
====================================================

What failed
-----------
The first carry run at slow read count 129 at strobe, and the stop came 1049 ps after the 128th rise of tap0 instead of a few ps (``signoff sim signoff/kengro.toml carry --corner slow``, schematic).

Cause
-----
The bench fires the stop from an XSPICE flip-flop clocked by tap0 with count 127 as its data. Its clock delay was set, but d_dff also has output rise and fall delays, which default to 1 ns.

Fix
---
Every delay of the flip-flop is set (5 ps clock, 1 ps output). The stop now reaches vdd/2 at the pin 44 to 50 ps after the carry edge, and count 128 is read at every corner.
