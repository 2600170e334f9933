Model bench: the ring period follows the time step
==================================================

What failed
-----------
The period of the drawn ring at code 16, typical, read from the third to the
eighth rise of p0, depends on the transient's step: 978.45 ps with a 5 ps
step, 979.40 ps with 10 ps, 982.61 ps with 25 ps, and 983.42 ps with a 50 ps
step and 0.2 ns largest step, the setting of the channel bench (scratch runs
of the model's codes deck on the extracted core).

Cause
-----
With gear integration and reltol = 1e-4 the truncation error does not hold
the step to what the ring's 50 ps edges need, so each edge comes a little
late, and more so with a longer step.

Status
------
Every deck of the model bench runs with a 10 ps step, as the tuning and dnl
benches do, about 0.2% above the extrapolated period. An 80 ns calibration
reading on a deck with the channel bench's steps reads about 0.4% (2.6 codes)
lower at the same code, so a comparison of the model with the channel's
transistors carries that offset unless both use the same step.
