Bias
====

The bias block turns the 10 uA bench reference into the two ring bias voltages
and the two fixed front-end currents. The starving current is

    Idac = 10 uA x (96 + code) / 128

so code 0 gives 0.75, code 32 gives 1.00 and code 63 gives 1.242 of nominal, in
steps of 0.78 %. vbn is the gate voltage of an NMOS diode of l = 0.3u at Idac
per 1 um of width, and vbp that of a PMOS diode of l = 0.3u at Idac per 2 um.

Circuit
-------
The reference current ends in a diode of 64 thick-oxide NMOS units (w = 0.3u,
l = 2u). Thick oxide is used because its diode sits at about 0.70 V, close to
the 0.6 V of the DAC drains. Thin-oxide units in weak inversion sat at 0.25 V
and copied 14 to 27 % high through drain-induced barrier lowering.

The same unit, on the same gate line, forms a base of 96 units and binary
weights of 1 to 32 units, so every unit carries 156 nA and the DAC sinks
2 Idac in total. The weights are single instances with ``m``, which share one
mismatch draw. Each weight is steered by a pair of switches with its code bit
as the only gate signal. An NMOS switch passes it to the vbp diode when the bit
is 1, and a PMOS switch passes it to a dump diode when the bit is 0. The dump
diode holds an idle weight near the vbp level, so a weight that turns on
carries almost no charge onto vbp and the reference line is not disturbed.
An always-on NMOS of the same width per unit sits in series with the base and
gives it the same drain voltage as the switched weights.

The vbp diode (w = 4u, two fingers of 2u) carries 2 Idac. A PMOS mirror of the
same size feeds the vbn diode (w = 2u, two fingers of 1u), also at 2 Idac. Both
diodes carry 2 Idac on twice the reference width, which
halves their settling time constant. Finger widths match the 1 um and 2 um of
the definition because the kit's per-finger width changes the current density
by several percent.

A fold of 8 units (1.25 uA) feeds a long PMOS diode of 5 units (w = 1u,
l = 2u). The quench output has 12 units (3 uA) and the detector output 8 units
(2 uA). The long devices keep the outputs saturated up to 1.1 V at typical.

The block has 29 transistor instances.

Ports
-----

=========  ======  ==================================================
Port       Dir     Function
=========  ======  ==================================================
iref       in      10 uA reference from vdd, thick-oxide NMOS diode
code0..5   in      DAC code, 1.2 V logic, 1 = on, code0 the LSB
vbn        out     NMOS starving bias
vbp        out     PMOS starving bias
iquench    out     3 uA sourced into the front end quench mirror
idetect    out     2 uA sourced into the detector load diode
vdd        supply  1.2 V core
vss        supply  ground
=========  ======  ==================================================

Results at typical
------------------
Run: ``signoff sim signoff/kengro.toml bias --corner tt`` (schematic).

The testbench drives the code pins from PWL sources with 80 ps edges through
kit-sized inverters. It steps the code 31 to 32, 32 to 31, 31 to 0, 0 to 63
and 63 to 0 at 50 ns intervals. One copy of the block is loaded by the ring
held at run = 0 plus 20 fF of wire on each bias line. A second copy carries the
largest load the interface allows (0.15 pF on vbn and 0.3 pF on vbp, with a
starving device of w = 6u and w = 12u on each line). Idac is read as the
current of a w = 1u NMOS and a w = 2u PMOS, each at l = 0.3u with its drain
held at its gate voltage. Settling is taken on these currents, with a band of
0.1 % of the final current. This band is about four times tighter than 0.1 %
of the bias voltage. The time constant is the time from the code edge to 63 %
of the 31 to 0, 0 to 63 and 63 to 0 steps. A third copy is swept over the 64
codes in a dc analysis for the DAC steps.

=====================  ==========  =====================================
Figure                 Value       Note
=====================  ==========  =====================================
settle_ns              18.7 ns     worst over both loads (largest load)
settle_ring_ns         15.4 ns     ring load
tau_ns                 3.59 ns     largest load, vbn
tau_ring_ns            1.57 ns     ring load
idac0_ua               7.71 uA     read on vbn (vbp: 7.41)
idac32_ua              10.13 uA    read on vbn (vbp: 9.84)
idac63_ua              12.44 uA    read on vbn (vbp: 12.18)
dac_step_min_pct       0.723 %     of the code 32 current
dac_step_max_pct       0.794 %
iquench_ua             3.04 uA     into a thick-oxide diode, w = 2u, l = 1u
idetect_ua             2.02 uA     into a thick-oxide diode, w = 1u, l = 1u
bias_power_uw          73.3 uW     code 32, reference and both outputs
=====================  ==========  =====================================

Every DAC step is positive, so the DAC is monotonic on the schematic. The step
falls from 0.76 % at low codes to 0.72 % at high codes because vbp, and with it
the drain voltage of the weights, drops as the code rises. The range on vbn is
0.771 to 1.244 of nominal, against 0.75 to 1.242 in the architecture. The vbn
side reads 1.3 % above the vbp side at code 32 because the PMOS mirror that
feeds the vbn diode works at a larger drain voltage than the vbp diode.

Open points
-----------
The power is 73 uW against the 50 uW budget of the architecture, section
Budgets. The vbn and vbp diodes at 2 Idac and the dump current (31 units at
code 32) account for the excess. With the largest interface load the time
constant is 3.6 ns at typical, above the 3 ns allowed at the slow corner. With
the present ring load it is 1.6 ns. Only the typical corner was run. Mismatch,
the slow and fast corners and both ends of the temperature range were not run.
The settling of a code step with the ring running was not run.
