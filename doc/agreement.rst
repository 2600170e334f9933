Model agreement
===============

The agreement bench holds the real-number model against the transistors on the
calibrated LSB. It runs the logic's calibration search on the whole channel,
converts one long interval on the searched code, characterises the same netlist
at the same corner with the model's characterisation, and runs the model's own
search. The specification asks for model and transistors to agree on the
calibrated LSB within 2%. A model whose search ends one code away from the
transistors' differs from them by a whole frequency step (up to 1.8%), so the
bench also compares the two calibration readings at every trial code of the
transistors' search, which must agree within one code.

Bench
-----

The transistor run is ``benches/agreement.sp``, a deck that
``measure/agreement.py`` fills in with the corner's header, the channel's
netlist from signoff (bias, sequencer, front end and counter schematics with
their estimated wire loads, and the extracted core) and the project's root.
It is the channel bench cut down to what the figures need. The logic
(``kengro_ctrl`` in its d_cosim wrapper) runs under Icarus inside ngspice, the
macro's outputs carry standard-cell loads, and the logic's outputs reach the
macro through 2 kOhm and 5 fF.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 10 ns
     - enable rises
   * - 85 to 765 ns
     - six search steps, cal_start every 120 ns and cal_stop 80 ns after it
   * - 100.37, 356.37, 612.37 ns
     - laser stops inside calibration runs 0, 2 and 4, which the sequencer ignores
   * - 805 ns
     - arm and cal_done rise
   * - 868.37 ns
     - laser stop with no photon (an empty frame)
   * - 884.37 ns
     - photon, 240 ns before the next stop
   * - 1124.37 ns
     - laser stop that ends the conversion
   * - 1230 ns
     - end, after the logic has printed the conversion's result

The SPAD is the bench model at 1 V excess bias, and the anode has recharged
from vddh for 79 ns when the photon arrives. Only the photon trigger, the stop
pin, cal_start, cal_stop and tap0 are saved.

The deck keeps the truncation tolerance of 1 that ngspice sets when XSPICE
devices are present. With ngspice's usual tolerance of 7 the run takes less
than half the time, but the ring period comes out 0.43% long and the readings
three codes low against the characterisation's 10 ps steps (note
agreement-truncation).

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is taken
   * - ``transistor_code``
     - DAC code at the end of the transistors' search, from the logic's
       ``kengro calibrated`` line
   * - ``lsb_transistor_ps``
     - mean tap0 period over the 240 ns conversion on that code, divided by 8.
       The tap0 rises between the photon and the stop are taken, the first
       five left out for the start bend, and the period is the span of the
       rest over their count (about 235 periods)
   * - ``model_code``
     - DAC code at the end of the model's own search, with the parameter table
       that the model's characterisation writes for this netlist and corner
   * - ``lsb_model_ps``
     - the model's period at ``model_code``, from that table, divided by 8
   * - ``lsb_error_pct``
     - 100 x \|lsb_model_ps / lsb_transistor_ps − 1\|, the row model_agreement
       (at most 2.0%)
   * - ``reading_difference_max``
     - largest \|transistor reading − model reading\| over the six trial codes
       of the transistors' search, the row agreement_readings (at most 1).
       The transistor readings come from the logic's ``kengro step`` lines, and
       the model's from a run of the model at each fixed code, driven as one
       search step

The bench also prints each side's six steps with trial code, reading, kept
flag and period (the transistors' from the tap0 rises of each 80 ns window,
the first five left out), and the code and period of the conversion.

A missing or garbled log line, a step without strobe, a conversion that does
not give one clean code, a photon-to-stop interval other than 240 ns, fewer
than 200 tap0 periods, a waveform file that ends early, an ngspice error or a
failed model characterisation ends the bench with a non-zero exit and no
figure.

Results
-------

Transistors: extracted core. Model: parameters from the extracted core.
Run: the agreement bench of the closing CI run (``.ci/run``, ``signoff run
signoff/kengro.toml``), the same as ``signoff sim signoff/kengro.toml
agreement --corner tt,slow,fast``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - transistor_code
     - 14
     - 43
     - 5
   * - model_code
     - 14
     - 44
     - 5
   * - lsb_transistor_ps
     - 124.976
     - 124.527
     - 124.070
   * - lsb_model_ps
     - 124.922
     - 123.906
     - 124.125
   * - lsb_error_pct (model_agreement, at most 2.0)
     - 0.043
     - 0.498
     - 0.044
   * - reading_difference_max (agreement_readings, at most 1)
     - 1
     - 10, missed
     - 1

The readings of the six steps, transistors against model, at the transistors'
trial codes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trial codes
     - Transistors
     - Model
   * - tt
     - 32, 16, 8, 12, 14, 15
     - 742, 653, 601, 627, 640, 646
     - 742, 652, 600, 627, 639, 646
   * - slow
     - 32, 48, 40, 44, 42, 43
     - 619, 662, 632, 647, 639, 643
     - 609, 655, 633, 645, 639, 642
   * - fast
     - 32, 16, 8, 4, 6, 5
     - 859, 740, 672, 636, 654, 645
     - 858, 740, 672, 635, 654, 645

At typical and fast the readings agree within one code. At typical the
transistors' tap0 periods in the search lie 0.03 to 0.06% above the model's
table, about the 0.05% by which the deck's step control lengthens the period
against the characterisation's 10 ps steps (note agreement-truncation). At fast
they lie 0.05 to 0.17% below it, the most at code 32.

At slow the first steps read far above the model, because the bias overshoots
each code step and returns over about 45 ns, so the ring runs 2.7% fast
25 ns after the first code step (note agreement-bias-step). The
model takes its periods from runs with the code set from the start and does
not carry this. The searches then end one code apart. The LSB still agrees
within 0.5%, because the frequency step between codes 43 and 44 is small, but
the agreement_readings row is missed at slow and stands open.

Run time
--------

The model is characterised while the transistor deck runs, each with one
thread in its own folder, so the bench holds two cores for about ten minutes
and takes about as long as its transistor run. In the CI run on commit 3895a3a,
with eight runs sharing the cores, the whole bench took 48.8 min at tt,
41.2 min at slow and 50.2 min at fast.

The first runs of the bench, ``signoff sim signoff/kengro.toml agreement
--corner tt`` and the same at slow and fast, ran the two parts one after the
other, with the earlier threshold of 646. Their searches and readings are
those of the table above, except that the transistors and the model both ended
on code 15 at tt.

=======  ===========  =================
Corner   Transistors  Characterisation
=======  ===========  =================
tt       49.9 min     12.3 min
slow     40.9 min     13.3 min
fast     52.8 min     10.1 min
=======  ===========  =================

The transistor run simulates 1.23 us, with the ring running for 720 ns (six
calibration runs of 80 ns and the 240 ns conversion). It takes 80,000 points,
about 2.3 times as many as with ngspice's usual truncation tolerance, which the
ring period cannot afford (note agreement-truncation). The bench's limit is
120 minutes.
