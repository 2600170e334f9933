Layout: the first period short on the drawn core
================================================

What failed
-----------
On the first extracted core, with the redrawn latch devices edited into its
netlist, the tuning bench gave a first period up to 16% shorter than the
mean and a start bend of 2.1 LSB at fast, 85 C, 1.32 V, and a bend above
1 LSB at half of the 12 crossings. The ring and latch schematics give at most
8% and 0.82 LSB there.

Cause
-----
The metal 3 lines of vbp and runb ran side by side across the core, 0.54 um
apart, and the extraction put 2.99 fF between them. runb falls as run rises,
so each start pulled vbp down and the p tails ran above their current for the
first periods. Moving that capacitance to vdd in a copy of the netlist gave a
stretch of -2.6% and a bend of 0.35 LSB at the same crossing (tuning bench,
fast and tt at 85 C and 1.32 V).

Fix
---
The p header and its runb bar moved 1 um up, and a vdd line of metal 3 runs
between vbp and runb. The extracted coupling is now 0.26 fF (``signoff run
signoff/kengro_core.toml``, extracted layout).
