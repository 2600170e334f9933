Sequencer: run pulse after the self-timed reset
===============================================

What failed
-----------
In the first cut the self-timed reset cleared the start and stop latches together. The stop latch fell first, so run (started and not stopped) rose for 0.5 ns after every conversion and the ring ran again before rst caught it. Seen in a scratch transient of the sequencer alone at typical.

Cause
-----
The reset of the stop latch was as strong as that of the start latch, and the start latch's output rises through a weak keeper.

Fix
---
The stop latch's reset device is in series with a device on startb, so stopped clears only after started has. run no longer moves after the reset.
