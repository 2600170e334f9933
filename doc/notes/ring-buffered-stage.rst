Ring: starved stage with a buffer
=================================

What failed
-----------
A stage made of a starved inverter driving a small node and a buffer inverter
driving the phase was tried, so that the starved node would slew rail to rail
at I/C and the starved part would follow vdd. With 0.3 and 0.6 um starved inputs
and 0.6 and 1.2 um buffers, the period with the tails fully on was 1.035 ns at
typical and 1.68 ns at ss, 1.08 V and 0 C, against 0.40 and 0.65 ns allowed
(scratch decks with ideal current biasing and the latch cells as load,
schematic).

Cause
-----
Every stage then holds two gate delays, so the floor is twice that of a single
inverter stage at the same load. The buffer also sees the slow starved ramp at
its input, which adds its own slope-dependent delay to the fixed part of the
period.

Fix
---
The ring keeps one starved inverter a half stage and meets the floor with
strong input pairs and short tails and switches.
