Sequencer
=========

``kengro_seq`` turns the hit, stop and calibration inputs into the ring's run and reset, the latches' sample pulse, and the strobe and valid outputs. It holds two set-reset latches and a chain of three delays, each a starved inverter charging a MIM capacitor from the fixed bias vseq, so its timing does not move with the DAC code and needs no kit flip-flop or delay cell. It has 70 transistors and three MIM capacitors.

Operation
---------

The start latch is set by a rising edge of hit while arm is high, cal_mode low and the channel not stopped. The edge is a window of three inverters with long channels (l = 0.8 um) in series with hit itself, so a level change of arm, cal_mode or the stop state never counts as an edge. In calibration the latch is set instead by cal_start, which the logic raises on a reference edge. Once set, the latch is cleared only by the self-timed reset or by clear, so a later hit edge with arm low (gating during a conversion) leaves it set.

The stop latch is set by a rising edge of the stop pin while cal_mode is low, through the same kind of window (l = 0.5 um). In calibration it is set only by cal_stop, and only while the start latch is set. The logic holds cal_stop high for a whole reference period, longer than the post-stop sequence, so without that condition the stop latch would set again after the reset.

``run`` is started and not stopped. The gate that forms it drives a two-inverter buffer (4/2 um, then 16/8 um), because run carries about 80 um of gate in the ring (the NMOS run switches, the run inverter and the charge-return switch). Driven by the gate alone, run took about 1 ns from hit to its midpoint at slow and fell over 0.5 ns after a stop, so the ring started late and slowly and ran on after the stop. ``rst`` is the complement of started. It holds ring and counter in reset from the end of a conversion until the next start, and is released together with run, 1 ns before the first counted edge.

After the stop latch sets, three delays follow:

1. settle: the keepers resolve a frozen stage, then sample rises and opens the latches. The sample gate is a NOR of the first ramp and strobe, and the core's sample buffer squares its edge.
2. sample window: the counter's ripple settles, then strobe rises and sample falls.
3. hold: the reset (done) clears the start latch, then the stop latch, and the chain unwinds through the three precharge PMOS, which ends the reset.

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
   * - vseq
     - in
     - gate of the bias's fixed 5 uA diode (w = 0.5 um, l = 0.3 um), mirrored for the three delays
   * - run, rst, sample
     - out
     - ring and latch control
   * - strobe, valid
     - out
     - to the logic's capture register

Delays
------

Each delay is a ramp of 5 uA, the current of the vseq diode into a foot device of the same size, on its capacitor to the trip of the next inverter. The ramps of the three corners come out alike (with the earlier 2.7 um settle capacitor the ramp took 1.8 ns at fast and 2.2 ns at slow in a scratch transient of the edge bench; freeze to sample is now 2.04 ns at fast and 3.28 ns at slow in the closing CI run), so the delays are sized at slow, where the keepers, the counter's ripple and the latches are slowest, and the dead time is longest there too, not at fast.

.. list-table::
   :header-rows: 1

   * - Delay
     - Capacitor
     - Rule at slow
     - At slow
   * - settle
     - 3.25 um square
     - sample at least 1.3 times the slowest phase-buffer resolution after the freeze
     - 3.28 ns against 2.43 ns (1.35 times)
   * - sample window
     - 1.2 um square
     - strobe after a count edge as late as that resolution and 1.3 times the full eight-stage ripple
     - 4.23 ns against 2.43 + 1.87 ns (0.96 times the ripple, missed)
   * - hold
     - 1.2 um square
     - valid stable at least 1 ns after strobe at every corner
     - 2.14 ns (1.30 ns at fast)

Times in this table are counted from the freeze. On the drawn core the phase buffers resolve more slowly at slow than on the schematics (2.43 against 1.65 ns), and the dead time leaves no room for both delays (note sequencer-sample-drawn-core). The settle rule is kept, and the window rule is missed at slow: a count edge as late as the slowest resolution, followed by the full 127 to 128 ripple, would settle 0.07 ns after strobe. The carry bench, whose stop comes 42 to 51 ps after the 128th rise of tap0, reads the right count at every corner with its strobe 2.6 times the ripple after that rise at slow, and a stop that falls within the slow-resolution band at that carry is not simulated. The miss stands in the pending list.

The slowest resolution is taken over the edge bench's swept stops at least 8 ps from the code step, and the keepers' time constants fitted on those stops (about 0.36 ns at slow, 0.17 ns at typical) hold only for stops 8 ps or more from the code step. Closer stops resolve more slowly. The latches stay transparent until strobe, but the count takes p0's edge through the tap inverter and the counter, a longer path than q0's. At slow a stop very close to a p0 crossing can resolve so late that q0 is captured high while the count misses its increment, and the code then reads 8 LSB low with no bubble flag. The edge bench's sweep in 2 ps steps does not show how close the stop must come, so how often a conversion reads low is not given here. The full ripple is that of the 127 to 128 carry (carry bench).

The reset pulse ends only after the chain has unwound, 0.08 to 0.32 ns after both latch outputs have crossed vdd/2. In a scratch transient of the edge bench's first run, stopped and started are at ground and startb and stoppedb above 80% of vdd when the reset ends, at every corner, so it is wide enough to clear both latches. The dead time is counted from the stop pin to the end of that pulse, because until then the start latch is held in reset and a hit edge cannot start a conversion.

The start latch's forward PMOS (0.6 um) lifts started inside the hit window at every corner, and the feedback PMOS of both latches are 0.2 um long so that the reset clears them within the dead time (see the notes on the start latch and the dead time). A scratch transient of the modes bench's first photon gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Hit window
     - started at vdd/2 before the window closes
   * - tt
     - 0.71 ns
     - 400 ps
   * - slow
     - 0.88 ns
     - 340 ps
   * - fast
     - 0.66 ns
     - 437 ps

Timing
------

From the edge bench (bias, core, counter and sequencer, start from a hit edge, stop 6 ns later for the first run, then stops swept in 2 ps steps across the first p0 edge) and the carry bench (stop pin crossing vdd/2 42 to 51 ps after the 128th rise of tap0). Runs: ``signoff sim signoff/kengro.toml edge --corner C`` and ``signoff sim signoff/kengro.toml carry --corner C`` for C in tt, slow and fast, with the extracted core.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - hit edge to run rising (start_ps)
     - 298 ps
     - 469 ps
     - 217 ps
   * - stop pin to run falling (freeze_ps)
     - 327 ps
     - 515 ps
     - 238 ps
   * - stop pin to sample rising (sample_ns)
     - 2.81 ns
     - 3.80 ns
     - 2.27 ns
   * - stop pin to strobe rising (strobe_ns)
     - 3.71 ns
     - 4.75 ns
     - 3.23 ns
   * - slowest resolution, stops 8 ps or more from the step (resolve_ns)
     - 0.70 ns
     - 2.43 ns
     - 0.44 ns
   * - slowest resolution of the sweep (resolve_near_ns)
     - 1.06 ns
     - 5.65 ns
     - 0.64 ns
   * - freeze to sample over the resolution (sample_margin_pct)
     - 255 %
     - 35 %
     - 368 %
   * - strobe rising to valid falling, worst of 17 runs (strobe_hold_ns)
     - 1.56 ns
     - 2.14 ns
     - 1.30 ns
   * - reset pulse, and done rising to both latches cleared (reset_ns, clear_ns)
     - 1.14, 0.99 ns
     - 1.75, 1.43 ns
     - 0.83, 0.76 ns
   * - stop pin to the end of the reset (dead_ns)
     - 5.69 ns
     - 7.59 ns
     - 4.82 ns
   * - 128th tap0 rise to the count settled (carry ripple_ns)
     - 1.09 ns
     - 1.87 ns
     - 0.69 ns
   * - 128th tap0 rise to strobe over the ripple (carry strobe_margin_pct)
     - 245 %
     - 157 %
     - 377 %

The logic's capture register can rely on the hold row, and the project holds it to at least 1.0 ns. The usable interval in a 256 ns laser frame is 256 ns less the longest dead time, 7.59 ns at slow. The reset pulse outlasts the clearing of both latches by 9% at fast, its tightest corner. At slow the carry run froze after a 129th rise of p0 and read count 129 with fine code 0, which the bench accepts because the count matches the rises of tap0 (note sequencer-run-drive). The sequencer's runs at the crossings outside CI are in the crossings page.
