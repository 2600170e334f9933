Front end: slow start from the detector
=======================================

What failed
-----------
In the first channel run at typical, stops that came less than about 2.5 ns after their photon found no start, and code 0 lay 2.7 ns after the photon. The rearm bench read 2.51 ns from photon to hit at 3 V excess and 2.24 ns at 1 V.

Cause
-----
The anode step couples through the detector PMOS onto det and lifts it to about 1.4 V. Only the 4 uA load then pulls det down through the first inverter's threshold, which takes about 2 ns on some 10 fF. A larger static load would cost its current for as long as the SPAD is armed.

Fix
---
A 6 fF MIM capacitor from the anode to the load's mirror gate. The avalanche lifts that gate, the load draws several times its current for about a nanosecond, and det falls at once. The rearm bench now reads 0.56 ns at 3 V excess and 0.95 ns at 1 V at typical (0.83 and 1.13 ns at slow, 0.51 and 0.96 ns at fast), with the anode at 124 fF and re-arm at 29.5 ns. No transistor was added.
