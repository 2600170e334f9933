Agreement bench: ring period against the time-step control
===========================================================

What failed
-----------
To shorten the agreement bench, its deck was run with ``.option xtrtol=7``,
which keeps ngspice's usual truncation tolerance of 7 although the logic's
bridges are XSPICE devices (ngspice otherwise sets trtol to 1 for them). The
first 330 ns took 298 s instead of 700 s, but the readings of the first two
search steps at typical fell from 742 and 653 to 739 and 650, three codes
lower, where model and transistors must agree within one code (scratch runs
of the bench deck to 330 ns, tt, extracted core).

Cause
-----
With a truncation tolerance of 7 and steps of up to 0.2 ns, ngspice takes
steps long enough to lengthen the ring period. Scratch runs of the bias and
the extracted core at code 16 at typical, as in the tuning bench, gave these
periods over 20 periods of a 40 ns run:

=====================================  ===========  ======
Time-step control                      Period (ns)  Error
=====================================  ===========  ======
steps of at most 10 ps, trtol 7        0.97985      ref.
steps of at most 0.2 ns, trtol 1       0.98032      +0.05%
steps of at most 0.2 ns, trtol 2       0.98148      +0.17%
steps of at most 20 ps, trtol 7        0.98207      +0.23%
steps of at most 0.2 ns, trtol 7       0.98404      +0.43%
=====================================  ===========  ======

One code of a 640 reading is 0.16%. The model's characterisation takes steps
of at most 10 ps, so a looser transistor run differs from it by the error of
its own step control alone.

Fix
---
The deck keeps trtol = 1, which ngspice sets for the XSPICE devices, and steps
of up to 0.2 ns, which agree with the 10 ps steps within 0.05%. The KLU solver
gave no gain on this circuit (345 s against 298 s for the same 330 ns). The run
time of the bench at each corner is in the agreement page.
