Drawn core
==========

The core (kengro_core: the ring and the eight latch cells, with the sample
buffer and the tap inverter) is drawn by one KLayout script,
``layout/kengro_core.py``, from the kit's PCells (nmos, pmos, ntap1 and ptap1
of library SG13_dev) and its own wires. ``make layout`` writes
``build/gds/kengro_core.gds`` and the schematic that the layout is matched
against. The device table at the top of the script holds every size of the
ring, latch and core schematics, so a resized device is drawn by editing that
table and, where its outline changes, the floorplan constants below it.

.. image:: kengro_core.png

The picture comes from ``layout/kengro_core_png.py`` (``make layout-png``),
which renders the GDS that ``make layout`` writes.

Floorplan
---------
The four stages stand side by side at a pitch of 3.6 um in the order 0, 3, 1,
2 from left to right. The two halves of a stage are mirror images about the
stage centre, so the phases lie in the order p0, p4, p3, p7, p5, p1, p6, p2.
The true and complement halves of every stage are the same cell.

A half stage is a column 1.8 um wide. From the bottom it holds its latch cell,
the n input, the n keeper, the n stop keeper with its switch, a band with the
gate contacts, the p stop keeper with its switch, the p keeper and the p
input. The drain column (spine) of the half stage is a metal 1 strip that
joins the drains of both inputs, both keepers and both stop keepers, and runs
on past the reset device into the latch cell below. The inputs of the two
halves share one diffusion strip at the stage centre, which is the tail node
(an or ap) of the stage.

The keepers and stop keepers of a half stage sit in one column on the spine,
and one poly line carries the gates of all four. Each stop keeper shares its
source diffusion with its switch (msf 0.2 um, msh 0.3 um), and the switch ends
on the stage boundary, where its supply strip is shared with the switch of the
next stage. The switch gates of both neighbours meet at a contact on the
boundary, on the runb line (n switches) or the run line (p switches), both of
metal 3 across the core. The keeper supplies run along their rows to the same
boundary, and metal 2 on every boundary takes vss down to the latch rails and
vdd up to the top rail.

The tails and run switches of each stage are centred on the stage: the p tail
(12 um) and the header (24 um) above the rows, the n tail (6 um) and the
footer (12 um) below the latch cells. The node an reaches the n tail on metal
2 along the stage centre. The reset devices of p1 to p4 sit beside the n
inputs, with rst on metal 3. The run and runbb inverters and the replica tails
are placed right of the stages, the sample buffer right of the latch rows, and
the tap inverter left of the latch of p0. Well and substrate taps sit at both
ends of the core, with metal 2 supply straps.

Matching
--------
Phase tracks. Each phase drives the inputs of the half stage five phases ahead
(p(k) is the input of half k+5). In the stage order 0, 3, 1, 2 that half is
one pitch away for p1, p3, p5 and p7, and two pitches away for p0, p2, p4 and
p6. Each track is one straight wire on metal 4 or metal 5, just above the p
inputs or just below the n inputs, from the spine to a contact on the input
gates of its load. The shorter tracks carry a dead-end branch (the trim table
in the script), whose length was set from the extracted netlist so that all
eight phases carry the same capacitance.

Keepers. Each phase reaches the keeper gates of the other half of its stage by
a metal 2 crossing in the band: the left phase in the runb row and the right
phase in the run row. The two crossings are mirror images, and each passes
over the other half's spine once.

Latch cells. All eight are one cell, placed under its half stage and mirrored
with it, so the phase enters every latch by the same wire. The latch of p0
also drives the tap inverter, which no other latch has. Its q leaves on metal
4 to the bottom edge, between vss lines of metal 4 on every stage boundary and
stage centre.

Row ends. The keeper rows and the four device rows of the latch cells end in
dummies where the next stage's device would be, with gate and both strips on
the rail, twelve in all. The stop keeper rows end in the switches, whose
outer strip is the boundary strip that an inner switch shares with its
neighbour.

Extracted phase loads
---------------------
The figures are the sums of the capacitors on each phase in
``build/extracted/kengro_core.spice`` (``signoff extract
signoff/kengro_core.toml kengro_core``), in fF. The column vdd is mostly the
n-well under the tracks above the p inputs.

=====  =====  =====  =====  =============  =====
Phase  Total  vss    vdd    other phases   other
=====  =====  =====  =====  =============  =====
p0     4.90   1.08   1.06   1.63           1.12
p1     4.76   1.23   0.59   1.62           1.31
p2     4.76   0.97   1.02   1.66           1.11
p3     4.76   1.44   0.57   1.56           1.19
p4     4.76   1.22   0.55   1.72           1.27
p5     4.80   0.91   0.96   1.78           1.15
p6     4.77   1.37   0.54   1.74           1.12
p7     4.76   0.94   1.07   1.57           1.18
=====  =====  =====  =====  =============  =====

The spread is 2.9% (4.76 to 4.90 fF). p0, at the left end with a track of two
pitches, carries 0.14 fF more than the others with no trim at all. The other
seven are trimmed to 4.76 fF, because raising them to p0 would add 0.14 fF to
each. In a copy of the core bench's deck that also measures the phases, their
rising edges lie within 0.03 LSB of their eighths of a period at typical and
at the fast corner.

Every phase carries about twice the 2.5 fF that the schematic estimates. Most
of it is the spine (about 9 um of metal 1 from the p input to the latch), the
poly of the gates that each phase drives across the band, the track with its
via stacks, and the keeper crossing. Each q carries 2.96 fF to the bottom edge,
each tapb 1.42 fF, and tapb0 2.00 fF with its run to the tap inverter.

Schematic for the match
-----------------------
The layout is matched against ``build/lvs/kengro_core.sp``, which ``make
layout`` writes from the core, ring and latch schematics less their cparasitic
lines. The estimated wire loads (2.5 fF on each phase, 0.6 fF on tapb1 to
tapb7) cannot be drawn, and the match refuses them as ideal elements. The
extracted netlist brings the drawn wiring in their place. No stand-in load is
drawn on tapb1 to tapb7.

Ports
-----
=========  =====  =======================================  ========================
Port       Dir    Function                                 Where
=========  =====  =======================================  ========================
vbn, vbp   in     starving bias                            metal 3, left edge
run        in     1 runs the ring                          metal 3, left edge
rst        in     reset state while run is low             metal 3, left edge
sample     in     1 opens the latches                      metal 3, right edge
q0..q7     out    latched phases                           metal 4, bottom edge
tap0       out    phase 0 for the counter                  metal 2, bottom edge
vdd, vss   in     supply                                   metal 1 rails, left edge
=========  =====  =======================================  ========================

Results
-------
The checks come from ``signoff run -j 2 signoff/kengro_core.toml``, which
ended in SIGNOFF FAIL on its spec check: core_skew has no value at the slow
corner and is missed at the fast one. The periods are those of the core bench
at code 32, on the extracted core.

=================================  ===============================================
Figure                             Value
=================================  ===============================================
DRC, kit KLayout deck              0 violations (antenna and density not run)
LVS, Magic and netgen              match
planted fault input_track_offset   caught by LVS
area (bounding box)                29.3 x 49.4 um, 1448 um2
transistors, extracted             207
core_skew at tt                    0.108 LSB (limit 0.15)
core_skew at fast                  0.268 LSB, missed
core_skew at slow                  no value (note layout-latch-drive)
period at tt, fast                 0.819 ns, 0.705 ns
=================================  ===============================================

The extracted netlist holds the 178 transistors of the schematic, the twelve
dummies, and 17 more because Magic extracts each finger of the two-finger
tails, run switches and run inverter as a device of its own.

The core bench (``benches/core.sp``) biases the core from the bias block at
DAC code 32, with its code pins driven through inverters as in the tuning
bench. It releases reset and run, holds the latches open, loads every q with a
standard-cell input, and prints the period of q0 and the largest distance of q1
to q7 from their ideal eighths of a period after q0, in LSB, which is the row
core_skew. The row has no mismatch, which belongs to fine_dnl.

Tuning range on the extracted core
----------------------------------
The channel's configuration still lists the ring and latch schematics, so
its rows are judged without the drawn core. A copy of
``signoff/kengro.toml`` that lists kengro_core with its layout key in place of
kengro_ring and kengro_latch ran the tuning bench on the extracted core
(``signoff sim -j 2 --samples 0 <copy> tuning --corner tt``), and the same
command with ``--schematic`` on the schematic for the match, which has no wire
loads. The column "schematic" is the committed configuration with the ring and
latch schematics and their estimated wire loads. All three runs leave out the
mismatch row. Periods are in ns; the crossings are those of the rows at
typical.

================================  =========  =========  =============  =============
Figure                            extracted  schematic  no wire loads  row
================================  =========  =========  =============  =============
code 0, 1.2 V, 27 C               1.101      1.163      0.964
code 63, 1.2 V, 27 C              0.700      0.725      0.609
floor, 1.2 V, 27 C                0.384      0.3955     0.339          at most 0.40
code 0, least of the crossings    1.0385     1.112      0.920          at least 1.05
code 63, most of the crossings    0.790      0.811      0.684          at most 0.95
floor, most of the crossings      0.483      0.495      0.423          at most 0.65
largest step (%)                  1.38       1.45       1.42           at most 1.8
================================  =========  =========  =============  =============

The least code 0 lies at 1.32 V and 0 C in all three. On the extracted core it
misses the row there (1.0385 ns) and at 1.32 V and 85 C (1.0497 ns); the other
rows are met. The drawn ring runs 2 to 7% faster than its schematic although
each phase carries about twice the estimated wire (note layout-ring-speed).

Known shortfalls
----------------
* Each phase carries 4.76 to 4.90 fF of wire, about twice the 2.5 fF that the
  ring was sized with. The band between the inputs (keepers, stop keepers and
  their contacts) sets the length of the spine and of the gate poly that
  crosses it, and the tracks to the half stage two pitches away are 7 um
  long. The ring nevertheless runs faster than its schematic (note
  layout-ring-speed), and tuning_code0 is missed at 1.32 V at typical.
* core_skew is missed at the fast corner (0.268 LSB, 0.20 on the schematic)
  and gives no value at the slow corner, where latch 0 and tap0 do not swing
  fully at the ring's rate (note layout-latch-drive).
* No stand-in load is drawn on tapb1 to tapb7, so q0 rises 0.05 to 0.2 LSB
  after the other phases' eighths, from typical to fast.
* Not run on the extracted core: the channel bench, the dnl bench, the tuning
  bench at the slow and fast corners, and the mismatch rows. The kit deck's
  antenna and density rules were not run.
