CI run: past the two-hour limit of a landing
============================================

What failed
-----------
A ``.ci/run`` that took 108 min on this machine (kengro's benches 86 min,
its planted faults 20 min, kengro_core 2.3 min) ran past the 120 minutes that
a landing's CI is given, and was stopped before its verdict.

Cause
-----
The file times of that run's folders show where the time went. The agreement
bench at fast was the last run to start, at 25.6 min, because the runs are
taken in the order of the specification's rows and the 15 dnl samples and the
three model benches come before it. It then ran for 60 min, the last 9 of them
alone. The planted replica fault reruns its row, inl, at every corner, and
each of the three faults gets two of the eight cores, so its three model
benches of 10.5 min ran in two rounds, 20 min in all. Each dnl sample also
measured the periods of codes 0, 32 and 63, three of its ten transients, which
no row reads and which the tuning bench gives.

Attempts that gave nothing
--------------------------
* The KLU solver: the first 200 ns of the channel deck at typical took 303 s
  against 319 s with the default solver. The time goes into the model
  evaluation (5.9 s of 7.2 s of a 60 ns run), not the matrix.
* The model's channel deck with the transistor decks' step control (trtol 1,
  steps of up to 0.2 ns) in place of 10 ps steps: 11,785 points against
  21,954, but 6.9 min against 6.5, and the freeze window moved from 26 to
  53 ps (``signoff sim signoff/kengro.toml model --corner tt`` on a copy).
* A larger truncation tolerance on the transistor decks was already ruled out
  by the ring period (note agreement-truncation).

Fix
---
* The dnl deck measures only what the fine_dnl row reads, the trim and the
  27 periods at the trimmed code. The five samples at typical give the same
  trim codes and DNL figures as before, in 3.9 min for the five
  (``signoff sim signoff/kengro.toml dnl --corner tt``, extracted core).
* The agreement bench characterises the model while its transistor deck runs,
  each in its own folder with one thread, so it holds two cores for about ten
  minutes of its run. At slow it printed every line of the earlier run and
  took 36.8 min beside one other simulation (``signoff sim
  signoff/kengro.toml agreement --corner slow``).
* The replica fault is tried on the inl_typical row, the inl row at typical
  alone, so it runs one model bench. With the patch it read 7.995 LSB there,
  in 11 min (``signoff run signoff/kengro.toml --only faults`` on a copy).

The next ``.ci/run``, on commit 3895a3a, took 91 min (kengro's benches 77 min,
its faults 12 min, kengro_core 2.5 min). The agreement bench at fast still
started last, at 27 min, because the model benches beside the agreement's
characterisations took 15 min instead of 10.5, and it ended with the channel
at fast.

The closing ``.ci/run``, on commit 66158cf with the same benches, took 76 min
(kengro's benches 66 min, its faults 9 min, kengro_core 1.4 min), with the
agreement bench at fast starting at 23 min.
