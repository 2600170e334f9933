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
and sets the ripple time of a carry. In stages 3 to 7 the devices on the
clock input are kept at 0.3u (NMOS) and 0.6u (PMOS) to limit the load on each
count bit. The reset devices are 0.3u except the 0.5u x reset of stage 0.

Stage 1 toggles at half the top rate, and its output must rise within one
tap0 period (333 ps at 3.0 GHz). Its output PMOS pair is therefore 1.2u, its
first-node pull-down pair 0.6u and its y discharge 0.45u, and the output PMOS
pair of stage 2 is 0.8u (see the note on the counter's top rate).

Testbench
---------
The testbench drives clk from a pulse source through an inverter and then
an inverter of the size of the core's tap inverter (0.3u and 0.15u), with the
3 fF wire of the channel on tap0. rst and rstb come through inverters. Every
output carries 2 fF (cparasitic) and an inverter of w = 0.6u and 0.3u.

rst is held high for 10 us with clk high. It is released, then 17 bursts of
16 edges follow at 1 GHz with 4 ns pauses, and the count and ovf are read 3 ns
after the last edge of every burst (count_errors, row idle_count). After a
second reset, a burst of 136 edges at the top rate fclk crosses the 63 to 64
and 127 to 128 carries, and a burst of 124 more crosses the wrap to 4 with
ovf set. Each is read 6 ns after its last edge (count_errors_fast). fclk is
a parameter of the deck, 3.0 GHz by default, 1.2 times the ring's period of
0.45 ns or more at code 63 at the fast corner. A ripple counter is read in
the channel only once the ring has frozen, so the bench reads it the same
way.

ripple_ns is the time from the clock edge at vdd/2 to the last output within
10 % of its rail on the 127 to 128 carry and the wrap to 0, ovf included, at
1 GHz. droop_mv is the largest drift of a floating node of stage 7, whose
clock c6 holds for 80 ns in the 1 GHz count: y7 high for counts 0 to 63, c7
low for 64 to 127, x7 high and y7 low for 128 to 191 and c7 high for 192 to
255, each from 3 ns after the edge of c6 to just before the next.
c0_low_v and c0_high_v give the swing of c0 in the first top-rate burst, and
x7_peak_v and y7_peak_v the highest level of those two nodes in the 1 GHz
count.

Results
-------
Runs: ``signoff sim signoff/kengro.toml counter --corner tt --at fclk=3.0e9``,
``--corner fast --at fclk=3.0e9`` and ``--corner slow --at fclk=1.3e9``
(schematic). The row idle_count reads count_errors at every corner, fast_count
reads count_errors_fast at typical and fast, and fast_count_slow reads it at
slow with fclk at 1.3 GHz.

=================  =======  =======  =======  ===========================
Figure             Typical  Slow     Fast     Note
=================  =======  =======  =======  ===========================
count_errors       0        0        0        row idle_count
count_errors_fast  0        0        0        3.0 GHz, slow at 1.3 GHz
ripple_ns          1.27 ns  2.18 ns  0.79 ns  worst carry
droop_mv           24 mV    15 mV    83 mV    budget 100 mV at fast
c0_low_v           0.15 V   0.05 V   0.05 V   lowest c0 at the top rate
c0_high_v          0.82 V   1.14 V   1.36 V   highest c0 at the top rate
x7_peak_v          1.367 V  1.290 V  1.439 V  above vdd, see open points
y7_peak_v          1.276 V  1.156 V  1.376 V
counter_power_uw   24.7 uW  19.5 uW  32.1 uW  counting in bursts at 1 GHz
=================  =======  =======  =======  ===========================

The largest drift at fast is that of x7 (83 mV over 76 ns), which starts the
float about 90 mV above vdd and ends it just above vdd. The strobe delay of
the sequencer must exceed the slow ripple by 30 %, so it must come at least
2.83 ns after the last counted edge.

Top rate
~~~~~~~~
Each line is ``signoff sim signoff/kengro.toml counter --corner C --at
fclk=F`` with the listed crossing added as ``--at``.

=====================  ========  =================  ===========  =========
Corner, at             fclk      count_errors_fast  ripple_ns    droop_mv
=====================  ========  =================  ===========  =========
tt                     3.3 GHz   3                  1.27         24
fast                   4.0 GHz   0                  0.79         83
fast, vdd=1.08         3.0 GHz   0                  1.19         77
fast, temp=0           3.0 GHz   0                  0.79         49
slow                   3.0 GHz   3                  2.18         15
slow                   1.6 GHz   3                  2.18         15
slow, temp=85          1.3 GHz   0                  2.11         22
slow, vdd=1.32         2.0 GHz   0                  1.26         28
=====================  ========  =================  ===========  =========

The fast corner counts at 3.0 GHz at both temperatures and at 1.08 V, and
still at 4.0 GHz. The slow corner cannot count at 3.0 GHz: c0 stays low
(c0_high_v 0.002 V), because the tap inverter cannot swing stage 0's clock
input at that rate. It counts at 1.3 GHz, 1.2 times its ring's code-63
frequency of about 1.1 GHz, and fails at 1.6 GHz, so fast_count_slow holds it
at 1.3 GHz. At typical the limit lies between 3.0 and 3.3 GHz. c0 swings only
between 0.15 and 0.82 V at 3.0 GHz and between 0.05 and 0.27 V at 3.3 GHz, so
typical counts at 3.0 GHz without margin. The tap inverter in the core, not
the counter, sets both limits (see the note on the tap drive). The 1.3 GHz of
the slow row follows the ring's code-63 period at slow, which is not final.

Open points
-----------
Only the schematic has been run. The opposite-passive crossings were not run.

The dynamic nodes of the toggle stages rise above vdd when their own output
rises. x7 reaches 1.367 V at typical, 1.46 V at the fast process at 0 C and
1.538 V at the slow process at 1.32 V, and y7, the gate of the output NMOS,
reaches 1.276, 1.39 and 1.407 V there. This breaks the budget that holds
thin-oxide gates within the corner's vdd, and it is not fixed (see the note
on the floating nodes).
