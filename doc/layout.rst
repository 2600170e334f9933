Drawn core
==========

The core (kengro_core: the ring and the eight latch cells, with the sample
buffer) is drawn by one KLayout script, ``layout/kengro_core.py``, from the
kit's PCells (nmos, pmos, ntap1 and ptap1 of library SG13_dev) and its own
wires. ``make layout`` writes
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
inputs, with rst on metal 3. A vdd line of metal 3 runs between the vbp and
runb lines, because runb falls as run rises and would pull vbp down through
the line beside it. The run and runbb inverters and the replica tails
are placed right of the stages and the sample buffer right of the latch rows.
Well and substrate taps sit at both ends of the core, with metal 2 supply
straps.

The latch cell holds, from the top, the n and p stacks of the Schmitt buffer,
the feedback pmos (mp3), the tap inverter, the feedback nmos (mn3) and the
clocked inverter. The phase enters at a contact on the spine above the n
stack. The outer strips of both stacks lie on the stage boundary and are shared
with the next latch. The rows gated by tapb stand 0.26 um in from the boundary
and reach their rails on metal 1, and one poly line carries all their tapb
gates. tapb runs from the drains of the stacks on a metal 2 riser to a contact
on that line between mp3 and the tap inverter, so the tap inverter costs tapb
only its gates and a short extension of the line. n1 runs on metal 2 beside
the stage centre from the n stack down to mn3. Every row's supply strip goes up
to its own rail of metal 3 across the core. The tap inverter and the wider p
stack (0.4 um fingers) make the cell 1.54 um taller than the cell without
them, and the n tails sit that much lower.

The drains of the tap inverter are joined across the well edge. In the cell of
p0 they go up to metal 4 between the rails of the tap inverter, and tap0 runs
straight out to the left edge. In the other seven cells the tap output ends in
the cell (tapd1 to tapd7).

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
with it, so the phase enters every latch by the same wire and every tapb
carries the same wiring and the same tap inverter. Only the tap output of p0
leaves its cell. Each q leaves on metal 4 to the bottom edge, between vss lines
of metal 4 on every stage boundary and stage centre.

Row ends. The keeper rows and the four device rows of the latch cells that
reach the boundary end in dummies where the next stage's device would be, with
gate and both strips on the rail, twelve in all. The rows gated by tapb stand
in from the boundary and need none. The stop keeper rows end in the switches, whose
outer strip is the boundary strip that an inner switch shares with its
neighbour.

Extracted phase loads
---------------------
The figures are the sums of the capacitors on each phase in
``build/extracted/kengro_core.spice`` (``signoff extract
signoff/kengro_core.toml kengro_core``, extracted layout), in fF. The column
vdd is mostly the n-well under the tracks above the p inputs.

=====  =====  =====  =====  =============  =====
Phase  Total  vss    vdd    other phases   other
=====  =====  =====  =====  =============  =====
p0     4.92   1.09   1.07   1.64           1.12
p1     4.86   1.25   0.63   1.65           1.32
p2     4.85   0.98   1.05   1.69           1.12
p3     4.86   1.47   0.60   1.57           1.21
p4     4.86   1.25   0.56   1.74           1.30
p5     4.86   0.93   0.97   1.80           1.16
p6     4.86   1.41   0.55   1.77           1.13
p7     4.86   0.95   1.13   1.59           1.19
=====  =====  =====  =====  =============  =====

p0, at the left end with a track of two pitches, carries the most with no trim
at all. The other seven are trimmed to 4.854 to 4.861 fF, which leaves p0 at
most 0.07 fF (1.4%) above them. The trims were set again for the present latch
cell, and p5 and p6 now carry short branches too.

Every phase carries about twice the 2.5 fF that the schematic estimates. Most
of it is the spine (about 9 um of metal 1 from the p input to the latch), the
poly of the gates that each phase drives across the band, the track with its
via stacks, and the keeper crossing. The latch nodes against the schematic's
estimates:

=========  ==============  ==============
Net        Drawn (fF)      Estimate (fF)
=========  ==============  ==============
q0..q7     2.95 to 2.96    3.0
tapb0..7   1.51 to 1.54    1.4
n1         2.19 to 2.26    1.8
tap0       1.18            none
tapd1..7   0.26            none
=========  ==============  ==============

About 1.0 fF of each n1 is coupling to the tail node of its stage, whose metal 2
runs down the stage centre beside the n1 bus. tapb0 and tapb2 sit in the end
latches and carry 0.02 fF more than the inner six.

Schematic for the match
-----------------------
The layout is matched against ``build/lvs/kengro_core.sp``, which ``make
layout`` writes from the core, ring and latch schematics less their cparasitic
lines. The estimated wire loads (2.5 fF on each phase, and 1.4 fF on tapb,
1.8 fF on n1 and 3 fF on q in every latch) cannot be drawn, and the match
refuses them as ideal elements. The extracted netlist brings the drawn wiring
in their place.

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
tap0       out    phase 0 for the counter                  metal 4, left edge
vdd, vss   in     supply                                   metal 1 rails, left edge
=========  =====  =======================================  ========================

tap0 leaves at the height of the latch rows, the shortest way out of the cell
of p0. A port at the bottom edge left tap0 short of the rail at the slow corner
(note layout-tap0-port).

Results
-------
The checks come from ``signoff run -j 2 signoff/kengro_core.toml`` on the
extracted layout, which ended in SIGNOFF PASS.

=================================  ===============================================
Figure                             Value
=================================  ===============================================
DRC, kit KLayout deck              0 violations (antenna and density not run)
LVS, Magic and netgen              match
planted fault input_track_offset   caught by LVS
area (bounding box)                29.3 x 52.0 um, 1523 um2
transistors, extracted             221
core_skew at tt, slow, fast        0.025, 0.022, 0.024 LSB (limit 0.15)
period at tt, slow, fast           0.860, 1.048, 0.746 ns
=================================  ===============================================

The extracted netlist holds the 192 transistors of the schematic, the twelve
dummies, and 17 more because Magic extracts each finger of the two-finger
tails, run switches and run inverter as a device of its own.

The core bench (``benches/core.sp``) biases the core from the bias block at
DAC code 32, with its code pins driven through inverters as in the tuning
bench. It releases reset and run, holds the latches open, loads every q with a
standard-cell input and tap0 with 3 fF and an inverter, and prints the period
of p0 and the largest distance of p1 to p7 from their ideal eighths of a
period after p0, in LSB, which is the row core_skew. The phases are taken on
the ring because a conversion samples a frozen ring, so the latch delays never
enter a code. The row has no mismatch, which belongs to fine_dnl.

Latch drive at the slow corner
------------------------------
A copy of the slow deck of that run (ss, 1.08 V, 0 C, wcs passives), run with
the start-up file that signoff writes, measured the latch nodes between 30 and
45 ns, with the ring at 1.048 ns:

==========  ==========  ==========
Node        Least (V)   Most (V)
==========  ==========  ==========
tapb0       -0.029      1.141
tapb1       -0.047      1.153
tap0        -0.016      1.065
q0          -0.007      0.703
==========  ==========  ==========

tapb0 swings to the rail like the other phases' tapb, and tap0 comes within
15 mV of the 1.08 V supply. With the latches open, q follows a 1 GHz ring only
to 0.70 V at this corner, 0.66 V on the schematic with its estimated loads in
the same deck. The latches sample a static ring, so this does not reach a code.

Tuning range on the extracted core
----------------------------------
The channel's configuration lists the drawn core with its layout key, so the
tuning bench runs on the extracted core (``signoff sim -j 2 --samples 0
signoff/kengro.toml tuning --corner tt``). The same command with
``--schematic`` runs the schematic for the match, which has no wire loads. The
column "schematic" comes from a copy of the configuration without the drawn
core, on the ring and latch schematics with their estimated wire loads. All
three runs leave out the mismatch row. Periods are in ns, and the crossings are
those of the rows at typical.

================================  =========  =========  =============  =============
Figure                            extracted  schematic  no wire loads  row
================================  =========  =========  =============  =============
code 0, 1.2 V, 27 C               1.178      1.254      1.048
code 63, 1.2 V, 27 C              0.727      0.755      0.639
floor, 1.2 V, 27 C                0.391      0.404      0.347          at most 0.40
code 0, least of the crossings    1.114      1.205      1.004          at least 1.05
code 63, most of the crossings    0.818      0.841      0.715          at most 0.95
floor, most of the crossings      0.492      0.506      0.434          at most 0.65
largest step (%)                  1.51       1.59       1.57           at most 1.8
================================  =========  =========  =============  =============

The least code 0 lies at 1.32 V and 0 C in all three. On the extracted core
every row is met. The schematic misses the typical floor (0.404 ns), and
without wire loads code 0 falls below the row. The drawn ring runs 3 to 6%
faster than its schematic, although each phase carries about twice the
estimated wire (note layout-ring-speed).

Known shortfalls
----------------
* Each phase carries 4.85 to 4.92 fF of wire, about twice the 2.5 fF that the
  ring was sized with. The band between the inputs (keepers, stop keepers and
  their contacts) sets the length of the spine and of the gate poly that
  crosses it, and the tracks to the half stage two pitches away are 7 um
  long. The ring nevertheless runs faster than its schematic (note
  layout-ring-speed).
* Each n1 carries about 2.2 fF against the 1.8 fF estimate, about 1.0 fF of it
  to the stage's tail node beside it, and each tapb 1.52 fF against 1.4 fF.
  tapb still swings fully at the slow corner.
* With the latches open, q follows the ring at 1 GHz only to 0.70 V at the
  slow corner. The latches sample a static ring, so no code depends on it.
* The channel and dnl benches, the tuning bench at the slow and fast corners
  and the mismatch rows were not run on this drawing for the figures of this
  page. The kit deck's antenna and density rules were not run.
