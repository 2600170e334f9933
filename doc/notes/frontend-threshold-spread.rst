Front end: detector threshold below its window at slow
======================================================

What failed
-----------
The detector tripped at 0.251 V at slow, below the 0.3 to 0.8 V window of the
budget, against 0.456 V at typical and 0.692 V at fast (``signoff sim
signoff/kengro.toml rearm --corner slow``, ``tt``, ``fast``, earlier sizing,
schematic).

Cause
-----
The threshold is vdd minus the source-gate voltage of the thick-oxide PMOS
xd_in at its load current. vdd moves by 0.24 V between the slow and fast
corners, and the PMOS threshold, high at ss and 0 C and low at ff and 85 C,
adds about 0.2 V in the same direction, so the three corners spread over
0.44 V of the 0.5 V window. With a fixed load current a wider or narrower
PMOS only moves all corners together: widths of 3, 6, 12 and 24 um gave
spreads of 0.43 to 0.46 V in DC sweeps of the front end and bias.

Fix
---
The load current at the trip point now grows from slow to fast. A high-ohmic
poly resistor (xr_det, rhigh, about 240 kOhm at typical) loads det beside the
mirror load. det trips near vdd minus the PMOS threshold, which is small at
slow and large at fast, and rhigh is 25 % high at the wcs corner and falls by
0.23 % per kelvin, so the trip current grows from 0.7 uA at slow to 4.1 uA at
fast. The mirror load now idles at about 0.4 uA, and xd_in is widened to
4 um to centre the window.

The lower mirror current would have lost the kick that makes det fall within
a nanosecond of an avalanche: with the old diode a 0.5u / 1u load gave a hit
delay of 3.8 ns at slow. The diode is therefore widened to 10u / 0.5u, so the
load idles near weak inversion, and its gate is fed through a second
resistor (xr_kick, about 440 kOhm), so the kick capacitor (now 9.4 fF) lifts
only the load gate and not the diode. No transistor is added.

The threshold now reads 0.384, 0.542 and 0.713 V at slow, typical and fast,
and 0.378 to 0.721 V over five mismatch samples at each corner, 0.442 to
0.662 V at the crossings of 1.08 and 1.32 V and 0 and 85 C that were run.
hit rises 0.96, 0.50 and 0.40 ns after the photon at 3 V excess and 1.21,
0.80 and 0.78 ns at 1 V excess (``signoff sim signoff/kengro.toml rearm
--corner slow``, ``tt``, ``fast``, and the same with ``--samples 5 --at
vex=3.0``, schematic). The static current through xd_in while armed is
3.5, 5.0 and 8.1 uA at slow, typical and fast, against 3.8 uA before.
