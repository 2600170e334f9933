Bias: DAC currents high by a quarter
====================================

What failed
-----------
With thin-oxide mirror units (w = 0.5u, l = 1u, 64 in the reference diode)
the code 31 starving current read 13.5 uA on vbn against 9.9 uA, and the
front-end outputs 4.1 and 2.8 uA against 3 and 2 uA (dc operating point in
the bias testbench at typical, schematic).

Cause
-----
At 156 nA a unit the thin-oxide diode sat in weak inversion at 0.25 V, while
the DAC drains sat near 0.6 V. Drain-induced barrier lowering acts
exponentially in weak inversion, and a single pair of these units copied 27 %
high at 0.6 V. Longer or narrower thin-oxide units still copied 7 to 14 % high.

Fix
---
The mirror units are thick-oxide NMOS (w = 0.3u, l = 2u). Their diode sits at
0.70 V, close to the DAC drains, and a unit copies within 2 % between 0.6 and
0.7 V of drain voltage.
