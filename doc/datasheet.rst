kengro datasheet
================

kengro is an 11-bit photon-timing channel on IHP SG13G2 for time-correlated single-photon counting. The avalanche of a stacked SPAD starts a gated, current-starved ring oscillator of four pseudo-differential stages, and the laser-synchronous stop freezes it. The eight ring phases, 125 ps apart, are latched into the three fine bits, and an 8-bit ripple count of the 1 ns ring periods gives the coarse bits, so 2048 codes cover 256 ns. At start-up the logic counts the ring against the 50 MHz reference and searches the 6-bit DAC code that sets the ring's starving current, so the LSB is set to 125 ps at any process, supply and temperature and holds at the supply and temperature of the last search (Function).

The channel consists of the analog macro ``kengro`` (front end, bias, sequencer, drawn core of ring and latch cells, counter) and the synthesised logic ``kengro_ctrl``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Core supply vdd
     - 1.08 to 1.32 V
   * - Front-end supply vddh
     - 3.0 to 3.6 V
   * - Temperature
     - 0 to 85 C
   * - Reference clock
     - 50 MHz
   * - Reference current iref
     - 10 uA, sourced
   * - SPAD excess bias
     - 1 to 3 V, cathode biased off chip

The corners of every figure below are typical (tt, 1.2 V, 3.3 V, 27 C), slow (ss, 1.08 V, 3.0 V, 0 C, wcs resistors and capacitors) and fast (ff, 1.32 V, 3.6 V, 85 C, bcs resistors and capacitors). The tuning rows also cover each process at 1.08 and 1.32 V and at 0 and 85 C.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - anode
     - inout
     - 0 to vddh
     - SPAD anode, with the cathode held at breakdown plus excess bias
   * - iref
     - in
     - current
     - 10 uA reference of the bias
   * - stop
     - in
     - vdd
     - laser-synchronous stop, rising edge
   * - clk
     - in
     - vdd
     - 50 MHz reference of the logic
   * - rst_n
     - in
     - vdd
     - asynchronous reset of the logic, active low
   * - enable
     - in
     - vdd
     - a rising level starts the calibration, then conversions follow
   * - code[10:0]
     - out
     - vdd
     - conversion result, 8 times the count plus the fine code
   * - code_ready
     - out
     - vdd
     - one reference period for each valid conversion
   * - code_bubble, code_overflow
     - out
     - vdd
     - the phase state was outside the Johnson code, the counter wrapped (code 2047)
   * - empty_frame
     - out
     - vdd
     - a stop came without a photon
   * - cal_done, cal_timeout
     - out
     - vdd
     - the search has ended, a search step saw no strobe
   * - dac_code[5:0], cal_code[10:0]
     - out
     - vdd
     - code of the starving-current DAC, reading of the last search step

Between the macro and the logic run arm, cal_mode, cal_start, cal_stop, clear and code[5:0] (logic to macro) and q[7:0], count[7:0], ovf, strobe and valid (macro to logic). The logic page describes them.

Function
--------

Between conversions the ring and the counter are held in reset. A rising edge of the SPAD's detector output sets the start latch while arm is high, and the ring runs from the Johnson state just after phase 0 rose. Every stop edge sets the stop latch, so a photon just before the stop gives a small code rather than a missed stop. On stop the starving current is cut, the keepers resolve any stage frozen mid-transition, the phase latches sample, and strobe rises once the counter's ripple has settled. The logic captures q, count, ovf and valid on strobe, decodes the fine code and presents the 11-bit code in the reference domain three reference periods later. A self-timed reset then clears the sequencer, ring, latches and counter.

On enable the logic gates the SPAD, raises cal_mode, clears the macro and searches the DAC code in 6 steps from the MSB. Each step sets its trial bit, waits one reference period for the bias, runs the ring from cal_start to cal_stop four reference periods later, and keeps the bit if the reading is at most the threshold T = 645. The search ends on the code whose 80 ns reading is nearest above 640, within half a frequency step. Laser stops arriving during the search are ignored. The LSB holds at the supply and temperature of the last search. After vdd or the temperature changes, enable must fall and rise again to repeat the search.

Timing
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
     - Source
   * - calibration done after enable
     - 795 ns
     - 795 ns
     - 795 ns
     - channel bench, extracted core
   * - dead time, stop to the end of the self-timed reset
     - 5.69 ns
     - 7.59 ns
     - 4.82 ns
     - edge bench, extracted core
   * - q, count, ovf and valid stable after strobe
     - 1.56 ns
     - 2.14 ns
     - 1.30 ns
     - edge bench, extracted core
   * - front end re-armed to 90% of 3 V excess bias
     - 26.6 ns
     - 28.8 ns
     - 25.3 ns
     - rearm bench, schematic

The usable window runs from a photon-to-stop interval of about 1 ns, where code 0 lies, to the laser period less the longest dead time, 248.4 ns in a 256 ns frame, because a photon that arrives within the dead time after the previous stop is lost. An interval longer than the 2048 codes sets code_overflow and reads 2047. Conversions must be at least three reference periods (60 ns) apart, which the 256 ns laser period gives.

Results at every corner
-----------------------

Every row of the specification and every row of the project's own, the worst figure at each corner from the run named below. The Source column says whether the figure comes from the extracted layout of the drawn core, from schematics, from the model or from the logic. A corner marked "not a row" is outside the row's corners (for example the power row, which stands at typical).

.. include:: datasheet_rows.rst

The fine_dnl figures are the spacing of the ring's phase transitions at the latch inputs, with the latch cells as their load. They leave out the freeze's own offsets, which move each latched code boundary by a different amount, so the DNL of the latched code can be several times larger.

LSB
---

The uncalibrated LSB is the tap0 period over 8 with the DAC code held, taken from the tuning bench at the corner's own supply and temperature. Code 32 is the search's first trial, and codes 63 and 0 are the ends of the tuning range. The calibrated LSB is the channel bench's, from two stops 32 ns apart after the search in the same run.

.. include:: datasheet_lsb.rst

Area
----

The drawn core is measured on its layout. The other blocks are not drawn, so their area is estimated from their device footprint (each MOS finger with its diffusion and gate ends, MIM capacitors and resistors by size) scaled by the ratio of the drawn core's area to its own footprint. The bias is the largest block because of its long DAC units (l = 10 um), which set the DAC's matching.

.. include:: datasheet_area.rst

Power
-----

The power row of the specification is taken on the macro's transistors in the channel bench, on both supplies over a 256 ns frame that converts a 240 ns interval, after the search. The logic's share comes from the stock flow: OpenSTA's estimate on the routed layout with the typical Liberty file, with the activity of a gate-level run of 40 conversions (flow page, Power).

.. list-table::
   :header-rows: 1

   * - Part
     - Power at typical
     - Source
   * - analog macro, vdd and vddh
     - 451 uW
     - channel bench, extracted core
   * - logic ``kengro_ctrl``, in conversion
     - 38.4 uW
     - flow bench, routed layout, gate-level activity
   * - channel with its logic
     - 489 uW
     - sum

With OpenSTA's default activity the logic's estimate is 232 uW, because that activity passes the full clock through the logic's clock gates. Within the macro the ring, the latch cells and the bias draw more than their shares of the architecture's budget (README, Power), and the macro as a whole stays below the row.

Curves
------

Ring period against DAC code at the three corners, from the model bench's characterisation on the extracted core (nine codes simulated, the others interpolated on the bias's own operating points, model page). The dashed line is the 1 ns that the search aims for.

.. image:: period_code.png

DNL and end-point INL over the 2048 codes by code density on the model, after the model's own search, at the three corners (model bench).

.. image:: linearity.png

Code against interval at the three corners, from the channel bench on the extracted core. The lower plot shows each code's distance from the line through the shortest and longest interval, which is the conversion row's code error.

.. image:: code_interval.png

The drawn core, ring in the middle rows and the eight latch cells around it (layout script, rendered by KLayout).

.. image:: kengro_core.png

Runs
----

Every figure of this datasheet comes from the CI run of the project (``.ci/run`` on a clean clone, which runs ``signoff run`` on ``signoff/kengro.toml`` and ``signoff/kengro_core.toml``) at commit 906f525, unless a section names another run. The tables of results, LSB and area and the plots are written by ``measure/datasheet.py`` from that run's folders (``make datasheet`` reads the tree's own ``build/signoff``, and ``--run`` and ``--core`` name other folders), and the layout picture by ``make layout-png``. The model's figures are from the model, with its parameters characterised on the extracted core at the same corner. The rows that stand open are listed in ``signoff/pending`` and in the README.
