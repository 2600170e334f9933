Front end: detector output above vdd
====================================

What failed
-----------
With a 1.2 V inverter on det, det rose to 1.57 V during a photon at 3 V excess
(``signoff sim signoff/kengro.toml rearm --corner tt``, earlier sizing,
schematic). A thin-oxide gate saw 0.37 V more than vdd.

Cause
-----
The anode step of 3 V couples through the gate-drain capacitance of the
detector PMOS onto det. The PMOS turns off during the step, and the 2 uA load
cannot remove the charge, so det is held up until the drain junction to the
n-well starts to conduct. A smaller PMOS with a smaller load lowers the
overshoot only in step with the detection speed, and at 1 V excess the anode
stays above the threshold for only a few nanoseconds.

Fix
---
The first inverter after det is built of thick-oxide devices, so no
thin-oxide gate is connected to det. The detector load was raised to 4 uA to
speed the fall of det. det now peaks at 1.42 V and hit rises 2.51 ns after
the photon at 3 V excess. The Miller coupling of the thick-oxide inverter
still lifts its output n1 to 1.25 V for about a nanosecond at the end of each
recharge. The rearm testbench prints both peaks (det_max_v, n1_max_v).
