Sequencer: start latch too slow for the hit window at slow
==========================================================

What failed
-----------
At the slow corner no photon started a conversion. In the channel run every stop after calibration strobed with valid low, and the modes bench stopped at its first check because the armed photon at 54 ns did not start the ring (``signoff sim signoff/kengro.toml modes --corner slow``, schematic).

Cause
-----
A scratch transient of the modes bench at slow (1.08 V, 0 C) showed the set stack pulling startb to 0.25 V inside the hit window, but started reached only 0.10 V before the window closed and then settled near 0.43 V with startb near 0.55 V, below the trip of either inverter. The forward PMOS of the start latch was 0.3 um wide and 0.4 um long, so that the reset devices would win, and at slow it could not lift started in time. The window itself was 464 ps from the hit edge, and started crossed vdd/2 5 ps after it had closed.

Fix
---
The forward PMOS is 0.6 um at minimum length, which still loses clearly to the 1 um reset devices, and the three window inverters have l = 0.8 um, which widens the window to 0.89 ns at slow. started now crosses vdd/2 483 ps after the hit edge, 403 ps before the window closes. With the feedback PMOS shortened to 0.2 um for the dead time (see the note on the dead time) the margin is 340 ps. Either change alone left 139 ps (window only) or none. The modes bench now reads false_starts, lost_conversions and cal_stop_errors 0 at slow, and the channel bench at slow converts all eleven photons after calibration (``signoff sim signoff/kengro.toml channel --corner slow``).
