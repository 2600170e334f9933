Crossings
=========

The locked corners pair slow transistors with low supply, low temperature and
the worst-case passives, and fast transistors with high supply, high
temperature and the best-case passives. ``make crossings`` runs each block's
shortest bench once at the crossings that they leave out, on the schematic:

=========  ======================================================  =======================================
Name       Crossing                                                Configuration
=========  ======================================================  =======================================
slow_hot   ss, 1.08 V, 85 C, wcs passives, 3.0 V front end         ``signoff/kengro.toml --corner slow --at temp=85``
fast_low   ff, 1.08 V, 85 C, bcs passives, 3.6 V front end         ``signoff/kengro.toml --corner fast --at vdd=1.08``
fast_wcs   ff, 1.32 V, 85 C, wcs passives, 3.6 V front end         ``signoff/crossings/kengro.toml --corner fast_wcs``
slow_bcs   ss, 1.08 V, 0 C, bcs passives, 3.0 V front end          ``signoff/crossings/kengro.toml --corner slow_bcs``
=========  ======================================================  =======================================

The benches are rearm (front end, at 3 V excess bias), bias, noise (one starved
half stage and the running ring with its latch cells), counter (at 3.0 GHz,
and at 1.3 GHz at the slow process) and modes (sequencer and logic). The ring's
tuning bench already runs every process at 1.08 and 1.32 V and 0 and 85 C in
CI, so it is not repeated here. Nothing in this page is a sign-off, and none of
these runs is part of CI. The limits named are those of the rows that the
bench carries at the locked corners.

The results below were taken before the drawn core became the channel's leaf,
with the ring and latch schematics, the earlier latch cell and a DAC base of
47 units, and have not been run again since. ``make crossings`` now runs the
modes bench on the extracted core.

Results
-------
===================================  ==========  ==========  ==========  ==========  ======================
Figure                               slow_hot    fast_low    fast_wcs    slow_bcs    Limit or budget
===================================  ==========  ==========  ==========  ==========  ======================
rearm_ns (rearm)                     28.2        26.8        25.5        28.2        at most 50
threshold_v (rearm)                  0.451       0.513       0.757       0.365       0.3 to 0.8
n1_margin_mv (rearm)                 36.5        25.8        19.6        47.4        at least 0
settle_ns (bias)                     48.9        31.3        31.2        49.0        at most 20, missed
tau_ns (bias)                        8.1         4.1         4.1         9.9         budget 2.5
dac_step_max_pct (bias)              1.21        1.22        1.23        1.21
bias_power_uw (bias)                 68          75          96          65          budget 60 at tt
period_ns at code 32 (noise)         1.054       no figure   0.773       1.013
precision_lsb (noise)                0.188       no figure   0.183       0.158       at most 0.5
freeze_resolve_ns (noise)            0.086       no figure   0.212       0.114
count_errors, idle (counter)         0           0           0           0           0
count_errors_fast (counter)          0 (1.3)     0 (3.0)     0 (3.0)     0 (1.3)     0, clock in GHz
ripple_ns (counter)                  2.11        1.19        0.81        2.14
largest droop, mV (counter)          22 (x7)     77 (x7)     140 (c7)    7 (x7)      budget 100 at fast
false_starts (modes)                 0           0           0           0           0
lost_conversions (modes)             0           0           0           0           0
cal_stop_errors (modes)              0           0           0           0           0
===================================  ==========  ==========  ==========  ==========  ======================

At fast_low the counter also ran at 1.3 GHz, with no count error. Each figure
comes from ``build/crossings/BENCH.CROSSING.log`` of one ``make crossings``
run.

What failed
-----------
* The bias settling misses one reference period at every crossing, as it does
  at the locked corners (row bias_settling, in the pending list). Its time
  constant is over the budget everywhere.
* The noise bench gave no figure at fast_low: the DC sweep of the half stage
  that finds its trip point stopped at vin = 0.697 V without convergence
  ("trouble with node iref"). The same bench runs at the three locked corners
  and the other three crossings. Listed in the pending list.
* At fast_wcs the counter's output c7 drifted by 140 mV while low over the
  float, against the droop budget of 100 mV at the fast corner, though the
  count was right. The stronger leakage of ff transistors at 85 C meets the
  slower wcs wire, which the locked fast corner does not pair. Listed in the
  pending list.
* detector_threshold at fast_wcs is 0.757 V, 5% inside its 0.8 V bound, the
  smallest margin of these runs.

Every other figure is within its limit or budget at every crossing, and no
block stopped working.
