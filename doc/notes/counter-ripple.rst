Counter: carries still in flight at the sample point
====================================================

What failed
-----------
At 1 GHz the count read 0.85 ns after the edges at counts 64, 96, 128, 160,
192, 224 and 256 was wrong, and ovf was not yet set at 256, so count_errors
was 8. At 1.9 GHz counts 8, 16 and 20 read 0.4 ns after the edge were wrong
(``signoff sim signoff/kengro.toml counter --corner tt``, schematic).

Cause
-----
A falling output takes two gate delays in a TSPC toggle, and every output
carries its own feedback, the clock input of the next stage and a
standard-cell input. A carry ripples at about 130 ps a stage, and the full
carry from 127 to 128 takes 1.2 ns. The sample after every failing one reads
the right count, so no edge is lost or added.

Fix
---
Not fixed. The first sizing (0.3u NMOS and 0.45u PMOS after stage 1) gave 17
errors. Wider stages brought the full carry to 1.34 ns, and widening only the
falling path while narrowing the clock-input devices brought it to 1.20 ns,
which still leaves 8 errors. A carry within 0.85 ns needs about 100 ps a stage
to the 10 % point.
