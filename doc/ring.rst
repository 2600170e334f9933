Ring, latch cell and core
=========================

The core is a gated ring oscillator of four pseudo-differential current-starved
stages and eight identical phase latch cells. Its period is tuned near 1 ns by
the DAC code that the calibration search sets, and its eight phases are an
eighth of a period apart.

Ring
----
Stage s drives the true phase p(s) and the complement p(s+4). Every phase is
driven from p(k+3), so the phases rise in the order p0, p1, ... p7 and the true
phases p0 to p3 form the Johnson code of the fine bits.

The two halves of a stage share one PMOS tail of 12 um and one NMOS tail of
6 um, both of two fingers at l = 0.13u, so only the half that switches draws
the tail current. The tails are short so that the ring with its tails fully on
(the floor, which starving can only slow down) stays below 0.40 ns at typical
and 0.65 ns at the slowest crossing. The input pairs (PMOS 2.6 um, NMOS 1.3 um)
are strong enough to carry a tail's current at mid-swing at ss, 1.08 V and
0 C, so the tail and not the input sets the slew and the period follows the
starving current. A run switch of 24 um (PMOS) and 12 um (NMOS) sits between
each tail and its rail, where its node stays at the rail while the ring runs
and adds no charge to the phase.

Each stage has a cross-coupled keeper pair of minimum-width (0.15 um) devices
on the rails. The keepers hold the two halves complementary. Without them each
half is a loop of eight inverters, which latches with p(k) equal to p(k+4)
(note ring-common-mode-latch). While run is low the tails are cut and every
phase also gets a stop keeper pair of 0.15 um whose own switches tie it to the
supplies, so a stage frozen mid-transition resolves in about 0.6 ns at slow
(note ring-freeze-resolution). Each stop keeper has its own source node,
because a node shared by two phases would join them while the ring runs.

rst, asserted while run is low, pulls p1, p2, p3 and p4 low, so the keepers set
p0 = 1 and p1 = p2 = p3 = 0, the Johnson state just after p0 rises. When run
rises, stage 1 is the only stage whose input disagrees with its output, so p1
rises first. The reset devices sit on four phases only. Their drain adds about
0.3 fF to those phases, under 0.02 LSB of skew.

In the reset state the pending stage's tails are cut off with their sources
floated up, and when run rises they draw gate charge from vbn and vbp. A
replica of about half a tail on each line, switched the other way, hands back
most of it (note ring-start-kick). The tuning bench prints what is left as
start_bend_lsb.

Every phase carries one input pair of the next stage, one keeper pair, one stop
keeper pair, one latch cell and a 2.5 fF wire estimate (cparasitic). p1 to p4
also carry a reset drain.

=======  =====  ==================================================
Port     Dir    Function
=======  =====  ==================================================
vbn      in     NMOS starving bias, one finger of the tail at l = 0.13u
vbp      in     PMOS starving bias, from a reference at the tail's working point
run      in     1 runs the ring, 0 freezes it
rst      in     1 forces the reset state, only while run is low
p0..p7   out    phases, p(k+4) the complement of p(k)
vdd      in     core supply
vss      in     ground
=======  =====  ==================================================

The ring has 92 transistors: 16 inputs, 8 tails, 8 run switches, 16 keepers,
32 in the stop keepers, the run inverter, 4 reset devices, and 6 in the bias
charge return.

Latch cell
----------
The phase enters a six-transistor Schmitt trigger whose thresholds lie on
either side of the keeper trip point, so a phase that resolves after a freeze crosses only one threshold and
gives no runt. The Schmitt output (tapb, the inverted phase) leaves the cell. A
clocked inverter drives q while sample is high and leaves q on its load while
sample is low, so q is dynamic storage. The cell has 10 transistors.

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
cells. Every latch cell ends in an inverter on its tapb, so every Schmitt
output sees the same load, and only the inverter of phase 0 leaves the cell
as tap0, which clocks the counter. The core is drawn (see the page on the
drawn core), and every bench that holds it simulates its extracted netlist.

Tuning range
------------
The tuning bench holds the bias and the core with its latch cells, drives the
code pins through inverters, and reads the period of p0 from its fourth rise
to the last before 14 ns at codes 0, 1, 15, 16, 31, 32, 47, 48, 62 and 63, and
once with the tails fully on.

=========  =====  ======  ========  =========  ========  ========  ==========  ============
Process    Temp   Supply  Code 0    Code 63    Largest   Floor     Start bend  First period
           (C)    (V)     (ns)      (ns)       step (%)  (ns)      (LSB)       stretch (%)
=========  =====  ======  ========  =========  ========  ========  ==========  ============
fast       0      1.08    1.173     0.719      1.45      0.388     0.31        3.1
fast       0      1.32    1.079     0.608      1.71      0.265     0.13        -0.4
fast       85     1.08    1.143     0.710      1.42      0.391     0.15        -2.6
fast       85     1.32    1.071     0.613      1.66      0.279     0.60        -5.2
slow       0      1.08    1.341     0.925      1.13      0.618     0.80        7.0
slow       0      1.32    1.114     0.709      1.28      0.385     0.66        6.1
slow       85     1.08    1.360     0.932      1.12      0.621     0.40        -3.4
slow       85     1.32    1.161     0.737      1.31      0.409     0.18        -1.7
tt         0      1.08    1.271     0.818      1.29      0.490     0.55        5.2
tt         0      1.32    1.114     0.663      1.51      0.322     0.31        2.9
tt         85     1.08    1.254     0.813      1.29      0.492     0.16        -2.8
tt         85     1.32    1.127     0.675      1.49      0.338     0.21        -2.1
tt         27     1.2     1.178     0.727      1.41      0.391     0.29        2.8
=========  =====  ======  ========  =========  ========  ========  ==========  ============

Every step is positive at every crossing. Code 63 is at most 0.932 ns (slow,
85 C, 1.08 V) against the 0.95 ns bound and code 0 at least 1.071 ns (fast,
85 C, 1.32 V) against 1.05 ns, so the range clears both ends by about 2% only.
That margin is set by physics rather than by sizing. A 1.05 to 0.95 ns window
has to hold at every crossing while the floor moves from 0.26 to 0.62 ns, and a
wider current range would make the largest step at code 0 grow past 1.8%. The
largest step is 1.71% (fast, 0 C, 1.32 V), 5% inside the bound. The drawn ring
is faster than its schematic, and the DAC's base of 44 units places the range
for it (note layout-ring-speed). Over 5 mismatch samples on the drawn core the
largest step is 1.25 to 1.53% at typical, 0.94 to 1.25% at slow and 1.48 to
1.76% at fast, and every sample is monotonic.

Mismatch moves the whole range as well, mostly through the DAC's reference and
mirrors. Over the same samples code 0 lies between 1.067 and 1.305 ns at
typical and between 0.967 and 1.158 ns at fast, and code 63 between 0.886 and
0.991 ns at slow. In fast samples 1 and 5 (code 0 at 0.984 and 0.967 ns) no
code gives 1 ns, and the search would leave the LSB 1.6% and 3.3% short. The
rows bound the range at the nominal crossings only, and this spread stands in
the pending list. Start bend is the largest change of the lag of a phase edge against
the line through the later edges, from the third transition on, and the first
period stretch is the first whole period against the mean.

Run: ``signoff sim --samples 0 signoff/kengro.toml tuning --corner
tt,slow,fast``, which takes each corner's process at the four crossings of
supply and temperature that the tuning rows name, and each corner on its own,
on the extracted core. The mismatch figures above come from the same bench
with 5 samples (``--samples 5``), at typical in the closing CI run and at slow
and fast in ``signoff sim signoff/kengro.toml tuning --corner slow,fast
--samples 5``, on the extracted core.

Fine DNL
--------
The latches sample a frozen ring, so a code boundary is where the keepers
resolve a stage frozen mid-transition. The dnl bench trims the DAC code to the
longest period at or above 1 ns, runs the core with its latch cells in place
and takes the transition of code k as the mean of p(k) rising and p(k+4)
falling through vdd/2, over 20 periods (note dnl-latch-delay). Run: ``signoff
sim signoff/kengro.toml dnl --corner tt,slow,fast``, 5 mismatch samples a
corner, extracted core.

The figures below, and the fine_dnl row, are the spacing of the ring's phase
transitions at the latch inputs, with the latch cells as their load. They
leave out the freeze's own offsets, which move each latched code boundary by a
different amount, so the DNL of the latched code can be several times larger.

=======  ====================
Corner   DNL over 5 samples
=======  ====================
tt       0.038 to 0.046 LSB
slow     0.018 to 0.040 LSB
fast     0.038 to 0.073 LSB
=======  ====================

Figures not given here were not run.
