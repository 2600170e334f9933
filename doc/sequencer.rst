Sequencer
=========

``kengro_seq`` turns the hit, stop and calibration inputs into the ring's run and reset, the latches' sample pulse, and the strobe and valid outputs. It holds two set-reset latches and a chain of three delays starved from vbn, so its timing follows the ring's current and needs no kit flip-flop or delay cell. It has 66 transistors and three MIM capacitors.

Operation
---------

The start latch is set by a rising edge of hit while arm is high, cal_mode low and the channel not stopped. The edge is a window of three inverters with long channels (about 0.35 ns) in series with hit itself, so a level change of arm, cal_mode or the stop state never counts as an edge. In calibration the latch is set instead by cal_start, which the logic raises on a reference edge. Once set, the latch is cleared only by the self-timed reset or by clear, so a later hit edge with arm low (gating during a conversion) leaves it set.

The stop latch is set by a rising edge of the stop pin while cal_mode is low, through the same kind of window. In calibration it is set only by cal_stop, and only while the start latch is set. The logic holds cal_stop high for a whole reference period, longer than the post-stop sequence, so without that condition the stop latch would set again after the reset.

``run`` is started and not stopped. ``rst`` is the complement of started. It holds ring and counter in reset from the end of a conversion until the next start, and is released together with run, 1 ns before the first counted edge.

After the stop latch sets, three delays follow, each a starved inverter charging a MIM capacitor from a vbn mirror of half the DAC current:

1. settle: the keepers resolve a frozen stage, then sample rises and opens the latches. The sample gate is a NOR of the first ramp and strobe, and the core's sample buffer squares its edge.
2. sample window: sample falls and strobe rises. By then the counter's ripple has settled.
3. hold: the reset clears the start latch, then the stop latch, and the chain returns at once because its falling edges are not starved.

valid is the buffered start latch and falls at the reset, so it is stable across strobe. It is also the inverted reset of the counter. clear resets both latches, and so the ring and the counter through rst. The phase latches are not cleared. They keep q until the next sample, and the logic reads q only on strobe.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - hit
     - in
     - detector output of the front end, high while the anode is above threshold
   * - arm, cal_mode, cal_start, cal_stop, clear, stop
     - in
     - 1.2 V inputs from the logic and the laser
   * - vbn
     - in
     - ring bias, mirrored for the three delays
   * - run, rst, sample
     - out
     - ring and latch control
   * - strobe, valid
     - out
     - to the logic's capture register

Timing
------

Measured at typical on the schematic by ``signoff sim signoff/kengro.toml edge --corner tt`` (bias, core, counter and sequencer, start from a hit edge, stop 2.5 ns later):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - hit edge to run rising (start_ps)
     - 304 ps
   * - stop pin to run falling (freeze_ps)
     - 218 ps
   * - stop pin to sample rising (sample_ns)
     - 1.75 ns
   * - stop pin to strobe rising (strobe_ns)
     - 3.83 ns
   * - strobe rising to valid falling, worst of 17 runs (strobe_hold_ns)
     - 2.40 ns
   * - stop pin to the stop latch clearing, ready for the next start (dead_ns)
     - 6.29 ns

The hold row is the output hold time that the logic's capture register can rely on, and the project holds it to at least 1.0 ns. The counter's worst carry takes 1.20 ns at typical (counter bench), well inside the 3.83 ns to strobe. Only the typical corner has been run.
