Bias: long settling tail after a code step
==========================================

What failed
-----------
After the DAC redesign a code step settled to 0.1% of the final tail current in
31 ns at typical and fast and 49 ns at slow, against one reference period
(20 ns). The 63% time at slow was 9.9 ns (bias bench at each corner, settle_ns
and tau_ns, schematic).

Cause
-----
The DAC units are long (w = 0.5u, l = 10u) so that they match to about 2% (note
bias-dac-matching), and the 182 units on the reference gate line put about
15 pF on it, which the 10 uA reference diode holds with a time constant of
tens of nanoseconds. When a weight is steered between the DAC node and the dump
diode, its drain moves by tens of millivolts, and its overlap capacitance
couples that onto the line. The line then drifts back slowly and carries the
tail current with it by a few tenths of a percent.

Attempts
--------
1. Units of l = 4u (6 pF on the line): the 63% time at slow fell from 9.9 to
   5.6 ns, but the settling to 0.1% stayed at 48.9 ns (bias bench at slow).
2. The PMOS reference and its cascode doubled in width and current, so that
   vbp moves faster: no change at slow, 49.0 ns (bias bench at slow).
3. With the reference gate line held by a 1 nF capacitor in a scratch copy of
   the bias bench, the NMOS tail settled in 13 ns and the PMOS tail in 26 ns at
   slow. The line is the long tail; the PMOS path alone is also over 20 ns at
   code 0 at slow.

Status
------
The units stay at l = 10u for their matching. Holding the off weights at the
DAC node's voltage, so that steering moves no drain, and a faster PMOS
reference are the remaining means; neither is built. The row bias_settling
stays open in the pending list. What the search sees is a residual of the
trial step that decays during its four-period reading; the channel bench's
lsb and calibration rows at each corner carry that effect.
