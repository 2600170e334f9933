Control logic
=============

``kengro_ctrl`` is the synthesisable logic beside the analog macro. It captures every conversion on strobe, decodes the fine code, hands out the 11-bit code in the reference clock domain, and runs the start-up sequence that gates the SPAD, takes one calibration reading and ungates. The search on the DAC code is not built yet, so the DAC code stays a pin of the channel and the calibration reading is recorded, not acted on.

Capture and decode
------------------

The capture register is clocked by the macro's strobe and holds valid, ovf, count and q. The macro keeps them stable for at least 1.0 ns after strobe rises (the sequencer's hold delay). A toggle on every strobe crosses into the reference domain through three flip-flops, and a change of the toggle marks a new capture. Conversions therefore must be at least three reference periods (60 ns) apart, which the 256 ns laser period gives.

``kengro_decode`` takes the true phases q0 to q3 as a Johnson code whose zero is the state just after p0 rose (q0 = 1, q1 = q2 = q3 = 0). With q0 high the fine code is the number of ones in q1 to q3, with q0 low it is 4 plus the number of zeros. A state outside the Johnson code, or a complement q4 to q7 that does not disagree with its true phase, sets ``code_bubble``. The code is ``8 * count + fine``, and an overflow gives 2047 with ``code_overflow`` set.

Sequencing
----------

.. list-table::
   :header-rows: 1

   * - State
     - Outputs
     - Next
   * - Idle
     - arm low, cal_mode low
     - CalClear when enable is high (cal_mode rises)
   * - CalClear
     - clear for one period
     - CalSettle
   * - CalSettle
     - one period for the bias, cal_start on the next edge
     - CalCount
   * - CalCount
     - cal_stop four periods after cal_start
     - CalRead
   * - CalRead
     - waits for the capture, at most seven periods
     - Ungate, dropping cal_mode
   * - Ungate
     - arm high, cal_done high
     - Convert
   * - Convert
     - a result for every valid strobe, ``empty_frame`` for a strobe without a start
     - Idle when enable falls

cal_mode falls one period before arm rises, and the macro's start latch only takes a hit edge while arm is high, so a SPAD still above the detector threshold when the gate opens gives no start. A missing calibration strobe sets ``cal_timeout``.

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
   * - arm, cal_mode, cal_start, cal_stop, clear
     - out
     - to the macro, registered
   * - code[10:0], code_ready, code_bubble, code_overflow, empty_frame
     - out
     - conversion result, code_ready high for one period
   * - cal_code[10:0], cal_done, cal_timeout
     - out
     - calibration reading

In ngspice the logic runs through d_cosim under Icarus (``benches/channel_logic.sv`` wraps it and prints each result), with 2 ps on the input bridges and 5 ps in the co-simulation. Its outputs reach the macro through a 60 ps edge and 2 kOhm, and every macro output carries a 2 fF standard-cell input.
