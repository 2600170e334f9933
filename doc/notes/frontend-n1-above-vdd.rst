Front end: n1 above vdd at the end of a recharge
================================================

What failed
-----------
n1, the output of the thick-oxide inverter after det and the input of the
first thin-oxide inverter, rose above vdd for about a nanosecond at the end
of every recharge. It reached 1.335 V at fast (vdd 1.32 V), 1.247 V at
typical and 1.167 V at slow (vdd 1.08 V) (``signoff sim signoff/kengro.toml
rearm --corner fast``, ``--corner tt`` and ``--corner slow``, earlier sizing,
schematic).

Cause
-----
As the anode falls through the threshold, det rises over about a nanosecond.
The gate-drain and channel charge of the inverter's PMOS pushes n1 up while
that PMOS turns off. At fast the inverter's NMOS turns on before the PMOS is
off, so the excess stays near the PMOS on-resistance times the coupled
current (15 mV). At slow the PMOS carries under 0.1 uA once det passes
0.39 V, and the thick-oxide NMOS reaches 0.1 uA only at 0.69 V, so n1 floats
while det crosses that gap and is lifted by 87 mV.

Fix
---
The inverter's NMOS is replaced by a fixed 2 uA sink (xb1_n, 1.2u / 1u) on the
quench mirror gate, which the MOS capacitor xq_byp holds still through an
avalanche. The sink takes the coupled charge, so n1 rests 25 to 60 mV below
vdd and falls once the PMOS current drops under 2 uA. The transistor count is
unchanged. The rearm testbench now prints n1_margin_mv, vdd minus the peak of
n1, and the row thin_gate_n1 holds it at 0 or more at every corner: 25.5,
41.3 and 18.4 mV at typical, slow and fast (``signoff sim
signoff/kengro.toml rearm --corner tt``, ``slow``, ``fast``, schematic), and at
least 16.4 mV over five mismatch samples at each corner.

Three other changes were tried on the same bench. A 6 fF MIM capacitor on n1
lowered the slow peak only to 1.113 V and doubled the slow hit delay to
1.69 ns. A thick-oxide second inverter moved the problem to its own output,
which reached 1.42 V at fast. A sink biased from the detector mirror was
kicked with that mirror at every avalanche and delayed hit at slow to 2.6 ns.
