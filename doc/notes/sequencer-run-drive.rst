Sequencer: run driven by the latch gate
=======================================

What failed
-----------
At slow the channel bench read a code error of 4.02 LSB. The intervals of
1.84 and 2.09 ns both gave code 0 and 2.47 ns gave code 1, 2.5 codes below the
line through the longer intervals (``signoff sim signoff/kengro.toml channel
--corner slow``, schematic). The carry bench read count 129 at slow for a stop
49 ps after the 128th rise of tap0.

Cause
-----
The gate that forms run from the two latches (2 um series PMOS, 1 um NMOS)
drove run directly, and run carries about 80 um of gate in the ring since the
run switches were widened for the floor. In a scratch transient of the channel
at slow with code 41, run reached its midpoint 0.99 ns after hit and fell over
0.5 ns after a stop. The NMOS halves of the ring started before the PMOS
halves, whose switches wait for the ring's own run inverter, so the first
transitions came late and the short intervals fell into that start. After a
stop the ring ran on, and stage 0 was frozen with p0 near 0.6 V, which
resolved high 2.3 ns later and gave the 129th count.

Fix
---
run is buffered by two inverters (4/2 um, then 16/8 um). The five-high set
stack of the start latch is 2 um a device, its forward PMOS 1.2 um and its
resets 2 um. In the same scratch transient, hit to run fell to 0.52 ns at slow
and 0.32 ns at typical (from 0.77 and 0.45 ns with the buffer alone), and the
stop reaches run's fall within 0.5 ns at slow. The tuning, dnl and noise
benches drive run through the same 16/8 um stage.

The count of 129 is a correct reading: the ring was frozen after its 129th
rise of p0, and the latches hold fine code 0. The carry bench now holds the
count to the rises that tap0 made before the read and checks that p0 ends
where tap0 ends, instead of expecting 128.
