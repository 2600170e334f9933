Front end
=========

The front end holds the anode of the stacked SPAD. Its cathode is biased off
chip at breakdown plus the excess bias, so the SPAD is armed while the anode
sits at 0 V and gated while the anode is held at vddh. The block quenches the
avalanche passively with a current sink, gates the SPAD with a thick-oxide
switch to vddh, and turns an anode rise into the 1.2 V signal hit.

Circuit
-------

Quench
~~~~~~
An avalanche lifts the anode to about 20 mV below the excess bias, where the
SPAD current falls below its 20 uA latching current and the avalanche stops.
A thick-oxide current sink of 12 uA then pulls the anode back to 0 V. The sink
mirrors the 3 uA that the bias sources into iquench with a ratio of 1:4
(xq_ref and xq_out, l = 3u). A thick-oxide cascode (xq_cas) with its gate at
vdd carries the anode swing and keeps it off the mirror output. Re-arm at 3 V
excess takes about 125 fF x 2.7 V / 12 uA.

Each avalanche lifts the cascode source from 0 V to vdd minus the cascode
gate-source voltage, and xq_out leaves triode. The charge that this moves onto
the mirror gate raises the sink current for some tens of nanoseconds. A
thick-oxide MOS capacitor of 200 um2 (xq_byp) on the mirror gate holds the
sink peak to 14.4 uA at typical, so the sink stays below the latching current
while the SPAD quenches.

Gating
~~~~~~
arm is 1.2 V logic. A cross-coupled up-shifter (xup_n1, xup_n2, xup_p1,
xup_p2) turns it into the gate signal of a thick-oxide PMOS switch (xgate)
from vddh to the anode. With arm low the switch holds the anode at vddh, so
the reverse voltage is breakdown plus the excess bias minus vddh, below
breakdown while vddh exceeds the excess bias. With arm high the switch is off
and the sink discharges the anode from vddh. An LV NMOS switch (xq_sw) in the
source of the sink is driven by arm, so no current flows from vddh through
the sink while the SPAD is gated. The mirror gate stays biased while gated,
so the sink is at full current as soon as arm rises.

Detection
~~~~~~~~~
The anode drives the gate of a thick-oxide PMOS (xd_in) whose source is at
vdd. Its drain det is loaded by a 4 uA thick-oxide NMOS current source,
mirrored 1:2 from the 2 uA that the bias sources into idetect. While the
anode is low the PMOS is on and det is high. Above the threshold (vdd minus
the PMOS threshold voltage, near 0.45 V) the PMOS turns off and det falls. An
inverter of thick-oxide devices and two 1.2 V inverters follow, so hit is high
while the anode is above the threshold. hit therefore rises on an avalanche
and is also high while the SPAD is gated.

The anode step couples through xd_in onto det and lifts det up to about
1.4 V. The first inverter therefore has thick-oxide gates, and no thin-oxide
gate is connected to det. A 6 fF MIM capacitor (xc_kick) from the anode to the
load's mirror gate lifts that gate on an avalanche, so for about a nanosecond
the load draws several times its 4 uA and det falls in well under a
nanosecond. Without it the 4 uA alone took over 2 ns to pull det back from
its overshoot (see the note on detector latency).

The block contains 21 transistor instances. The anode carries a 10 fF wire and
bond load (cparasitic) beside the device junctions.

Ports
-----

========  ======  ==========================================================
Port      Dir     Function
========  ======  ==========================================================
anode     inout   SPAD anode, 0 V armed, vddh gated
arm       in      1.2 V logic, 1 arms the SPAD, 0 holds the anode at vddh
hit       out     1.2 V, high while the anode is above the detector threshold
iquench   in      3 uA from the bias, ends in the quench mirror diode
idetect   in      2 uA from the bias, ends in the detector load diode
vdd       supply  1.2 V core
vddh      supply  3.3 V front end
vss       supply  ground
========  ======  ==========================================================

Sizes
-----

=======================  ===========================  ==========================================
Device                   Size (w / l)                 Reason
=======================  ===========================  ==========================================
xq_ref (hv nmos)         6u / 3u                      mirror diode near 0.75 V, matching
xq_out (hv nmos)         24u / 3u, 4 fingers          1:4 of xq_ref, same finger width
xq_cas (hv nmos)         4u / 0.45u                   output resistance, small drain on the anode
xq_sw (lv nmos)          1u / 0.13u                   a few mV in series with 12 uA
xq_byp (hv nmos)         20u / 10u                    holds the mirror gate through an avalanche
xgate (hv pmos)          0.5u / 0.45u                 small drain on the anode
xup_n1, xup_n2 (hv)      2u / 0.45u                   1.2 V gate drive overcomes the pull-up
xup_p1, xup_p2 (hv)      0.3u / 1u                    weak cross-coupled pull-up
xd_in (hv pmos)          3u / 0.45u                   threshold near 0.45 V with the 4 uA load
xd_ref, xd_load (hv)     2u / 1u, 4u / 1u             1:2 detector load mirror
xb1 (hv inverter)        1u and 0.5u / 0.45u          thick gates on det
xb2, xb3 (lv inverters)  0.5u, 1u / 0.13u             edge into a standard-cell clock input
=======================  ===========================  ==========================================

Testbench
---------
The rearm testbench holds the front end, the kengro_bias block (10 uA into
iref from the testbench, code 32 through 2 kOhm from real edges) and the bench
SPAD model. arm is driven through an inverter with 80 ps edges, and hit is
loaded with 1.5 fF and an inverter. The SPAD model has a 100 fF junction,
1 kOhm series resistance, 12 V breakdown and a 20 uA latching current. A
rising edge on its trig input fires an avalanche if the reverse voltage is
above breakdown, and the avalanche stops once its current falls below the
latching current. A sink above 20 uA therefore keeps it latched.

The testbench ungates the SPAD at 50 ns, fires one photon near 150 ns at a
seeded time, and from 350 ns ramps a bench current of 10 to 14 uA into the
anode for the threshold. It then repeats the photon with the cathode at 13 V
(1 V excess). The threshold is the anode voltage at which hit rises on this
slow ramp, not on the avalanche edge. The anode moves at 5.6 mV/ns there, so
the reading still contains some detector delay. An earlier version of this
testbench with a ramp of 22 mV/ns read 0.512 V, and a linear extrapolation
puts the static threshold roughly 20 mV below the figure.

The quench current is the mean drain current of xq_out while the anode falls
from 90 % to 10 % of the excess bias. The anode capacitance is that current
times the fall time over the voltage step.

Results at typical
------------------
Run: ``signoff sim signoff/kengro.toml rearm --corner tt``, schematic, at
the row's 3 V excess bias (tt, 1.2 V, 3.3 V, 27 C, seed 1).

=========================  ==========  ==========================================
Figure                     Value       Note
=========================  ==========  ==========================================
rearm_ns                   29.5 ns     photon to anode at 10 % of excess, limit 50
iquench_ua                 11.5 uA     mean on the recharge slope
sink_peak_ua               14.4 uA     highest sink current after the photon
anode_ff                   124 fF      anode total, SPAD included, budget 125
threshold_v                0.456 V     slow ramp, budget 0.3 to 0.8
ramp_mv_per_ns             5.5 mV/ns   anode slope at the threshold
peak_v                     2.98 V      anode peak at 3 V excess
hit_delay_ns               0.56 ns     photon to hit at 3 V excess
hit_1v                     1           hit fires at 1 V excess
det_max_v                  1.44 V      det lifted by the anode step
n1_max_v                   1.25 V      n1, gate of the first thin-oxide inverter
peak_1v_v                  0.973 V     anode peak at 1 V excess
hit_delay_1v_ns            0.95 ns     photon to hit at 1 V excess
ungate_ns                  42.0 ns     arm rising to anode at 10 % of excess
=========================  ==========  ==========================================

Not run
-------
The table is for the typical corner. The same bench at the slow and fast
corners (``--corner slow`` and ``--corner fast``) met the re-arm row (33.0 and
27.7 ns) with hit at 1 V excess, but read a threshold of 0.25 V at slow, below
the 0.3 V of the budget, and lifted n1 to 1.33 V at fast. Those corners and
the mismatch samples are open. Power was not measured on this testbench.

After arm rises the anode needs the ungate time (42.0 ns at typical) before
the SPAD is armed. A photon in that wait finds hit already high and starts
nothing.

During the slow rise of det at the end of a recharge, the Miller coupling of
the thick-oxide inverter lifts its output n1 to 1.25 V, about 50 mV above vdd, for
about a nanosecond. n1 drives the thin-oxide gates of the second inverter.
