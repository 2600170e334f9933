Layout: each q slowed by its complement
=======================================

What failed
-----------
The first drawing of the present ring missed the core_skew row at typical,
with 0.19 LSB against at most 0.15 (``signoff sim signoff/kengro_core.toml
core --corner tt``, extracted layout). After the band between the n and p
inputs was shortened, a copy of that run's deck that also measured every
phase and both stages of every latch read 0.17 LSB. It showed the ring phases
within 0.02 LSB of their eighths of a period, so the skew came from the
latches: q0 rose 0.06 LSB late, and q4 and q7 rose 0.11 and 0.06 LSB earlier
than the other phases. The clocked inverter of latch 4 was 6 ps faster than the
others (178 against 184 to 186 ps).

Cause
-----
Each q ran to the bottom edge on metal 4, 1.8 um from the q of the complement
phase across the stage centre, with nothing between them over 12 um. The
extraction put 0.47 fF between each such pair. A q and its complement switch
in opposite directions at the same time, so each pair slows itself by twice
that coupling. The latch of p0 is slower than the others because of the tap
inverter on tapb0, so q0 falls late and q4 meets less of it.

Fix
---
A vss line of metal 4 runs down every stage centre, as on the stage
boundaries, so each q has vss on both sides and no coupling to another q. In
the same copy of the deck the clocked inverters then agree within 3 ps and the
largest skew is 0.11 LSB, at q4. The remaining offsets come from the tap
inverter on tapb0 and from the Schmitt buffers of latches 4 and 7, whose tapb
couples by 0.05 fF to the tapb of the neighbouring stage's latch.
