Channel bench: run time of the laser frames
===========================================

What failed
-----------
With the search in the logic and laser stops every 256 ns, the channel bench simulates 3.55 us: six calibration runs of 80 ns, then eleven frames of 256 ns, one for each interval. The first run at typical took 46 min, against the bench's 60 minute limit and the 25 to 30 minutes planned for it (``signoff sim signoff/kengro.toml channel --corner tt``).

Cause
-----
About 2.6 us of the run has the ring and counter held in reset, but ngspice's largest time step defaults to the print step, 50 ps, so those stretches still took 20 points a nanosecond. Fitted against the earlier 1.45 us run, the idle stretches cost about 15 minutes and the 0.9 us of running ring about 31.

Fix
---
The transient allows steps of up to 0.2 ns, and local truncation error still sets the steps while the ring runs. The run at typical took 37.9 min, and every code of its eleven intervals and the six search readings are the same as with 50 ps steps.
