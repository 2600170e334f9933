Ring: bias kick at start
========================

What failed
-----------
At the first run of the redesigned ring the early transitions lagged the line
of the settled ones by up to 2.7 LSB at code 0 at typical, and the lag decayed
over about 20 transitions (tuning bench at typical, start_bend_lsb, earlier
sizing, schematic). A conversion line through a short interval would bend by
most of that.

Cause
-----
In the reset state one stage is pending, with the output that must fall held
high and connected to its tail node through a conducting input. That stage's
tail is cut off by its run switch, and its source floats up to about vbn less
a threshold. When run rises the tail turns on from cut-off and draws about
3 fC of gate charge from vbn, 33 mV on the line, and the same on vbp. The
diodes restore the lines with a time constant of 1 to 2 ns, so the lost phase
accumulates over several periods.

Attempts
--------
1. A MOS capacitor on each line whose channel is lost at run's rising edge
   (2 um on vbn, 4 um on vbp): the lag stayed within 0.1 to 0.6 LSB at
   typical, but reached 1.3 LSB at slow and 0.4 LSB the other way at fast
   (tuning bench, slow at 1.08 V and fast and tt at 1.32 V, 0 and 85 C).
2. Run switches on the drain side of the tails, so that no tail is ever cut
   off: the kick went, but the node between tail and switch became a charge
   reservoir at 0 V between transitions and the period followed the current
   far less. Code 0 at ff and 1.32 V fell from 1.07 to 0.57 ns and the range
   from code 0 to 63 shrank to 1.34 (same runs).
3. A replica of the tail on each line, on while stopped with no drain voltage
   and cut off while running. A full-size replica overcompensated (first
   period 20 to 25% short), a third-size one undercompensated (4 to 13% long),
   and a replica of about half a tail, the present design, leaves a bend of
   0.4 to 1.3 LSB over the crossings (same runs).

Status
------
The half-size replica is in the ring. Its residual depends on temperature,
because the cut-off tail's source floats less at 85 C, where its leakage
holds it down. The tuning bench prints the bend at every corner and crossing,
and the conversion row carries the rest. This stays open in the pending list.
