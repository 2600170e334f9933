Bias: vbn current off by several percent with the finger count
==============================================================

What failed
-----------
With the vbn diode drawn as one finger of w = 2u, the current read on vbn
through a w = 1u sense device was 9.28 uA at code 32 against 9.84 uA read on
vbp. With the diode drawn as two fingers of 1u it read 10.13 uA (bias
testbench at typical, schematic).

Cause
-----
The kit model takes the finger width into account, so a 2u finger and a 1u
finger do not carry the same current per micron at the same gate voltage.

Fix
---
The vbn diode has 1u fingers and the vbp diode and its mirror 2u fingers, the
widths named in the interface definition. A starving device drawn with other
finger widths will see a current density a few percent away from Idac per
micron.
