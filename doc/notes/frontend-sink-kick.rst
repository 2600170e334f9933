Front end: quench sink kicked above the latching current
========================================================

What failed
-----------
With the 1:4 mirror output (24u / 3u) connected straight to the anode, the
anode stayed within 30 mV of the excess bias for about 4.7 ns after a photon
at 3 V excess, and rearm_ns read 33.2 ns (``signoff sim signoff/kengro.toml
rearm --corner tt``, earlier sizing, schematic). The SPAD stayed latched
because the sink drew more than its 20 uA latching current. With a
thick-oxide cascode added (gate at vdd), the SPAD quenched in 0.7 ns, but
the sink still peaked at 18.9 uA while its mirror gate rose from 0.755 V to
0.820 V.

Cause
-----
The anode step of 3 V couples onto the mirror gate through xq_out. With the
cascode in place, the cascode source still rises by about half a volt on
every avalanche, and xq_out leaves triode. The channel and overlap charge
that moves onto the gate raises the gate voltage, and the gate recovers only
through the 3 uA diode over some tens of nanoseconds.

Fix
---
The cascode stays, and a thick-oxide MOS capacitor of 200 um2 (xq_byp) holds
the mirror gate. The same run gives a sink peak of 14.4 uA and rearm_ns of
27.8 ns. A capacitor of 100 um2 gave 15.1 uA. A 1:4 mirror of a ninth of
the area (2u / 1u and 8u / 1u) gave 15.1 uA as well, but only 9.4 uA on the
recharge slope. Its current sigma, estimated from the kit's threshold mismatch
of 7 mV um, is about 11 %, too wide for 9 to 15 uA. The sink
peak is printed by the rearm testbench (sink_peak_ua) and must stay below
20 uA at the fast corner, which has not been run yet.
