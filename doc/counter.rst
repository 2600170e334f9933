Counter
=======

The counter is an 8-bit ripple counter of true single-phase clock (TSPC)
divide-by-two stages. It counts the rising edges of tap0, and its count and the
fine code of the latched phases belong to the same instant because both come
from the same ring phase.

Circuit
-------
Stage 0 is a positive-edge TSPC toggle clocked by clk. Stages 1 to 7 are the
complementary negative-edge TSPC toggle, each clocked by the output of the
stage before it. A stage toggles when the bit below it falls, so every output
node is a count bit directly and no output inverters are needed. Each stage
feeds its own output back to its data input.

Each stage has three dynamic nodes: the first-stage node x, the precharged node
y and the output. While rst is high every one of them is held statically:

* stage 0 needs clk high in reset (the ring reset state has p0 high). Its x is
  pulled low by an NMOS on rst and its y high by a PMOS on rstb,
  so c0 is driven low through the clocked NMOS stack. The x device is wider than
  the two series PMOS above it, so a low clk during reset only costs current;
* stages 1 to 7 see a low clock in reset (the bit below is 0). A PMOS on rstb
  holds y high, so the output is driven low and x is driven high
  by its own PMOS.

The sticky overflow bit uses the last two TSPC sections of a negative-edge
stage with its data input removed. Its node yo is held high by reset and
discharged the first time c7 is high. ovf rises when c7 then falls, that is
when the count wraps from 255 to 0, and only rst clears it.

The block has 86 transistor instances: stage 0 (11), stages 1 to 7 (10 each)
and the overflow bit (5). The inverted reset rstb comes from the sequencer,
whose valid output is exactly that signal, so the counter has no reset
inverter of its own.

=========  ======  ==================================================
Port       Dir     Function
=========  ======  ==================================================
clk        in      tap0, counted on its rising edge
rst        in      asynchronous reset, active high, held between conversions
rstb       in      complement of rst
c0..c7     out     count, c0 the LSB
ovf        out     set when the count wraps from 255 to 0, cleared by rst
vdd        supply  1.2 V core
vss        supply  ground
=========  ======  ==================================================

Sizes
-----
All devices are thin-oxide at l = 0.13u. In stage 0 the NMOS are 0.6u and the
PMOS 1u. In stages 1 to 7 the precharge pull-up stack (1u PMOS) and the output
pull-down (1u NMOS) are wide because a falling output takes two gate delays
and sets the ripple time of a carry. The devices on the clock input of the
next stage are kept at 0.3u (NMOS) and 0.6u (PMOS) to limit the load on each
count bit. The reset devices are 0.3u except the 0.5u x reset of stage 0.

Results at typical
------------------
Run: ``signoff sim signoff/kengro.toml counter --corner tt`` (schematic).

The testbench drives clk from a pulse source through two inverters, the second
of the size of the core's tap inverter, and rst and rstb through inverters.
Every output carries 2 fF (cparasitic) and an inverter of w = 0.6u and 0.3u.
rst is held high for 10 us with clk high. It is released, then 17 bursts of
16 edges follow at 1 GHz with 4 ns pauses, and the count and ovf are read 3 ns
after the last edge of every burst. After a second reset a burst of 20 edges
follows at 1.9 GHz, read 3 ns after its last edge. A ripple counter is read
in the channel only once the ring has frozen (3.8 ns after the stop), so the
bench reads it the same way.

=====================  ==========  =============================================
Figure                 Value       Note
=====================  ==========  =============================================
count_errors           0           17 readings, counts 16 to 256 and the wrap
count_errors_fast      0           20 edges at 1.9 GHz
ripple_ns              1.20 ns     clk edge to the last output within 10 % of a
                                   rail, 127 to 128 and 255 to 0 (ovf included)
droop_mv               13.3 mV     c7 while it floats high, counts 128 to 255
counter_power_uw       22.8 uW     counting in bursts at 1 GHz
=====================  ==========  =============================================

A carry ripples at about 130 ps a stage. Reading the count one clock period
after every edge at 1 GHz found 8 carries still in flight, with no edge lost
or added (see the note on the counter bench's sampling).

Open points
-----------
Only the typical corner was run. The droop was taken on c7 only, at typical,
and the internal nodes x and y were not probed. The fast corner at 85 C, where
leakage is far higher, was not run.
