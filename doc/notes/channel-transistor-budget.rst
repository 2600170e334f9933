Channel: transistor budget
==========================

What failed
-----------
The first cuts of the blocks added up to 373 transistors against the channel's budget of 350, which bounds the run time of the channel bench.

Cause
-----
The sequencer took 73 against 40, and every latch cell carried its own tap inverter although only phase 0 drives the counter.

Fix
---
The tap inverter left the latch cell. The core places one on cell 0 and a matching 0.6 fF gate load on the other seven (14 fewer). The sequencer's sample gate reads the first delay's ramp directly in a NOR with strobe, so clear no longer opens the latches (6 fewer), and cal_start sets the start latch alone (1 fewer). The counter takes its inverted reset from the sequencer's valid output, which is exactly that signal (2 fewer). The channel now holds 350.
