Logic: 300 uW for a 50 MHz control block
========================================

What failed
-----------
The stock flow of the logic gave 299 uW at typical with OpenSTA's default activity, for 77 flip-flops and 382 cells. The analog macro draws 455 uW over its power frame (channel bench at typical), so the channel and its logic would have drawn about 750 uW against the 0.5 mW of the specification's power row, which is judged on the macro alone. On the earlier layout of the flow page the estimate had still given 264 uW with every input held still. Run: ``make flow`` (the flow bench's command) on the logic before the changes below, routed layout.

Cause
-----
The sg13g2 flip-flop's Liberty tables charge most of its internal power to the clock pin, about 3 uW at 50 MHz whatever its data does, and 57 of the flip-flops were clocked by the reference on every edge. In a conversion only the toggle synchroniser has work on every edge: the sequencing registers stand still in Convert, and the result registers change once a laser period. The clock trees added 113 uW with 24 sg13g2_buf_8, four levels of them for the 57 sinks of clk on a block 120 um across.

OpenSTA's default activity cannot show the effect of a clock gate, so the power is now also taken with the activity of a gate-level run. ``benches/rtl_activity.sv`` runs the routed netlist (``results/6_final.v`` with the kit's cell models) under Icarus around the real-number model with the tt table, through one search with laser stops every 256 ns and then 40 laser frames with a photon in each, and dumps the netlist's nets over those 40 frames (10.24 us). OpenROAD reads the dump with ``read_vcd`` and annotates every pin of the netlist. On the stock layout, with the same report steps run by hand, this gave 285 uW (169 uW flip-flops, 113 uW clock tree), so the activity of the data was never the issue.

Attempts
--------
Each attempt is one run of ``make flow``, and the kept one was run again as ``signoff sim signoff/kengro.toml flow`` with the same figures. Power is at typical on the routed layout, with the gate-level activity (VCD) and with the default activity. Slack is the worst of slow and fast with the 5% derate, and the violations are the sum of the flow bench.

.. list-table::
   :header-rows: 1

   * - Layout
     - Change
     - VCD power
     - Default power
     - Setup slack
     - Hold slack
     - Violations
     - Cells
   * - stock
     - none
     - 285.0 uW
     - 299.3 uW
     - 0.427 ns
     - 0.120 ns
     - 0
     - 382
   * - 1
     - clock gates on the sequencing and the results
     - 62.2 uW
     - 284.4 uW
     - 0.395 ns
     - 0.119 ns
     - 0
     - 412
   * - 2
     - clock tree of sg13g2_buf_2, ``-delay_buffer_derate 0``
     - 49.4 uW
     - 243.3 uW
     - 0.424 ns
     - 0.103 ns
     - 0
     - 413
   * - 3
     - clock tree of sg13g2_buf_2, ``-no_insertion_delay``
     - 38.4 uW
     - 231.9 uW
     - 0.423 ns
     - 0.097 ns
     - 0
     - 404

Attempt 1 places two sg13g2_lgcp_1 cells in ``kengro_ctrl``. The sequencing and search registers are clocked only while the state is not Convert with enable high, or not Idle with enable low, and the result registers only on a new capture or while code_ready or empty_frame is high. Each gate is open whenever a register of its group can change, so the logic is cycle for cycle the same, and the testbench, the reset test and the lint pass unchanged. In conversion the flip-flops dropped from 169 to 23.5 uW, of which the three synchroniser stages take 9.3 uW. The clock tree stayed at 35.5 uW, because TritonCTS balanced the latency of the ungated sinks against the two gated trees with five delay buffers and kept its sg13g2_buf_4 and sg13g2_buf_8 on the running root. The default-activity figure barely moves, because OpenSTA propagates the full clock through a clock gate.

Attempt 2 restricts the tree to sg13g2_buf_2 and asks for no delay buffers with ``-delay_buffer_derate 0``. The smaller buffers took the clock tree to 22.8 uW, but the CTS log still reports six delay buffers inserted on the root while balancing the latency of clk, so the derate did not reach them.

Attempt 3 keeps the sg13g2_buf_2 tree and switches the latency balancing off with ``-no_insertion_delay``. The CTS log then has no balancing step and no delay buffer, and the clock tree fell to 11.5 uW. The gated sinks now see the clock up to 0.8 ns later than the synchroniser. The hold repair covers the data paths, and the worst hold check at fast is the removal of rst_n at the sequencing registers with 0.097 ns, above the 0 of the flow_hold_slack row though just below the repair's 0.1 ns margin.

Result
------
Attempt 3 is kept. In conversion the logic draws 38.4 uW at typical with the gate-level activity, 7.4 times less than the stock layout's 285 uW. The three synchroniser stages take 9.2 uW, the running root of the clock tree about 6.6 uW, the two clock gates 2.0 uW and the result registers about 8 uW. The default-activity figure is 232 uW, because OpenSTA passes the full clock through both gates. Together with the macro's 455 uW at typical the channel draws about 493 uW. The flow bench prints the gate-level figure as ``power_uw`` and the default-activity figure as ``power_default_uw``. Lint, ``make reset-test`` (0 unknown outputs), ``make rtl-test`` (failures 0 on all four tables) and ``make rtl`` pass, and the planted fault tests/faults/ctrl_unreset.patch, re-cut for the moved lines, still reads 22 unknown outputs in the reset test.
