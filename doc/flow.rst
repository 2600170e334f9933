Logic flow
==========

``kengro_ctrl`` and ``kengro_decode`` are taken from SystemVerilog to a routed
layout by the kit's stock OpenROAD flow (ORFS under ``$FLOW_HOME``, platform
ihp-sg13g2, sg13g2_stdcell). ``make flow`` runs ``flow/run.sh``, which starts
the flow from synthesis in an empty ``build/flow``, with the flow's work,
results, logs, reports and objects folders all inside it. OpenROAD and Yosys
get two threads. The script then times the routed layout once more at each
corner (``flow/report.tcl``) and prints the figures through
``measure/flow_report.py``. A failed flow step, a missing report or an
unparsed line ends the run with a non-zero exit.

Settings
--------

The design's settings are in ``flow/config.mk``. Everything else is the
platform's default.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - reads the SystemVerilog casts and enums of the logic as written
   * - CORNERS
     - slow fast
     - repair at both corners in one session, with the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty files
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold repair with margin at the fast corner
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 35 %, 0.60
     - a small block with room for hold buffers
   * - MAKE_TRACKS
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cell grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     - shorter global and detailed routing
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 50 um
     - the Liberty fanout limit of 8 binds the clock tree, and with 100 um the root buffer drove 16 branches
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells

Constraints
-----------

``flow/kengro_ctrl.sdc`` holds two clocks. clk is the 50 MHz reference and the
main clock. strobe clocks the capture register and is given a period of 60 ns,
the shortest spacing of two conversions that the toggle synchroniser accepts.
Every timing figure carries a derate of 5%, early and late, on cells and nets,
and a clock uncertainty of 0.1 ns for setup and 0.05 ns for hold.

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
     - Reason
   * - q, count, ovf, valid
     - against strobe: settled 0.5 ns before strobe rises, held 1.0 ns after it
     - the sequencer opens the latches about 0.9 ns before strobe and lets the count ripple settle ahead of it, and holds the outputs at least 1.0 ns after strobe (row strobe_hold, 1.30 ns worst at fast on the extracted core)
   * - arm, cal_mode, cal_start, cal_stop, clear, dac_code
     - against clk: at the port within 2 ns of the reference edge, no earlier than the edge, 10 fF load
     - the macro sees the logic's edges close to the timing of the channel bench, and the load covers about 5 fF of wire and the macro's input gates (2 kOhm of wire adds about 10 ps)
   * - code, code_ready, code_bubble, code_overflow, empty_frame, cal_code, cal_done, cal_timeout
     - against clk: 20% of the period outside, 10 fF load
     - ordinary synchronous outputs
   * - enable, rst_n
     - against clk: 20% of the period outside
     - ordinary synchronous inputs, with rst_n checked for recovery and removal
   * - drivers
     - sg13g2_buf_1 on strobe and the macro's outputs, sg13g2_buf_4 on clk, enable and rst_n
     - the macro's output stages are small

Two crossings are constrained as exceptions, each with its reason in the SDC.
From strobe to clk a path may take at most 10 ns, counted from the register's
clock pin, and has no hold check. A search step reads the capture register one
reference period after cal_stop without the synchroniser (logic page,
Calibration search). Strobe follows cal_stop at the pin by at most the 8 ns
dead time and cal_stop leaves within 2 ns of its edge, so the capture must
reach the step's registers within the remaining 10 ns. The toggle
synchroniser's first stage shares the bound. From clk to strobe the same bound
holds. cal_mode enters the capture register and rst_n its resets, and both are
steady around every strobe that can carry a start, because cal_mode changes
only before the first cal_start and one period after the last cal_stop, before
arm rises.

``check_setup`` reports no unconstrained endpoint, missing delay or clock
problem, and the report script fails if it does.

Results
-------

Run: ``signoff sim signoff/kengro.toml flow``, which runs ``make -s flow``.
The figures come from the routed layout with the parasitics that OpenRCX
extracts with the platform's rules, timed in one OpenROAD session with the
slow and fast Liberty files as two corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - routing DRC errors of the detailed router
     - 0
     -
   * - antenna violations (check_antennas)
     - 0
     -
   * - unrouted nets
     - 0
     -
   * - slew, capacitance and fanout violations, slow and fast
     - 0
     -
   * - violations, the sum of the four above
     - 0
     - flow_violations, at most 0
   * - worst setup slack, slow and fast
     - 0.437 ns, 0.418 ns
     - flow_setup_slack, at least 0
   * - worst hold slack, slow and fast
     - 0.359 ns, 0.116 ns
     - flow_hold_slack, at least 0
   * - cells without fillers
     - 377
     -
   * - cell area
     - 6661 um2
     -
   * - die area, with the platform's power rings
     - 25805 um2
     -
   * - power at typical (1.2 V, 25 C)
     - 302 uW
     -

The worst setup path runs from the macro's inputs into the capture register,
and its slack is set by the 0.5 ns settling budget before strobe. The worst
hold paths are register to register in the reference domain at the fast
corner, where the repair stops at its 0.1 ns margin. The macro's inputs hold
with 0.85 ns to spare at fast, and the crossing paths take at most 1.74 ns of
their 10 ns. The outputs to the macro arrive 1.15 ns after the reference edge
at slow. The flow took about 2.5 minutes of wall time on two threads.

Power is OpenSTA's estimate with the typical Liberty file, the extracted
parasitics and its default activity (0.1 transitions per clock period on the
inputs, propagated through the logic), with clk at 50 MHz and strobe at the
256 ns laser period. The flip-flops take 57% and the clock tree 38%. Their
Liberty tables charge most of the flip-flops' internal power to the clock
edges, so with every input held still the estimate still gives 264 uW. The
architecture asks that the logic and the channel's 455 uW (channel bench at
typical) stay below 500 uW together. With this estimate the sum is about
760 uW, so that budget is missed.

Not done
--------

The flow's KLayout DRC (``drc`` target of ORFS with the platform's minimal
deck, run once by hand after ``make flow``) reports 15 items on the logic's
GDS, every one a density or fill rule (AFil, GFil, M1.j/k to M5.j/k, M1Fil to
M5Fil, TM1.c/d, TM2.c/d), which the chip's fill must meet, and no width,
spacing or enclosure error. With the flow's own density fill (USE_FILL = 1)
11 density items remain. This DRC is not part of the flow bench, LVS of the
logic's GDS was not run, and the logic has no configuration of its own in
sign-off. Both corners use the one nominal
OpenRCX extraction, not maximum and minimum RC. The skew between cal_start and
cal_stop at the macro's pins, which adds to the 80 ns calibration window, is
bounded only by the 2 ns output budget and is not reported. The power has no
activity from a simulation of the logic.
