Model bench: the ring's start depends on what ran before
========================================================

What failed
-----------
In the model bench's channel run at typical (code 14) the first transitions
of the calibration run lead the line of its last 30 ns by 0.35 LSB, while
those of the conversion 100 ns later lag it by 0.22 LSB. The two bends differ
by up to 0.57 LSB at typical, 0.72 LSB at slow and 0.01 LSB at fast
(start_difference_lsb of ``signoff sim signoff/kengro.toml model --corner
tt``, and of the same bench at slow and fast, extracted core).

Cause
-----
The calibration run starts from bias lines that have sat at their operating
point since the start of the transient, while the conversion starts 100 ns
after a run stopped. The charge return and the run switches kick vbn and vbp
at every stop as well as at every start, and the bias settles with a tail of
30 to 50 ns (note bias-settling-tail), so the likely cause is what is left of
the stop's kick. No run has separated it from other causes.

Status
------
The model uses the conversion's own bend for its first transitions and the
calibration run's bend after them, joined over one period. A conversion that
follows a longer or shorter run, or a longer idle time, starts somewhat
differently, and the model does not carry that history. The difference moves
only the first few tens of codes and is part of what the model's INL leaves
out.
