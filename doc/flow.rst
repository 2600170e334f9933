Logic flow
==========

``kengro_ctrl`` and ``kengro_decode`` are taken from SystemVerilog to a routed
layout by the kit's stock OpenROAD flow (ORFS under ``$FLOW_HOME``, platform
ihp-sg13g2, sg13g2_stdcell). ``make flow`` runs ``flow/run.sh``, which starts
the flow from synthesis in an empty ``build/flow``, with the flow's work,
results, logs, reports and objects folders all inside it. OpenROAD and Yosys
get two threads. The script then runs the routed netlist under Icarus for
its activity (``benches/rtl_activity.sv``, see Power below), times the routed
layout once more at each corner and estimates its power (``flow/report.tcl``),
and prints the figures through ``measure/flow_report.py``. A failed flow step,
a failed activity run, a missing report or an unparsed line ends the run with
a non-zero exit.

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
   * - CTS_ARGS
     - the stock sink clustering and clock-net repair, clusters of 8, buffers every 50 um, ``-buf_list sg13g2_buf_2``, ``-no_insertion_delay``
     - the Liberty fanout limit of 8 binds the clock tree, and with 100 um the root buffer drove 16 branches. The small buffer and the missing latency balancing keep the running root of the clock tree small (note logic-power)
   * - FILL_404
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
     - 0.439 ns, 0.423 ns
     - flow_setup_slack, at least 0
   * - worst hold slack, slow and fast
     - 0.331 ns, 0.097 ns
     - flow_hold_slack, at least 0
   * - cells without fillers
     - 404
     -
   * - cell area
     - 6579 um2
     -
   * - die area, with the platform's power rings
     - 26512 um2
     -
   * - power at typical (1.2 V, 25 C) in conversion, gate-level activity (``power_uw``)
     - 38.4 uW
     -
   * - of which OpenSTA's sequential and clock groups
     - 23.4 uW, 11.5 uW
     -
   * - power at typical with the default activity (``power_default_uw``)
     - 232 uW
     -

The worst setup paths at slow are the outputs to the macro, which leave the
sequencing registers behind their clock gate and reach the pins 1.46 ns after
the reference edge, and the macro's inputs into the capture register, whose
slack is set by the 0.5 ns settling budget before strobe (0.46 ns). The worst
hold check at fast is the removal of rst_n at the sequencing registers, whose
clock arrives up to 0.8 ns after the synchroniser's because the clock tree is
not balanced across the gates. The clock gates' enables meet their setup and
hold checks (hold 0.20 ns at fast). The macro's inputs hold with 0.83 ns to
spare at fast, and the strobe to clk crossing takes at most 2.07 ns of its
10 ns. These path figures were read with ``report_checks`` on the bench's
layout. The flow bench took about 5 minutes of wall time on two threads.

Power
-----

Both power figures are OpenSTA's estimate with the typical Liberty file and
the extracted parasitics, with clk at 50 MHz and strobe at the 256 ns laser
period. They differ in the activity.

``power_uw`` takes the activity of every net from a gate-level run.
``benches/rtl_activity.sv`` runs the routed netlist with the kit's Verilog
cell models under Icarus, around the real-number model of the macro with the
typical table (``tests/cases/rtl_tt.txt``). Laser stops arrive every 256 ns
from 100 ns after enable, the search runs once, and from the second stop after
cal_done the bench places a photon in each of 40 frames at intervals of 2 to
242 ns drawn from a fixed sequence. The nets are dumped over those 40 frames
(10.24 us), and OpenROAD reads the dump with ``read_vcd``. The run must give a
result or an empty frame for every frame, and every pin of the netlist must
take its activity from the dump, or the bench fails. The figure is therefore
the power in conversion, the channel's steady state.

``power_default_uw`` uses OpenSTA's default activity (0.1 transitions per
clock period on the inputs, propagated through the logic). It passes the full
clock through both clock gates, so it counts every flip-flop as clocked on
every edge and shows only the saving of the smaller clock tree.

``kengro_ctrl`` clocks its sequencing and result registers through two
sg13g2_lgcp_1 gates (logic page, Clock gating), so in conversion only the
three synchroniser stages, the gates and the root of the clock tree run on
every reference edge. The synchroniser takes 9.2 uW, the root of the clock
tree about 6.6 uW and the gates 2.0 uW. The specification's power row of
0.5 mW at typical is judged on the macro's transistors (455 uW in the channel
bench), and with the logic's ``power_uw`` beside it the sum is about 493 uW. The stock flow gave
299 uW with the default activity and 285 uW with the gate-level activity
before the gates and the leaner clock tree (note logic-power).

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
bounded only by the 2 ns output budget and is not reported. The gate-level
activity run has no delays (the cells' specify blocks are not used), so
glitches are not counted, and it covers one scenario, a photon in every frame
on the typical table. The power of the search, which runs once after enable,
is not in ``power_uw``.
