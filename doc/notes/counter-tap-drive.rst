Counter: the slow corner cannot count at 3.0 GHz
================================================

What failed
-----------
At the slow corner the counter bench read count_errors_fast = 3 at 3.0 GHz,
with c0 held low through the whole burst (c0_high_v 0.002 V), and 3 at
1.6 GHz (``signoff sim signoff/kengro.toml counter --corner slow --at
fclk=3.0e9`` and ``--at fclk=1.6e9``, schematic). At typical it read 3 at
3.3 GHz with c0 swinging only between 0.05 and 0.27 V (``--corner tt --at
fclk=3.3e9``).

Cause
-----
tap0 comes from the core's tap inverter (0.3u and 0.15u), which drives the 3 fF
wire and stage 0's clock input, four devices with 3.2 um of gate. At the slow
corner its edges take a large part of a 333 ps period, so the clock never
reaches the levels at which stage 0 evaluates. In scratch decks with a clock
source of 2u and 1u in place of the tap inverter, the counter counted at
3.6 GHz at typical, and its earlier sizing at 2.5 GHz at slow. With a tap
inverter of 0.6u and 0.3u the earlier sizing counted at 2.0 GHz at slow and
3.3 GHz at typical, and the present one swings c0 fully at 3.0 GHz at
typical. A clock buffer inside the counter would add
transistors to a channel already at its budget of 350, and an inverting one
makes stage 0 a negative-edge stage whose output rises through two PMOS in
half a period, which failed at 3.6 GHz at typical.

The earlier counter bench drove clk from an inverter of 0.6u and 0.3u, twice
the core's tap inverter, and left out the 3 fF wire, so it overstated the drive
of tap0.

Fix
---
The bench now drives clk through an inverter of the core's tap size and the
wire. The ring's period at code 63 is at most 0.95 ns at the slowest crossing,
near 1.1 GHz at the slow corner, so the slow corner counts at 1.3 GHz, 1.2
times that, in the row fast_count_slow, and typical and fast count at 3.0 GHz
in fast_count. The counter is not changed for this. A tap inverter of 0.6u and
0.3u in the core, with the dummy gate loads on the other seven phases doubled
to match, would give margin at typical and at slow. The 1.3 GHz must follow
the ring's code-63 period at slow once the ring is final; the counter fails
there at 1.6 GHz.
