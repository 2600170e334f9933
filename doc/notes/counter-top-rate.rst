Counter: stage 1 misses counts at the top rate
==============================================

What failed
-----------
With the counter bench clocking the counter at 3.0 GHz through a copy of the
core's tap inverter, the two readings of the top-rate bursts were 116 for 136
and 226 for 4 with the overflow, so count_errors_fast was 3 at typical
(``signoff sim signoff/kengro.toml counter --corner tt``, earlier sizing,
schematic). The same deck with its waveforms written out showed every edge
counted by stage 0, and 15 of the 130 falls of c0 in the bursts left c1
unchanged.

Cause
-----
Stage 1 toggles on the falling edge of c0, which at 3.0 GHz is low for one
tap0 period of 333 ps. In that time c1 must rise through two 0.6 um PMOS in
series, and in the following high phase of c0 its first node x1 must fall
through two 0.3 um NMOS in series while y1 is discharged through a 0.3 um
NMOS. c1 rose only to about half of vdd in some periods, x1 stayed high and
the next fall of c0 found stage 1 in the wrong state. The design was at its
edge: a copy of the deck with the time step held to 20 ps counted correctly.

Fix
---
In stage 1 the output PMOS pair is widened to 1.2 um, the x1 pull-down pair
to 0.6 um and the y1 discharge to 0.45 um. Stage 2, which runs at a quarter
of the rate, gets a 0.8 um output PMOS pair. count_errors_fast is now 0 at
3.0 GHz at typical and fast and at 1.3 GHz at slow (``signoff sim
signoff/kengro.toml counter --corner tt --at fclk=3.0e9``, ``--corner fast
--at fclk=3.0e9``, ``--corner slow --at fclk=1.3e9``, schematic). The load on
c0 grows, and the worst carry at typical goes from 1.20 to 1.27 ns. The
counter draws 24.7 uW in 1 GHz bursts at typical, against 22.8 uW before.
