Bias: dac steps under mismatch
==============================

What failed
-----------
With the DAC units as thick-oxide NMOS of w = 0.3u and l = 2u at 156 nA, five
mismatch samples at typical gave tail-current steps of -0.22% to 2.71% between
adjacent codes, one of them negative at the 31 to 32 carry (a scratch dc sweep
of kengro_bias over the 64 codes with a replica tail, seeds 1 to 5, schematic).

Cause
-----
At 156 nA a unit of 0.6 um2 works in weak inversion, where its current follows
a threshold difference at about 27 per volt, so one unit varies by about 27%.
Summed over 31 units the error at the carry was larger than the step itself.

Fix
---
The reference, the base and the weights use thin-oxide units of w = 0.5u and
l = 10u, 5 um2 in moderate inversion, which match to about 2%. The same five
samples gave steps of 0.53% to 1.78%, all positive, and the tuning bench reads
the frequency steps over five samples at typical (row tuning_step_mismatch).
