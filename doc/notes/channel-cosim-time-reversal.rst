Channel: cosimulation stopped on a time reversal
================================================

What failed
-----------
After the sequencer's run buffer went in, the channel bench at typical ended
with "Error: time reversal (7.65027e-07->7.650258049e-07) in Icarus Shim VPI!"
during the search, and gave no figure, while slow and fast ran through
(``signoff sim signoff/kengro.toml channel --corner tt,slow,fast``, schematic).

Cause
-----
ngspice backed off 1.2 ps after the logic had already advanced to the later
time. The shim accepts a back-off of up to one tick of the logic's time
precision, and every module was compiled at 1 ps. Which step of a run backs
off that far depends on the whole circuit, so any change to it can move or
remove the failure.

Fix
---
The logic and its benches use a precision of 10 ps. The logic's own timing is
set by the 20 ns reference and by strobe, and the outputs that the macro takes
(cal_start, cal_stop, the code) are clocked, so a 10 ps grid changes none of
its decisions.
