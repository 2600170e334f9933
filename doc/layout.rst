Drawn core
==========

The core (kengro_core) is drawn by one KLayout script, ``layout/kengro_core.py``,
from the kit's PCells (nmos, pmos, ntap1, ptap1 of library SG13_dev) and the
wires between them. ``make layout`` writes ``build/gds/kengro_core.gds`` and the
schematic that the layout is matched against. Every device size sits in the
table at the top of the script, which mirrors the schematics, so a resized ring
is drawn by editing that table and the placement in ``half_cell`` and
``stage_cell``.

.. image:: kengro_core.png

The picture is made by ``layout/kengro_core_png.py`` (``make layout-png``).

Floorplan
---------
The core is eight slices of 3 um, each a half stage above its latch cell. The
four stages sit side by side in the order 0 to 3, and the two halves of a stage
are mirror images about the stage centre, the true half (phase k) on the left
and the complement half (phase k+4) on the right. The slices therefore carry the
phases in the order p0, p4, p1, p5, p2, p6, p3, p7 from left to right.

The ring rows run upward from the vss rail that it shares with the latch cells:

* the footer (run) and the NMOS tail (vbn) of each stage, centred on the stage,
  with the reset device of each half beside the footer;
* the NMOS row, with the keeper of each half at the stage centre (both keepers
  share the kn strip) and the input device outside it;
* the phase bus;
* the PMOS row, the same arrangement as the NMOS row;
* the PMOS tail (vbp) and the header (runb) of each stage, and the vdd rail.

The latch cells hang below the shared vss rail in four rows: the clocked
inverter's and the Schmitt trigger's NMOS, then their PMOS around a vdd rail of
their own, and a second vss rail. Each latch cell has a slot beside its clocked
inverter for the tap load (see below).

The keeper rail devices and the run inverter sit right of the ring rows, and the
sample buffer right of the latch rows. Bias and control lines (run, rst, vbn,
kn, kp, vbp, runb, sample, sampleb) run across the core on metal 3. The well
and substrate taps sit at both row ends, so no device is more than 16 um from
one.

Matching
--------
Phase bus. Each phase has one metal 3 track across the whole width of the ring,
between two vss shields, so every track has the same length and the same
neighbours. A slice taps two tracks: its drain node (out column) joins the
track of its own phase, and the gates of its input devices (in column) join the
track of the phase three ahead. Both columns are straight metal 2 wires from
the PMOS row to the NMOS row, and each crosses all 17 bus lines, so every
phase has the same wire whatever its track.

Phase wire to the latch. The out column continues down past the footer and the
reset device into the latch cell below it. It is the same straight wire in
every slice, with the input column of its own slice on one side and a vss
shield at the stage boundary on the other. The end slices have their shields
at the same distance.

Keepers. Each phase drives the keeper gates of the other half of its stage
through two metal 3 wires, one at the PMOS row and one at the NMOS row. The two
crossing wires of a row cannot be mirror images, so they are drawn as a short
and a long path, and each phase takes the short one at one row and the long one
at the other.

Latch cells. All eight latch cells are the one cell, placed mirrored with
their halves. Phase 0's slot holds the tap inverter that makes tap0. The slots
of phases 1 to 7 hold a metal 1 finger on tapb between supply fingers instead
of a transistor, which keeps the transistor count. The finger is sized so that
phases 1 to 7 reach q as phase 0 does with the inverter's gate on tapb0, in the
core bench at typical. That gate takes 0.89 fF of charge over a full swing in
ngspice, yet it delays q0 only as much as 0.16 fF more wire delays the other
phases, and a finger of the full 0.89 fF left phase 0 early by 0.10 LSB.

Row ends. Every device row that carries phase-matched devices ends in a dummy
where the next stage's device would be, with gate, source and drain on the
rail: the input devices of the PMOS and NMOS rows and the end devices of the
four latch rows, twelve in all. The q wire of the missing neighbour latch is
drawn at both ends too, because q0 and q7 otherwise carried 0.37 fF less. The
tails of each stage stand alone, 3 um from the next stage's, and need no
dummies.

Schematic for the match
-----------------------
The layout is matched against ``build/lvs/kengro_core.sp``, which ``make
layout`` writes from the core, ring and latch schematics less their cparasitic
lines. The estimated wire loads (2 fF on each phase, 0.6 fF on tapb1 to tapb7)
cannot be drawn, so the match refuses them as ideal elements, and the extracted
netlist brings the real wiring in their place.

Ports
-----
=========  =====  =======================================  =====================
Port       Dir    Function                                 Where
=========  =====  =======================================  =====================
vbn, vbp   in     starving bias                            metal 3, left edge
run        in     1 runs the ring                          metal 3, left edge
rst        in     reset state while run is low             metal 3, left edge
sample     in     1 opens the latches                      metal 2, bottom edge
q0..q7     out    latched phases                           metal 2, bottom edge
tap0       out    phase 0 for the counter                  metal 2, bottom edge
vdd, vss   in     supply                                   metal 1 rails, left
=========  =====  =======================================  =====================

Results
-------
All figures come from ``signoff run signoff/kengro_core.toml`` (SIGNOFF PASS),
on the extracted layout unless stated.

=================================  ===============================================
Figure                             Value
=================================  ===============================================
DRC, kit KLayout deck              0 violations (no antenna or density rules)
LVS, Magic and netgen              match
area (bounding box)                40.6 x 40.1 um, 1626 um2
devices in the extracted netlist   192 transistors, 628 capacitors
wiring on p0 to p7                 13.40 to 13.48 fF each (7.7 to vss, 3.8 to
                                   other phases, 1.9 to other nets)
wiring on tapb0                    1.94 fF, and the tap inverter's gate
wiring on tapb1 to tapb7           2.10 fF
ring tail nodes ap, an             2.17 fF, 1.44 fF
core_skew at tt, slow, fast        0.008, 0.020, 0.014 LSB (limit 0.15)
period at tt, slow, fast           2.64, 3.28, 2.33 ns
=================================  ===============================================

The wiring figures are the sums of the capacitors on each net in
``build/extracted/kengro_core.spice`` (``signoff extract
signoff/kengro_core.toml kengro_core``). The extracted netlist has 44 more
transistors than the schematic: the twelve dummies, and 32 because Magic
extracts every finger of the multi-finger tails, header and footer as its own
device.

The core bench (``benches/core.sp``) biases the tails with a diode of one DAC
unit at 10 uA, as the bias block does at code 32, releases reset and run, holds
the latches open and loads every q with a standard-cell input. It prints the
period of q0 and the largest distance of q1 to q7 from their ideal eighths of
a period after q0, in LSB, which is the row core_skew.

Known shortfalls
----------------
* The phase wiring is 13.4 fF against the 2 fF estimate of the schematic, and
  the ring runs at 2.64 ns at a 10 uA unit on the extracted core against 0.75 ns
  on its schematic without wire loads (``signoff sim signoff/kengro_core.toml
  core --corner tt`` and the same with ``--schematic``). The bus and its two
  columns carry most of it: 23 um of track between shields and about 38 um of
  metal 2 columns per phase. A first cut with the keepers on the bus had 15.6 fF.
  The present ring cannot reach 1 ns at any code with this load.
* With the drawn core as the channel's leaf, ``signoff sim signoff/kengro.toml
  dnl --corner tt --samples 0`` runs on the extracted core but gives no figure:
  q0 rises every 3.28 ns at code 0, and the trial window of 12.5 ns holds fewer
  than eight rises.
* The core_skew row has no mismatch; the stage mismatch belongs to fine_dnl.
