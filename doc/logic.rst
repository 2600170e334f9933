Control logic
=============

``kengro_ctrl`` is the synthesisable logic beside the analog macro. It captures every conversion on strobe, decodes the fine code, hands out the 11-bit code in the reference clock domain, and runs the start-up sequence that gates the SPAD, searches the DAC code of the ring and ungates.

Capture and decode
------------------

The capture register is clocked by the macro's strobe and holds valid, ovf, count and q, together with the logic's own cal_mode. The macro keeps its outputs stable for at least 1.0 ns after strobe rises (the sequencer's hold delay). A toggle on every strobe crosses into the reference domain through three flip-flops, and a change of the toggle marks a new capture. Conversions therefore must be at least three reference periods (60 ns) apart, which the 256 ns laser period gives.

``kengro_decode`` takes the true phases q0 to q3 as a Johnson code whose zero is the state just after p0 rose (q0 = 1, q1 = q2 = q3 = 0). With q0 high the fine code is the number of ones in q1 to q3, with q0 low it is 4 plus the number of zeros. A state outside the Johnson code, or a complement q4 to q7 that does not disagree with its true phase, sets ``code_bubble``. The code is ``8 * count + fine``, and an overflow gives 2047 with ``code_overflow`` set.

Calibration search
------------------

On enable the logic gates the SPAD, raises cal_mode and issues clear, then searches the 6-bit DAC code from the MSB. Each step sets its trial bit, waits one reference period for the bias, pulses cal_start on a reference edge and cal_stop four periods (80 ns) later, and keeps the bit only if the step's reading is at most the threshold T. A reading that ends with the counter's overflow, an invalid capture, or no strobe before the step's decision counts as above T. After the sixth step cal_mode falls, and one period later arm and cal_done rise. The sequence is counted in reference edges from the first edge that sees enable:

.. list-table::
   :header-rows: 1

   * - Edge
     - Action
   * - 0
     - cal_mode high, arm low
   * - 1
     - clear for one period, dac_code 0
   * - 2
     - trial bit 5 set
   * - 3, 7
     - cal_start, cal_stop
   * - 8
     - bit 5 kept or cleared, trial bit 4 set
   * - 9 to 38
     - five more steps of six periods
   * - 38
     - bit 0 decided, cal_mode low
   * - 39
     - arm high, cal_done high

The search ends 39 reference periods after the first edge, so cal_done follows enable by 780 to 800 ns. Laser stops keep arriving through the search, and the sequencer ignores them while cal_mode is high.

The threshold is the module parameter ``Threshold``, T = 640 (1 + s/2) − L − 1, where s is the largest frequency step between adjacent codes and L the reading lost to the start and stop latencies of a calibration run. The last term is there because the reading is a whole number: a reading of at most T accepts a ring up to 640 f − L < T + 1 (note logic-threshold-floor). The channel bench measures L at each corner from the tap0 period across the 80 ns window, at the step whose period lies nearest 1 ns: on the drawn core 0.16 at typical (code 14), 0.02 at slow (code 42) and -0.48 at fast (code 4). The largest step of the drawn ring is s = 1.71 % (tuning bench, fast, 0 C, 1.32 V), so the rule gives T = 644.3 to 644.9, and T is 645. The channel bench's search and LSB at each corner are in the results of the README.

A step decides on the capture register one period after cal_stop, without the synchroniser. This is a timing exception: the strobe of a calibration run follows cal_stop by at most the dead time (below 8 ns), so the capture is stable 12 ns before the reference edge that reads it. The step also compares the capture toggle with its value at cal_start to see that a strobe came. The last step's toggle still reaches the synchroniser after the search has ended, and the recorded cal_mode keeps it from being taken as a conversion.

Sequencing
----------

.. list-table::
   :header-rows: 1

   * - State
     - Outputs
     - Next
   * - Idle
     - arm low, cal_mode high
     - CalClear when enable is high
   * - CalClear
     - clear for one period, dac_code 0, trial bit 5
     - CalTrial
   * - CalTrial
     - trial bit set on dac_code
     - CalBias
   * - CalBias
     - one period for the bias, then cal_start on the next edge
     - CalCount
   * - CalCount
     - cal_stop four periods after cal_start
     - CalRead
   * - CalRead
     - trial bit kept or cleared, next trial bit set
     - CalBias, or Ungate after bit 0 with cal_mode low
   * - Ungate
     - arm high, cal_done high
     - Convert
   * - Convert
     - a result for every valid strobe, ``empty_frame`` for a strobe without a start
     - Idle when enable falls

cal_mode falls one period before arm rises, and the macro's start latch only takes a hit edge while arm is high, so a SPAD still above the detector threshold when the gate opens gives no start. A step without a strobe sets ``cal_timeout``.

Clock gating
------------

The sequencing and search registers and the result registers are clocked through two of the kit's integrated clock gates (sg13g2_lgcp_1), whose latch holds the enable while the clock is low. Each gate is open whenever a register of its group can change, so the logic behaves edge for edge as without the gates.

.. list-table::
   :header-rows: 1

   * - Gate
     - Registers
     - Open when
   * - sequence_gate
     - state, periods, trial, toggle_at_start, the outputs to the macro, cal_code, cal_done, cal_timeout
     - enable high and the state not Convert, or enable low and the state not Idle
   * - result_gate
     - code, code_ready, code_bubble, code_overflow, empty_frame
     - a new capture, or code_ready or empty_frame high

The three synchroniser stages take every reference edge, and the capture register takes every strobe. In conversion the sequencing gate stays closed and the result gate opens for two edges a laser period. Synthesis (``SYNTHESIS`` defined) places the kit cell. Simulation and the lint use a latch and an AND gate with the same function, written in ``kengro_ctrl.sv`` itself, so the logic keeps its two source files. The power in conversion is on the flow page.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk, rst_n, enable
     - in
     - 50 MHz reference, asynchronous reset, channel enable
   * - strobe, valid, ovf, q[7:0], count[7:0]
     - in
     - from the macro
   * - arm, cal_mode, cal_start, cal_stop, clear, dac_code[5:0]
     - out
     - to the macro, registered
   * - code[10:0], code_ready, code_bubble, code_overflow, empty_frame
     - out
     - conversion result, code_ready high for one period
   * - cal_code[10:0], cal_done, cal_timeout
     - out
     - reading of the last search step, end of calibration, a step without a strobe

In ngspice the logic runs through d_cosim under Icarus (``benches/channel_logic.sv`` wraps it and prints each search step, each strobe and each result), with 2 ps on the input bridges and 5 ps in the co-simulation. Its outputs, the DAC code among them, reach the macro through a 60 ps edge, 2 kOhm and 5 fF of wire, and every macro output carries a 2 fF standard-cell input.

Search in the channel bench
---------------------------

The channel bench runs the search with laser stops every 256 ns, three of them inside the search. The post script takes the ring period P from the tap0 rises inside each step's 80 ns window (the first five periods left out) and L = 80 ns / (P / 8) − reading at the step whose period lies nearest 1 ns. Run: ``signoff sim signoff/kengro.toml channel --corner tt,slow,fast``, extracted core.

Its figures at each corner are in the README's calibration table.

The Icarus reset test (``make reset-test``) reads no unknown output during or after reset, and its planted fault, which leaves cal_code out of the reset, reads 22.

Testbench
---------

``benches/rtl_test.sv`` runs ``kengro_ctrl`` around the real-number model of the macro (``model/kengro_model.sv``) under Icarus and checks every result against the model's own equations, which it evaluates from the same parameter table. ``make rtl-test`` first lints the logic with ``verilator --lint-only -Wall`` (``make lint``), where any warning fails, then runs the testbench once for each table in ``tests/cases`` and prints ``failures`` as the sum of the four runs. The tables of the tt, slow and fast corners are written by ``tests/cases/rtl_tables.py`` from the tuning figures of the ring page (code 0, code 63 and the floor at each corner's own supply and temperature), the sequencer's timing table and the L of each corner. The overflow table is the typical one with every code from 32 up at 0.25 ns, so that a calibration run of those codes wraps the counter. The photon (hit) and the laser stop are driven by the testbench with 5 ns and 2 ns pulses.

.. list-table::
   :header-rows: 1

   * - Check
     - Passes when
   * - search_time, search_steps, search_code
     - cal_done within 1000 ns of enable, every step's reading and decision equal to the equations, no timeout, the final code that the equations give
   * - search_lsb
     - the LSB at the final code within s/2 of 125 ps, with s the table's largest step or the 1.71% that the threshold is set for, whichever is larger
   * - search_quiet, search_stops_ignored
     - no result or empty frame from enable until 150 ns after cal_done, with laser stops every 256 ns through the search and at least one inside a calibration run
   * - interval and code checks
     - intervals of 1.84, 35.3, 130.0 and 240.0 ns, and intervals centred on codes 64, 1024 and 1930, convert to the code of the equations
   * - fine_0 to fine_7
     - codes 320 to 327, every fine code once
   * - shortest, longest, overflow
     - a photon 10 ps before the stop converts, the interval of code 2047 converts without overflow, and the interval of code 2055 gives 2047 with code_overflow
   * - gating
     - arm forced low for 10 ns in a conversion, with a hit edge while it is low and another after it, leaves the first photon's code
   * - photon_before_strobe
     - a photon 1 ns after the stop starts nothing, and the next stop gives an empty frame
   * - restart
     - enable falls and rises with a start left set, and the second search repeats the first step for step, then converts a 100 ns interval
   * - overflow table
     - the trial of code 32 reads 2047 with the overflow and its bit is cleared

Each check counts one failure when it is missed. Run: ``signoff sim signoff/kengro.toml rtl``.

.. list-table::
   :header-rows: 1

   * - Table
     - Final code
     - LSB
     - Failures
   * - tt
     - 14
     - 124.65 ps
     - 0
   * - slow
     - 43
     - 124.20 ps
     - 0
   * - fast
     - 5
     - 124.16 ps
     - 0
   * - overflow
     - 14
     - 124.65 ps
     - 0

With the earlier threshold of 646, from the rule without its last term, the slow table ended on code 44 with a reading of 646 and an LSB 1.06% short, outside the 0.86% that s/2 allows (note logic-threshold-floor). In scratch runs with three slips in the logic (a calibration capture taken as a conversion, clear left out of the start-up, and the overflow ignored in both the reading and the decision of a step) the testbench counted failures, so each of those cases is covered.
