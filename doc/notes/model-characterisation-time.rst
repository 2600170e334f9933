Model bench: time of the period table
=====================================

What failed
-----------
The first codes deck of the model bench ran one transient of about 9 ns for
each of the 64 DAC codes, as the tuning bench does for its ten codes. On the
extracted core at typical each code took about 20 s (1.2 s for the operating
point, the rest for the ring's start at about 1.7 s a nanosecond), so the
table alone would take 21 min of the bench's run at one corner (scratch run
of ``benches/model_codes.sp`` at tt, extracted core).

Cause
-----
The ring's first nanoseconds are the most expensive part of a transient, and
every code needs them. A 10 ps step cannot be relaxed, because the period
itself moves with the step (note model-time-step).

Fix
---
A deck of the bias alone (``benches/model_bias.sp``) solves the operating
point at all 64 codes in about 2 s, which gives vbn for each, and the codes
deck runs the ring at codes 0, 8, 16 ... 56 and 63 only. The ring frequency
is interpolated against vbn with a natural cubic spline, because both bias
lines follow the one DAC current. Seven codes between the knots (4, 12, 20,
36, 44, 52, 60), simulated directly with the same deck at typical, lie within
0.003% of the spline, against the 0.16% that one code of an 80 ns reading
stands for. The codes deck takes about 3 min at typical.
