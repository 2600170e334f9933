Bias
====

The bias block turns the 10 uA bench reference into the two ring bias voltages,
the fixed sequencer bias and the two front-end currents. The starving current
of a tail is

    Itail = k x (44 + code)

so code 63 carries 2.43 times code 0 and the current step is 2.3% of the code 0
current at code 0 and 0.9% at code 63. The scale k is set by the mirror ratios
below, about 1.6 uA a unit for the NMOS tails at typical.

Circuit
-------
The reference current ends in a diode of 64 thin-oxide units (w = 0.5u,
l = 10u), 156 nA each. The units are long so that they work in moderate
inversion and match to about 2%, which keeps every DAC step positive over
mismatch (note bias-dac-matching). The same unit, on the same gate line, forms
a base of 44 units and binary weights of 1 to 32 units. The weights are single
instances with ``m``, which share one mismatch draw. Each weight is steered by a
pair of switches with its code bit as the only gate signal: an NMOS switch
passes it to the DAC node vpl when the bit is 1, and a PMOS switch passes it to
a dump diode when the bit is 0. An always-on NMOS of the same width per unit sits
in series with the base.

The DAC current Idac flows into a long PMOS diode (xpl, l = 0.5u). Long mirrors
copy it, so that the copies do not move with their drain voltage:

* xpn sources 0.75 Idac into the NMOS diode xdn, which makes vbn. xdn is one
  finger of 0.5 um at the tails' length. The NMOS tails are drawn in fingers of
  3 um, and the narrow diode's threshold shift holds the tail current within
  1% over the corners (note bias-narrow-width).
* xpm and the NMOS diode xnl make a long NMOS gate line, from which xnp sinks
  0.56 Idac from the PMOS reference and xnv sinks the current that sets the
  cascode gate vcp.
* The PMOS reference xdp, at the tails' length, works at about the 0.2 V that a
  tail sees in a transition, held there by the cascode xdc, because a short
  PMOS copies its current with a ratio that otherwise moves 15% between the
  slow and fast corners (note bias-pmos-drain-voltage).

A fold of 8 units (1.25 uA) feeds a long PMOS diode of 5 units (w = 1u,
l = 2u). The quench output has 12 units (3 uA), the detector output 8 units
(2 uA) and the sequencer output 20 units (5 uA), which an NMOS diode of
w = 0.5u and l = 0.3u turns into vseq.

The block has 38 transistor instances.

Ports
-----

=========  ======  ==================================================
Port       Dir     Function
=========  ======  ==================================================
iref       in      10 uA reference from vdd
code0..5   in      DAC code, 1.2 V logic, 1 = on, code0 the LSB
vbn        out     NMOS starving bias
vbp        out     PMOS starving bias
vseq       out     fixed NMOS bias of the sequencer's delays, 5 uA
iquench    out     3 uA sourced into the front end quench mirror
idetect    out     2 uA sourced into the detector load diode
vdd        supply  1.2 V core
vss        supply  ground
=========  ======  ==================================================

Results
-------
Run: ``signoff sim signoff/kengro.toml bias --corner C`` for tt, slow and fast
(schematic).

The testbench drives the code pins from PWL sources with 80 ps edges through
kit-sized inverters and steps the code 32 to 0, 0 to 32, 32 to 16, 16 to 63 and
63 to 0 at 50 ns intervals. One copy of the block is loaded by the ring held at
run = 0 and 6 fF of wire on each line, a second by two rings and 12 fF. The tail
current is read on one NMOS and one PMOS tail of the ring's size at a
drain-source voltage of 0.2 V. Settling is taken on these currents, with a band
of 0.1% of the final current. A third copy is swept over the 64 codes in a dc
analysis for the DAC steps.

=====================================  =======  =======  =======  ====
Figure                                 tt       slow     fast     Unit
=====================================  =======  =======  =======  ====
NMOS tail current, code 0              70.7     71.5     71.3     uA
NMOS tail current, code 63             159      157      160      uA
PMOS tail current, code 0              81.2     85.3     81.9     uA
PMOS tail current, code 63             145      144      147      uA
smallest DAC step, of code 32          0.771    0.708    0.769    %
largest DAC step, of code 32           1.28     1.27     1.28     %
settling to 0.1%, worst step and load  31.2     48.9     31.6     ns
63% time, worst large step             3.97     10.0     4.09     ns
power at code 32, reference included   80.4     63.9     94.3     uW
quench current                         3.24     3.06     3.39     uA
detector current                       2.17     2.05     2.26     uA
=====================================  =======  =======  =======  ====

Every DAC step is positive at every corner. The settling misses its one
reference period at every corner (note bias-settling-tail), and the power is
over the architecture's 60 uW budget.

Figures not given here were not run. Mismatch of the bias block alone was run
only as the step scan of note bias-dac-matching.
