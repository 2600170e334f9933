Sequencer: edge window of one inverter
======================================

What failed
-----------
To save four transistors the hit and stop windows were tried with one inverter of long channel (l = 2 um) in place of three. The start latch then never set: started rose only to 0.13 V during the window (scratch transient of the sequencer alone, typical).

Cause
-----
A single slow inverter gives a ramp, not a step, so the window device in the set stack loses its drive from the start of the window. The effective window was about 0.1 ns, too short for the five-high stack to flip the latch.

Fix
---
The three-inverter windows stay (0.35 ns, a sharp end). The transistor budget was met elsewhere (see the note on the transistor budget).
