DAC code at typical
===================

Until the calibration search exists, the DAC code is a pin of the channel, and the benches hold it at 32. The code was chosen by the trim search of the dnl bench, which runs the core with the latches open and keeps each bit from the MSB while the period stays at or above 1.000 ns.

Run: ``signoff sim signoff/kengro.toml dnl --corner tt --samples 0`` (schematic, no mismatch).

.. list-table::
   :header-rows: 1

   * - Code
     - Period
   * - 0
     - 1.188 ns
   * - 32
     - 1.001 ns
   * - 63
     - 0.902 ns
   * - 32, trimmed, over 20 periods
     - 0.9998 ns

The search ended at 32. The channel bench at the same code reads 636 for its 80 ns calibration interval, at or below the 639 that the search will accept, so code 32 is also the code that the search would keep at typical.

The same search gives code 0 at the fast corner, where the period at code 0 is still only 0.92 to 0.95 ns, and finds no period at all at the slow corner, where the ring runs at about 1.55 to 1.9 ns over the codes. No pinned code serves those corners. They wait for a wider tuning range and the search.
