Ring: tuning range of the first cut
===================================

What failed
-----------
No DAC code of the first cut gave a 1 ns period at the slow or fast corner.
Before the redesign its bias and core were swept at codes 0, 32 and 63, and
with the tails fully on (vbn at vdd, vbp at 0), at the twelve crossings of
process, 1.08 and 1.32 V, and 0 and 85 C. The deck held kengro_bias and
kengro_core of the first cut, drove the code pins through inverters and read
the period of p0 over rises 5 to 9 in a 16 ns window (a scratch deck, not
committed; schematic).

==========  ======  ======  ======  =====  ======  =====
Crossing    code 0  code 32 code 63 floor  a       b
==========  ======  ======  ======  =====  ======  =====
tt 1.08 0   1.341   1.160   1.066   0.766  0.643   5.22
tt 1.08 85  1.244   1.101   1.026   0.766  0.691   4.14
tt 1.32 0   1.172   0.945   0.828   0.494  0.297   6.55
tt 1.32 85  1.083   0.898   0.802   0.519  0.369   5.34
ss 1.08 0   --      1.414   1.315   0.988  0.907   5.07
ss 1.08 85  1.508   1.356   1.276   0.989  0.918   4.42
ss 1.32 0   1.315   1.081   0.956   0.604  0.404   6.81
ss 1.32 85  1.229   1.038   0.938   0.639  0.489   5.53
ff 1.08 0   1.128   0.959   0.870   0.592  0.473   4.91
ff 1.08 85  1.041   0.906   0.834   0.595  0.516   3.93
ff 1.32 0   1.061   0.831   0.718   0.399  0.186   6.53
ff 1.32 85  0.969   0.784   0.690   0.419  0.260   5.31
==========  ======  ======  ======  =====  ======  =====

Periods and a are in ns, b in ns uA, from a least-squares fit of the period
to a + b/Idac over the three codes (Idac = 7.5, 10 and 12.4 uA). At ss, 1.08 V
and 0 C code 0 gave no fourth rise inside the window.

Cause
-----
The fixed part a is 0.2 to 0.9 ns, as large as the whole starved part b/Idac,
and it follows process and supply: the input devices (0.5 and 1 um) could not
carry the tails' 7.2 Idac at mid-swing, so the tails rarely limited the slew.
The floor, 0.99 ns at ss and 1.08 V, is above the period that code 63 must
reach.

Fix
---
The redesign (ring reference page) makes the inputs strong against the tail
current at 1.08 V and ss, takes the run switch and the tail to the minimum
length, and sets the DAC range from the spread of a and b over the crossings.
The notes ring-common-mode-latch, ring-buffered-stage, bias-narrow-width,
bias-pmos-drain-voltage, bias-dac-matching and ring-start-kick record the steps
that did not work on the way.
