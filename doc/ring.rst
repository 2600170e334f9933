Ring, latch cell and core
=========================

The core is a gated ring oscillator of four pseudo-differential current-starved
stages and eight identical phase latch cells. Its period is 1.000 ns at the
typical corner with a starving current of 10 uA a unit (code 32), and its eight
phases are 125 ps apart.

Ring
----
Stage s drives the true phase p(s) and the complement p(s+4). Every phase is
driven from p(k+3), so the phases rise in the order p0, p1, ... p7 and the true
phases p0 to p3 form the Johnson code of the fine bits. The two halves of a
stage share one NMOS and one PMOS tail, each of 7.2 Idac (w = 7.2u and 14.4u,
l = 0.3u, four fingers). Only one half of a stage switches at a time, so a
shared tail serves both halves at half the gate load on vbn and vbp. A run
switch sits between each tail and its rail.

Each stage has a cross-coupled keeper pair. The keeper sources meet on two
rails, each fed by a weak long device that is always on and by a strong device
that is on while run is low. While the ring runs the keepers only sharpen the
crossing of the two halves. While run is low the tails are off, every stage
holds its state statically, and a stage frozen mid-transition is resolved by
the strong keepers.

rst, asserted while run is low, pulls p1, p2, p3 and p4 low, so the keepers set
p0 = 1 and p1 = p2 = p3 = 0. When run rises, stage 1 is the only stage whose
input disagrees with its output, so p1 rises first, one stage delay later.
The reset devices on p0, p5, p6 and p7 have their gates tied to vss and only
equalise the phase loads.

Every phase carries the same load: one input pair of the next stage, one
keeper pair, one reset device, one latch cell and a 2 fF wire estimate
(cparasitic).

=======  =====  ===========================================
Port     Dir    Function
=======  =====  ===========================================
vbn      in     NMOS starving bias, 1 um per Idac at l = 0.3u
vbp      in     PMOS starving bias, 2 um per Idac at l = 0.3u
run      in     1 runs the ring, 0 freezes it
rst      in     1 forces the reset state, only while run is low
p0..p7   out    phases, p(k+4) the complement of p(k)
vdd      in     core supply
vss      in     ground
=======  =====  ===========================================

The ring has 62 transistors: 32 in the stages, 16 keepers, 4 keeper rail
devices, the run inverter and 8 reset devices.

Latch cell
----------
The phase enters a six-transistor Schmitt trigger whose thresholds (0.80 V
rising, 0.44 V falling at typical) lie on either side of the keeper trip
point (0.58 V), so a phase that resolves after a freeze crosses only one
threshold and gives no runt. The Schmitt output (tapb, the inverted phase)
leaves the cell. A clocked inverter drives q while sample is high and leaves
q on its load while sample is low, so q is dynamic storage. The cell has 10
transistors.

=========  =====  =====================================
Port       Dir    Function
=========  =====  =====================================
p          in     ring phase
sample     in     1 makes the latch transparent
sampleb    in     complement of sample
q          out    latched phase, one standard-cell input
tapb       out    inverted buffered phase
vdd, vss   in     supply
=========  =====  =====================================

Core
----
kengro_core holds the ring, one latch cell on every phase (cell k on p(k))
and a two-inverter sample buffer that makes sample and sampleb once for all
cells. One inverter on tapb0 makes tap0, which clocks the counter, and each
of tapb1 to tapb7 carries a 0.6 fF load in place of that inverter's gate, so
every Schmitt output sees the same load. Its ports are vbn, vbp, run, rst,
sample, q0 to q7, tap0, vdd and vss, and it has 148 transistors.

Measured at typical
-------------------
All figures come from the schematic at the typical corner (tt, 1.2 V, 27 C)
with the kit's kengro_bias at iref = 10 uA, without mismatch.

===============================  ==================  ===
Figure                           Value               Run
===============================  ==================  ===
period, code 0                   1.188 ns            A
period, code 32                  1.001 ns            A
period, code 63                  0.902 ns            A
trim code                        32                  A
period over 20 periods, trimmed  0.9998 ns           A
fine DNL, worst (dnl_lsb)        0.018 LSB           A
DNL of codes 3 and 4             +0.018, -0.018 LSB  A
period, code 32, early periods  1.009 ns            B
phase slew at vdd/2              6.2 V/ns            B
ring power while running         133 uW              B
phase buffer power, 8 cells      61 uW               B
freeze resolution, p1 mid-swing  0.22 ns             B
output noise, 1 kHz to 100 GHz   7.6 mV rms          B
jitter of one transition         1.23 ps             B
precision over 2048 transitions  0.45 LSB            B
===============================  ==================  ===

Run A is ``signoff sim signoff/kengro.toml dnl --corner tt --samples 0`` and
run B is ``signoff sim signoff/kengro.toml noise --corner tt --samples 0``.

The dnl testbench holds the latches open, so q0 to q7 follow the phases. It
trims the code in six trials from the MSB, keeping a bit while the period of
q0 rises 5 to 8 stays at or above 1.000 ns, then records 27 periods. The post
takes the transition that starts fine code k as the mean of the crossings of
q(k) rising and q(k+4) falling at vdd/2, and gives the DNL of every code from
the mean spacing over the last 20 periods.

The precision is an estimate from .noise, because ngspice has no periodic
noise analysis and its devices are silent in transient. One half stage, with
its real tails and its ring load, is held at its trip point by a dc input, and
its integrated output noise is divided by the phase slew of the running ring.
Transitions are taken as independent, so the jitter after N = 2048
transitions is sqrt(N) times that of one. The dc trip point is found to
0.1 mV, and the output of the noise operating point lies at 0.48 V rather
than 0.60 V because of the stage gain.

The freeze resolution is a single case: run falls when p1 crosses vdd/2 in
its fifth rise, and the time is taken from run at vdd/2 to the last time
that p1 and p5 are 0.9 vdd apart.

Known shortfalls
----------------
* The period follows the starving current with an exponent of about 0.5, so
  codes 0 to 63 span 0.90 to 1.19 ns (about -10% to +19% of frequency)
  instead of the +-25% of the tuning budget.
* The phase buffers draw 61 uW against their 50 uW budget, mostly from the
  crowbar current of the Schmitt triggers on the starved phase edges.
* The first periods after run rises are slow (about 5% in the first period),
  which adds a near-constant offset to short intervals.

Not run
-------
The slow and fast corners, the mismatch samples of the dnl row, the stage
skew over mismatch, a sweep of the freeze instant, the hold time of q and
the settling of vbn and vbp after run were not run.
