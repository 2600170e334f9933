Logic: search threshold one code high at slow
=============================================

What failed
-----------
The logic's testbench, with the model table of the slow corner (tests/cases/rtl_slow.txt), ended the search on code 44 with a reading of 646, exactly the threshold. The LSB at that code is 123.68 ps, 1.06% short of 125 ps, while the search is meant to hold it within s/2 = 0.86% (s = 1.71%, the step the threshold is set for). Run: ``signoff sim signoff/kengro.toml rtl``, model with hand-written tables.

Cause
-----
The reading is an integer. With f the ring frequency in GHz and L the reading lost to the latencies, a reading of at most T means 640 f − L < T + 1, so the search accepts codes up to f = (T + 1 + L) / 640, one code above the edge that T = 640 (1 + s/2) − L assumes. T was also rounded up from 645.3 to 645.9 to 646. Together they move the window up by as much as 1.7 codes (0.27%). With L = 0.02 the search can end 1.10% fast, and the table's code 44 lands 1.07% fast.

Fix
---
The rule now reads T = 640 (1 + s/2) − L − 1, which gives 644.3 to 644.9 for the three corners' L, and T is 645. With it the testbench's slow table ends on code 43 (LSB 124.20 ps, 0.64% short), the typical and fast tables end as before (124.65 and 124.16 ps), and every check passes (``make rtl-test``). The channel bench's search at tt, slow and fast with T = 645 is in the closing CI run.
