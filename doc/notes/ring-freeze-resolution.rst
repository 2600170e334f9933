Ring: slow resolution after a freeze
====================================

What failed
-----------
With keepers of 0.2 um directly on the rails and no other help while run is
low, a stage frozen mid-transition at slow took up to 6.0 ns to resolve, so one
stop of the edge sweep left q undecided at strobe and sample opened 58% before
the phases had resolved (edge bench at slow, edge_monotonic 0 and sample_margin
-58.5%, schematic). The channel's dead time at slow (7.1 ns) left no room for a
later strobe.

Cause
-----
A phase carries about 19 fF, and a 0.2 um keeper pair at ss, 1.08 V and 0 C
swings it slowly. The keepers that hold the halves complementary while the ring
runs are sized for that job and for their fight, not for resolving a frozen
stage.

Attempts
--------
1. A second keeper pair a stage, 0.6 um, on two rails of the stage that switches
   tie to the supplies while run is low and leave floating while it runs. The
   floating rail joined a stage's two phases through the keepers during every
   transition, and the ring slowed from 1.31 to 1.77 ns at code 0 at slow
   (tuning bench, slow at 1.08 V, 0 and 85 C, schematic).
2. The same pair on every phase, each with its own switched source, 0.6 um.
   Resolution took about 0.55 ns at slow and sample_margin read 122%, but the
   added gate and drain load slowed the ring by 45% at fast, where code 0 went
   from 1.07 to 1.55 ns (tuning bench, fast at 1.32 V).
3. The same at 0.3 um: 20% slower, and at slow code 63 read 1.08 ns and the
   floor 0.72 ns, past their bounds of 0.95 and 0.65 ns (tuning bench, slow at
   1.08 V).

Fix
---
Stop keepers of the minimum width (0.15 um) on every phase with their own
switched sources, the running keepers also at 0.15 um, the latch's input PMOS
at 0.2 um, inputs at 1.3 and 2.6 um and run switches at 12 and 24 um, which
won the load back, and the DAC rescaled to the slower ring. A frozen stage now
resolves in about 0.6 ns at slow, sample_margin reads 45% at slow, and the
edge rows are met at every corner (edge bench at tt, slow and fast).
