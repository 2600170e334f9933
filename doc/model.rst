Real-number model
=================

``kengro_model`` (``model/kengro_model.sv``) stands in for the analog macro
wherever a record is too long for transistors: the code density over all 2048
codes and the logic's own testbench. It has the macro's logic-facing ports, so
``kengro_ctrl`` drives it exactly as it drives the channel, and it reads every
figure it uses from a parameter table that the model bench writes from the
channel's own netlist at the corner of the run. Every figure on this page comes
from the model, with parameters from the extracted core.

Ports
-----

=====================  =====  ===================================================
Port                   Dir    Function
=====================  =====  ===================================================
hit                    in     rising edge of the front end's output, a photon
stop                   in     laser stop, rising edge
arm                    in     1 lets a hit edge start a conversion
cal_mode               in     1 in calibration: cal_start and cal_stop act, stop does not
cal_start, cal_stop    in     calibration run, rising edges
clear                  in     resets both latches and the sequence, q is kept
code[5:0]              in     DAC code, taken when a run starts
q[7:0]                 out    latched phases, q4 to q7 the complements of q0 to q3
count[7:0], ovf        out    period count and its wrap, 0 outside a conversion
strobe, valid          out    strobe after every stop, valid high from the start to the reset
=====================  =====  ===================================================

Equations
---------

A run starts at a start event t\ :sub:`s` (a hit edge, or cal_start in
calibration) and the ring's transition k, counted from 1 out of the reset
state (fine code 0), falls at

    t\ :sub:`k` = t\ :sub:`s` + λ\ :sub:`start` + (k + σ\ :sub:`k mod 8` + β\ :sub:`k`) P(c) / 8

where P(c) is the ring period at the DAC code c, σ\ :sub:`j` the offset of the
boundary of fine code j from its place in the period, and β\ :sub:`k` the bend
of transition k, positive where it comes late and held at its last value
beyond the table. A stop event
t\ :sub:`p` (stop, or cal_stop in calibration) freezes the ring at
t\ :sub:`f` = t\ :sub:`p` + λ\ :sub:`stop`. Transition k toggles true phase
k mod 4, so each of q0 to q3 is the parity of its own transitions before
t\ :sub:`f` (q0 starts high), and count is the number of rises of phase 0
modulo 256, ovf being set once it reaches 256. Each phase is counted on its
own, so skews large enough to reorder two transitions give the bubble that
the latches would give.

After the freeze, q, count and ovf take their new values at the sample
delay, strobe rises at the strobe delay, valid falls and count and ovf clear
at the reset delay, and the channel is ready for the next start at the ready
delay. The start and stop rules are those of the sequencer:

* a hit edge starts a run while arm is high, cal_mode low, clear low and the
  channel neither started nor stopped;
* a cal_start edge starts a run while cal_mode is high and the channel is
  neither started nor stopped;
* a stop edge sets the stop latch while cal_mode is low, started or not, so a
  stop without a start strobes with valid low;
* a cal_stop edge sets it while cal_mode is high and a run has started.

A photon between a stop and the end of its ready delay is lost, which is the
channel's dead time, λ\ :sub:`stop` plus the ready delay.

Parameter table
---------------

The table is plain text, one ``name index value`` line an entry, and lines
starting with ``#`` are comments. The model reads it at time 0 from
``+params=FILE``. A missing, repeated or unreadable entry, or an entry the
model does not know, stops the simulation with ``$fatal``. Times are in ns.

===================  ========  ==========================================================
Name                 Index     Entry
===================  ========  ==========================================================
period               0 to 63   ring period at each DAC code
skew                 0 to 7    boundary offset of each fine code, in LSB, mean zero
bend_count           0         number of bend entries, up to 4096
bend                 1 to N    bend of transition k, in LSB
start_latency_hit    0         hit edge to the origin of the transition line
start_latency_cal    0         cal_start edge to the origin of the transition line
stop_latency_stop    0         stop edge to the freeze
stop_latency_cal     0         cal_stop edge to the freeze
freeze_to_sample     0         freeze to new q, count and ovf
freeze_to_strobe     0         freeze to strobe rising
freeze_to_reset      0         freeze to valid falling
freeze_to_ready      0         freeze to the end of the reset
===================  ========  ==========================================================

Characterisation
----------------

``measure/model_char.py`` writes the table into the run folder of the model
bench from four decks, each built from a committed template, the corner's
header and the channel's netlist (``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``).
The extracted core is the netlist's leaf, and bias, sequencer, counter and
front end are their schematics. Every deck runs with a 10 ps step (note
model-time-step).

Period table (``benches/model_bias.sp``, ``benches/model_codes.sp``). The
bias is solved at the operating point of all 64 codes, which gives vbn at
each. The bias and the core with the counter's clock load, as in the tuning
bench, then run from reset at codes 0, 8 ... 56 and 63, and the period is the
mean from the third to the seventh rise of p0. The periods of the other codes
come from a natural cubic spline of ring frequency against vbn, which lies
within 0.003% of seven codes simulated between the knots at typical (note
model-characterisation-time).

Phase boundaries (``benches/model_phases.sp``). At the code whose period lies
nearest 1 ns, the bias and core run with the latches open, as in the dnl
bench, for 24 periods. The boundary of fine code j is the crossing of p(j)
rising and p(j+4) falling, and σ\ :sub:`j` is the offset of its mean place
over the last 20 periods, less the mean offset.

Latencies, bend and delays (``benches/model_channel.sp``). The whole channel,
with the front end and a bench SPAD at 1 V excess, runs at the same code one
calibration run of 80 ns, driven as the logic drives it, and one conversion
of 19.3 ns from a photon 60 ns after arm rises. The pins and the ring's eight
phases are read as follows.

* The line of the calibration run's transitions over its last 30 ns, skews
  taken out, gives the period and the origin, so λ\ :sub:`start` in
  calibration. Every transition's distance from that line is its bend.
* The conversion's first transitions keep their own bend, joined to the
  calibration run's over the conversion's last period, because the two starts
  differ (note model-start-history). The joined line's origin gives
  λ\ :sub:`start` for a hit.
* The freeze follows run's fall at vdd/2 by an offset that both readings
  bound, each lying after its last counted transition and before the next on
  its line, and the offset is the middle of the interval that both allow.
  λ\ :sub:`stop` is each stop edge to run's fall, plus that offset.
* The delays after the freeze are the conversion's sample, strobe, valid
  falling and done falling, at vdd/2.

The period table is then scaled by the ratio of the calibration run's period
to the table's at the same code, because the table reads each period just
after the start and the calibration line lies 50 to 80 ns into the run.

The bench checks itself as it goes: the number of transitions in each run
must match its reading to within one, and the model's equations must give
the conversion's code (``conversion_model_code`` beside ``conversion_code``).
Any failed simulation, missing edge or wave, or unparsed line ends the bench
with an error.

Search and code density
-----------------------

``measure/model_run.py`` compiles the model with ``kengro_decode``,
``kengro_ctrl`` and ``model/kengro_model_tb.sv`` under Icarus. The testbench
runs the logic's search from enable with laser stops every 256 ns running
through it, then one frame a photon. Every frame is 268 ns long: the full
range of 256 ns, the 8 ns that the dead time is held below at every corner,
and 4 ns of margin, and the bench fails if the model's dead time is not
below 8 ns. The stop ends each frame and the photon falls within it.

The photon times are stratified: the frame is cut into as many slots as there
are frames, each frame takes one slot in a seeded random order, and its photon
is uniform within that slot. The coverage is uniform as with independent
draws, but the count of every code is exact to about one hit, where
independent draws would leave an INL error of about 22.6/sqrt(N) LSB at
mid-scale with N hits a code. With 137 216 frames each code collects about
63 hits, so the INL is resolved to about 0.02 LSB.

Code 0 collects every interval shorter than the first transition, and code
2047 every one past the range through the overflow, so both are left out.
The DNL is each of codes 1 to 2046 against their mean count, and the INL is
taken at transitions 1 to 2047 against the line through the first and the
last (end-point INL). Photons in the dead time after a stop give a strobe
with valid low and are counted as lost.

For the agreement bench the module also offers ``search(params, folder)``,
the logic's search on the model for a given table, and ``reading(params,
code, folder)``, the model's calibration reading at a fixed code.

Results
-------

Run: the model bench of the closing CI run (``.ci/run``, ``signoff run
signoff/kengro.toml``), the same as ``signoff sim signoff/kengro.toml model
--corner tt,slow,fast``. Model, parameters from the extracted core.

=============================================  ==============  ==============  ==============
Figure                                         tt              slow            fast
=============================================  ==============  ==============  ==============
code characterised (period nearest 1 ns)       14              42              4
its calibration reading on transistors         639             639             635
its loss L = 80 ns / (P / 8) - reading (LSB)   1.41            1.07            0.21
period scale, calibration line over table      1.00041         0.99867         1.00402
bend of transition 1 (LSB)                     0.22            -0.12           0.83
start difference, calibration and conversion   0.57 LSB        0.72 LSB        0.01 LSB
conversion: interval, code on transistors      19.34 ns, 155   18.73 ns, 150   19.46 ns, 155
conversion: code from the model's equations    155             150             155
dead time, stop to the end of the reset        5.58 ns         7.45 ns         4.73 ns
model's search: final code, its reading        14, 639         44, 645         5, 645
model LSB at that code                         124.92 ps       123.91 ps       124.13 ps
photons lost in the dead time                  2858            3816            2421
hits a code, least and mean                    61, 64.0        61, 63.4        59, 63.5
DNL, codes 1 to 2046                           0.048 LSB       0.135 LSB       0.071 LSB
INL, at transition                             0.206 at 320    0.191 at 39     0.743 at 176
bench wall time in CI                          12.3 min        12.5 min        12.1 min
=============================================  ==============  ==============  ==============

The inl row (at most 1 LSB) is met at every corner, with least margin at
fast, where the first transition of a conversion lags the line of the later
ones by 0.83 LSB and the INL follows that bend over the first 200 codes. At
tt and slow the INL is 0.2 LSB, and the largest DNL is that of code 1 at
slow, whose lower boundary, the first transition, comes 0.12 LSB early. No
conversion gave a bubble, and the model's equations give the same code as the
transistors for the characterisation's own conversion at every corner.

The model's search:

======  ==========================================  =========================================  ==========
Corner  Trial codes                                 Readings                                   Final code
======  ==========================================  =========================================  ==========
tt      32, 16, 8, 12, 14, 15                       742, 652, 600, 627, 639, 646               14
slow    32, 48, 40, 44, 46, 45                      609, 655, 633, 645, 650, 647               44
fast    32, 16, 8, 4, 6, 5                          858, 740, 672, 635, 654, 645               5
======  ==========================================  =========================================  ==========

The logic's threshold is 645, so a trial bit is kept for a reading of at most
645. The channel bench's search on transistors, with a 50 ps step that reads
about 0.4% lower than the model's 10 ps decks (note model-time-step), is in
the README, and the comparison of the two belongs to the agreement bench.

Of the bench's time at typical, the bias deck takes 3 s, the codes deck
2.2 min, the phases deck 0.7 min, the channel run 7.3 min and the model's
search and code density 1.1 min, on one core of a machine shared with other
runs. The characterisation is over the 10 minutes planned for it, mostly
from the channel run's 80 ns calibration run and the conversion on about
400 transistors with a 10 ps step.

Not modelled
------------

* Bias settling after a code step: the period of a code holds from the start
  of the run, while the bias bench shows 31 to 49 ns to 0.1% after a step.
* The bias's memory of earlier runs: one bend table serves every start (note
  model-start-history).
* Noise and mismatch: the model is deterministic, and the bench runs without
  mismatch samples.
* Keeper resolution near a frozen edge: a transition is either before the
  freeze or after it, with no metastable window.
* The count while the ring runs: count and ovf change only at the sample
  delay and are 0 outside a conversion.
* cal_start outside calibration: the circuit's start latch takes cal_start
  whatever cal_mode is, the model only while cal_mode is high. The logic
  raises it only in calibration.
* The front end: the model starts from the hit edge, so the photon's detector
  latency is not part of a model interval.

Planted fault
-------------

``tests/faults/replica_length.patch`` gives the p replica tail of the ring's
bias charge return a gate length of 1.3 um instead of 0.13 um, in the ring
schematic and the layout alike, so LVS of the core still matches. Its
``[[fault]]`` in ``signoff/kengro.toml`` remakes the layout and must fail
the inl_typical row, the inl row at typical alone, so that CI runs one model
bench for it rather than one at each corner (note ci-run-time).

It was checked at typical in a copy of the project with the patch applied and
``make layout`` run: the copy's core passes DRC and LVS (``signoff run
signoff/kengro_core.toml --only drc,lvs``), and ``signoff sim
signoff/kengro.toml model --corner tt`` gives:

=====================================  ===============  ===============
Figure                                 Design           Planted fault
=====================================  ===============  ===============
bend of transition 1                   0.22 LSB         8.54 LSB
period scale                           1.00041          1.09778
model's search: final code, LSB        15, 123.70 ps    14, 125.66 ps
DNL                                    0.042 LSB        0.235 LSB
INL, at transition                     0.198 at 272     7.995 at 104
=====================================  ===============  ===============

The first transition of every conversion then comes 8.5 LSB after the line
of the later ones, and the first periods run about 10% short while the bias
recovers from the replica's charge, so the INL misses the row by a factor of
8. Typical was chosen because a run takes
13 minutes and the bend is large at every corner. The copy ran the branch as
it stood before the operating points moved into their own deck, which
changes no figure.

In the closing CI run the fault gave an INL of 8.0 LSB at typical and 5.9 LSB
at slow, but the bench stopped at fast: under the fault the sequencer's done
node starts high from the operating point and falls at 1.1 ns, and the
characterisation expected exactly two falls. It now takes the first fall of
done after each strobe as the end of that run's dead time, and on a patched
copy ``signoff sim signoff/kengro.toml model --corner fast`` gives an INL of
8.57 LSB under the fault, against 0.743 LSB on the design. The CI run on
commit b33241a, the last to try the fault on the inl row, caught it at every
corner (5.93 to 8.57 LSB).
