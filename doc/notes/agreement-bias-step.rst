Agreement bench: search readings at slow after a code step
==========================================================

What failed
-----------
At the slow corner the transistors' calibration readings differ from the
model's by up to 10 codes, against the agreement_readings row of at most 1.
The first two search steps read 619 at code 32 and 662 at code 48 on the
transistors, and 609 and 655 on the model. The two searches then end one code
apart, on 43 for the transistors and 44 for the model, and the calibrated LSBs
differ by 0.50% (``signoff sim signoff/kengro.toml agreement --corner slow``,
extracted core). At typical the largest difference is one code and both
searches end on code 15.

Cause
-----
The model takes each code's period from a run in which the code is set from
the start, while in the search the code changes 20 ns before cal_start. The
tap0 periods of the slow run, averaged over 10 ns bins of each 80 ns
calibration window, show that the ring has not settled:

======  ==========  ===========  ============  ===========
Step    Code        First 10 ns  Last 10 ns    Model
======  ==========  ===========  ============  ===========
1       0 to 32     1.0211 ns    1.0423 ns     1.0497 ns
2       32 to 48    0.9607 ns    0.9724 ns     0.9749 ns
3       48 to 40    1.0147 ns    1.0115 ns     1.0090 ns
4       40 to 44    0.9879 ns    0.9912 ns     0.9912 ns
======  ==========  ===========  ============  ===========

After a step up the ring starts fast and slows, and after a step down it
starts slow and speeds up, so the starving current overshoots the step and
returns with a time constant of about 45 ns. At code 32 the period is still
2.7% short 25 ns after the step. A scratch deck of the bias and the extracted
core alone at slow, as in the tuning bench, with the code stepped from 0 to 32
at 5 ns and the ring started at 25 ns, gave the same periods (1.0226 ns over
the first 10 ns of running, 1.0427 ns from 70 to 80 ns). In it vbn fell from
690.4 mV 5 ns after the step to 679.8 mV at 100 ns, and vbp rose from 379.7 to
390.3 mV, so the bias block sets the drift and neither the sequencer nor the
logic does. This fits the long tail of the bias
(note bias-settling-tail), in which the steered weights couple their drain
step onto the reference gate line and the line drifts back slowly. At
typical the first bin of a step lies within 0.5% of the model and the later
bins within 0.1%.

Status
------
Not fixed. The bench compares the search that the logic runs, so it keeps the
wait of one reference period, and the rows stay as they are. Either the bias
settles within that period (the open row bias_settling and the remaining
means in note bias-settling-tail), or the model carries the bias's step
response from a code-step run at each corner. The agreement_readings row is
missed at slow and stands open. The model_agreement row is met at slow, since
codes 43 and 44 differ by 0.5%, but a split at a larger step would miss it
(design review, finding 16).
