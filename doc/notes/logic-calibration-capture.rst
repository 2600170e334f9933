Logic: last calibration reading reported as a conversion
========================================================

What failed
-----------
The first channel run with the search in the logic reported a conversion with code 640 at 845 ns, 40 ns after calibration ended and before any photon. The post script stopped with 11 valid strobes after calibration but 12 results (``signoff sim signoff/kengro.toml channel --corner tt``).

Cause
-----
A search step reads the capture register directly one reference period after cal_stop. The capture toggle still passes through the three-flop synchroniser, and the toggle of the last step reaches the reference domain two periods after its cal_stop, one period after the logic had entered the conversion state. The conversion path took it as a new capture.

Fix
---
The capture register also records cal_mode, which is high and steady around every calibration strobe because cal_mode falls one period after the last cal_stop. A capture taken with cal_mode high gives neither a result nor an empty frame. A scratch Icarus testbench of the search, with the ring's period modelled as falling linearly with the code, reported the stray result before the change and none after it, and the channel run at typical then gave one result for each of its eleven photons.
