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
mirrors the 3 uA that the bias sources into iquench with a ratio of 1:4.17
(xq_ref 6u / 3u, xq_out 25u / 3u in four fingers), which centres the sink in
its 9 to 15 uA window over the corners and mismatch. A thick-oxide cascode
(xq_cas) with its gate at vdd carries the anode swing and keeps it off the
mirror output. Re-arm at 3 V excess takes about 125 fF x 2.7 V / 12 uA.

Each avalanche lifts the cascode source from 0 V to vdd minus the cascode
gate-source voltage, and xq_out leaves triode. The charge that this moves onto
the mirror gate raises the sink current for some tens of nanoseconds. A
thick-oxide MOS capacitor of 200 um2 (xq_byp) on the mirror gate holds the
sink peak to 14.9 uA at typical and 17.2 uA at the fast process at 0 C, so
the sink stays below the latching current while the SPAD quenches.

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
The anode drives the gate of a thick-oxide PMOS (xd_in, 4u / 0.45u) whose
source is at vdd. While the anode is low the PMOS is on and det is high.
Above the threshold the PMOS turns off and det falls. The threshold is vdd
minus the source-gate voltage of xd_in at the current that loads det when
the next stage trips.

Two elements load det. A high-ohmic poly resistor (xr_det, about 240 kOhm at
typical) draws det / R, and a thick-oxide mirror load (xd_load) idles at
about 0.4 uA. det trips near vdd minus the PMOS threshold, which is small at slow
and large at fast, and rhigh is highest at the wcs corner and cold. The trip
current therefore grows from 0.7 uA at slow to 1.8 uA at typical and 4.1 uA
at fast, which offsets most of the spread of vdd and of the PMOS threshold
over the corners. With a fixed load the three corners spread over 0.44 V of
the 0.5 V window (see the note on the threshold spread).

The anode step couples through xd_in onto det and lifts it to about 1.4 V.
The mirror load is a 1:8 copy of a wide diode (xd_ref, 10u / 0.5u) that takes
the 2 uA from idetect, so it idles near weak inversion. Its gate is fed from
the diode through a second resistor (xr_kick, about 440 kOhm), and a 9.4 fF
MIM capacitor (xc_kick) from the anode lifts that gate alone at an avalanche.
For about a nanosecond the load then draws up to about 100 uA at 3 V
excess, and det falls at once. Without the kick the load took over 2 ns to pull det back from its
overshoot (see the note on detector latency).

A thick-oxide PMOS (xb1_p) with a fixed 2 uA sink (xb1_n, on the quench
mirror gate) turns det into n1, and two 1.2 V inverters follow, so hit is
high while the anode is above the threshold. hit therefore rises on an
avalanche and is also high while the SPAD is gated. No thin-oxide gate is
connected to det. n1 drives thin-oxide gates and must stay within vdd. The
sink takes the charge that xb1_p pushes onto n1 while det rises slowly at the
end of a recharge, so n1 rests 25 to 60 mV below vdd (see the note on n1).

The block contains 21 transistor instances, two rhigh resistors and two MIM
capacitors. The anode carries a 10 fF wire and bond load (cparasitic) beside
the device junctions. While armed, the detector draws 3.5, 5.0 and 8.1 uA
from vdd at slow, typical and fast (DC operating point of the front end and
bias), against 3.8 uA at typical before the threshold was reworked.

Ports
-----

========  ======  ==========================================================
Port      Dir     Function
========  ======  ==========================================================
anode     inout   SPAD anode, 0 V armed, vddh gated
arm       in      1.2 V logic, 1 arms the SPAD, 0 holds the anode at vddh
hit       out     1.2 V, high while the anode is above the detector threshold
iquench   in      3 uA from the bias, ends in the quench mirror diode
idetect   in      2 uA from the bias, ends in the detector diode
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
xq_out (hv nmos)         25u / 3u, 4 fingers          1:4.17 of xq_ref, sink centred in 9 to 15 uA
xq_cas (hv nmos)         4u / 0.45u                   output resistance, small drain on the anode
xq_sw (lv nmos)          1u / 0.13u                   a few mV in series with 12 uA
xq_byp (hv nmos)         20u / 10u                    holds the mirror gate through an avalanche
xgate (hv pmos)          0.5u / 0.45u                 small drain on the anode
xup_n1, xup_n2 (hv)      2u / 0.45u                   1.2 V gate drive overcomes the pull-up
xup_p1, xup_p2 (hv)      0.3u / 1u                    weak cross-coupled pull-up
xd_in (hv pmos)          4u / 0.45u                   centres the threshold window
xd_ref (hv nmos)         10u / 0.5u, 2 fingers        wide diode, load idles near weak inversion
xd_load (hv nmos)        1.25u / 0.5u                 0.4 uA idle, about 100 uA when kicked
xr_det (rhigh)           0.5u x 80u                   trip current that tracks the corner
xr_kick (rhigh)          0.5u x 150u                  keeps the kick off the diode
xc_kick (MIM)            2.5u x 2.5u                  9.4 fF from the anode to the load gate
xb1_p (hv pmos)          1u / 0.45u                   thick gate takes det above vdd
xb1_n (hv nmos)          1.2u / 1u                    2 uA sink, holds n1 within vdd
xb2, xb3 (lv inverters)  0.5u, 1u / 0.13u             edge into a standard-cell clock input
=======================  ===========================  ==========================================

Testbench
---------
The rearm testbench holds the front end, the kengro_bias block (10 uA into
iref from the testbench, code 32 through 2 kOhm from real edges) and the bench
SPAD model. iquench and idetect carry the 8 fF wires of the channel. arm is
driven through an inverter with 80 ps edges, and hit is loaded with 1.5 fF
and an inverter. The SPAD model has a 100 fF junction, 1 kOhm series
resistance, 12 V breakdown and a 20 uA latching current. A rising edge on its
trig input fires an avalanche if the reverse voltage is above breakdown, and
the avalanche stops once its current falls below the latching current. A sink
above 20 uA therefore keeps it latched.

The testbench ungates the SPAD at 50 ns, fires one photon near 150 ns at a
seeded time, and from 350 ns ramps a bench current of 10 to 14 uA into the
anode for the threshold. It then repeats the photon with the cathode at 13 V
(1 V excess). The threshold is the anode voltage at which hit rises on this
slow ramp, not on the avalanche edge. The anode moves at 6 to 8 mV/ns there,
so the reading still contains some detector delay, and a DC sweep of the
anode puts the static threshold 20 to 25 mV lower (0.364, 0.519 and 0.688 V at
slow, typical and fast).

The quench current is the mean drain current of xq_out while the anode falls
from 90 % to 10 % of the excess bias. The anode capacitance is that current
times the fall time over the voltage step. n1_margin_mv is the corner's vdd
minus the highest value of n1 over the whole run.

Results
-------
Runs: ``signoff sim signoff/kengro.toml rearm --corner tt``, ``--corner
slow`` and ``--corner fast``, schematic, at the rows' 3 V excess bias (seed 1).
The slow corner is ss, 1.08 V, 3.0 V, 0 C and the fast corner ff, 1.32 V,
3.6 V, 85 C.

=========================  =========  =========  =========  ============================
Figure                     Typical    Slow       Fast       Note
=========================  =========  =========  =========  ============================
rearm_ns                   28.3 ns    31.5 ns    26.5 ns    row rearm, at most 50
iquench_ua                 11.97 uA   10.67 uA   12.86 uA   mean on the recharge slope
sink_peak_ua               14.9 uA    12.1 uA    16.7 uA    below the 20 uA latching
anode_ff                   124.4 fF   123.8 fF   125.8 fF   anode total, budget 125
threshold_v                0.542 V    0.384 V    0.713 V    row detector_threshold
ramp_mv_per_ns             6.5        5.8        7.6        anode slope at the threshold
peak_v                     2.98 V     2.98 V     2.97 V     anode peak at 3 V excess
hit_delay_ns               0.50 ns    0.96 ns    0.40 ns    photon to hit at 3 V excess
hit_1v                     1          1          1          hit fires at 1 V excess
peak_1v_v                  0.979 V    0.979 V    0.978 V    anode peak at 1 V excess
hit_delay_1v_ns            0.80 ns    1.21 ns    0.78 ns    photon to hit at 1 V excess
det_max_v                  1.37 V     1.22 V     1.49 V     det lifted by the anode step
n1_max_v                   1.175 V    1.039 V    1.302 V
n1_margin_mv               25.5 mV    41.3 mV    18.4 mV    row thin_gate_n1, at least 0
ungate_ns                  41.9 ns    42.4 ns    42.5 ns    arm rising to the anode at 10 %
=========================  =========  =========  =========  ============================

Mismatch
~~~~~~~~
Five mismatch samples at each corner (``signoff sim signoff/kengro.toml rearm
--corner tt --samples 5 --at vex=3.0``, and the same at slow and fast). Each
sample met every row, and hit fired at 1 V excess in every sample.

=================  ===================  ===================  ===================
Figure             Typical              Slow                 Fast
=================  ===================  ===================  ===================
rearm_ns           28.8 to 31.1         31.8 to 34.7         26.9 to 29.0
iquench_ua         10.81 to 11.77       9.61 to 10.49        11.73 to 12.67
sink_peak_ua       13.5 to 14.8         10.9 to 12.0         15.2 to 16.5
threshold_v        0.535 to 0.549       0.378 to 0.391       0.706 to 0.721
n1_margin_mv       22.3 to 25.3         35.9 to 41.1         16.4 to 18.4
hit_delay_1v_ns    0.78 to 0.80         1.17 to 1.22         0.77 to 0.78
=================  ===================  ===================  ===================

At the fast process and 0 C, where the sink kick is largest, five samples
gave a sink peak of 15.3 to 17.0 uA (``signoff sim signoff/kengro.toml rearm
--corner fast --samples 5 --at vex=3.0 --at temp=0``).

Crossings
~~~~~~~~~
Each run below is ``signoff sim signoff/kengro.toml rearm --corner C --at
vex=3.0 --at X`` with the corner and crossing listed. Every row was met.

===============  ========  ============  =========  ===========  ============
Corner, at       rearm_ns  iquench_ua    sink_peak  threshold_v  n1_margin_mv
===============  ========  ============  =========  ===========  ============
tt, vdd=1.08     29.8      11.29         13.4       0.442        31.1
tt, vdd=1.32     27.1      12.54         16.2       0.644        22.0
slow, vdd=1.32   28.0      12.14         15.4       0.582        26.6
slow, temp=85    30.5      11.03         12.1       0.452        33.0
fast, vdd=1.08   28.5      11.87         14.4       0.513        24.1
fast, temp=0     26.4      12.89         17.2       0.662        20.6
===============  ========  ============  =========  ===========  ============

A DC sweep of the anode at those supply and temperature crossings of every
process gave static thresholds between 0.365 V (ss, 1.08 V, 0 C) and 0.689 V
(ff, 1.32 V, 85 C), so the slow and fast corners bound the window.

Not run
-------
Power was not measured on this testbench; the armed current above comes from
a DC operating point. The layout is not drawn, so every figure is from the
schematic. The opposite-passive crossings (fast transistors with wcs
passives, slow transistors with bcs passives) were not run. rhigh sets the
threshold's corner tracking, so the front end is the block most exposed to
them.

After arm rises the anode needs the ungate time (41.9 ns at typical) before
the SPAD is armed. A photon in that wait finds hit already high and starts
nothing.
