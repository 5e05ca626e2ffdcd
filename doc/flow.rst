Sequencer flow
==============

The sequencer (rtl/sequencer.sv, module ``sequencer``) is placed and routed on sg13g2_stdcell by
the kit's stock OpenROAD-flow-scripts flow for ihp-sg13g2. ``make flow`` runs flow/run.py, which
calls the flow's own Makefile with flow/config.mk and writes every output under build/flow/. Yosys
reads the SystemVerilog through its built-in read_slang frontend (``SYNTH_HDL_FRONTEND = slang``).
The flow bench (benches/flow.py) runs the same script and prints the figures that signoff holds to
the rows flow_violations, flow_setup_slow, flow_setup_fast, flow_hold_slow and flow_hold_fast.

Constraints
-----------

flow/constraint.sdc holds the clock and port constraints that every step of the flow reads.

- ``clk`` at 10 MHz (100 ns), with 0.5 ns of setup uncertainty.
- Input and output delays of 20 ns (20% of the period) on every other port, inputs driven by
  sg13g2_buf_1 and outputs loaded with 20 fF.
- A derate of 5% on every cell and wire delay, data and clock alike: late paths are 1.05 times
  slower and early paths 0.95 times faster.

The uncertainty is for setup only. Applied to hold as well, it asked the flow for 0.5 ns of hold
margin at the fast corner on every short register path, and clock tree repair stopped at its
buffer limit (RSZ-0060) with 188 endpoints still failing.

Corners
-------

The flow loads both Liberty corners in every step (``CORNERS = slow fast``), so timing repair and
the final timing see both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
   * - slow
     - sg13g2_stdcell_slow_1p08V_125C
   * - fast
     - sg13g2_stdcell_fast_1p32V_m40C

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - DIE_AREA, CORE_AREA
     - 210 x 210 um, core 20 to 190 um
     - Synthesis gives 12,870 um2 of cells, so a 170 um core is about half full. The power ring
       needs the 20 um between core and die edge.
   * - PLACE_DENSITY
     - 0.60
     -
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.05 ns, 0.1 ns
     - Repair aims a little above zero, so that the final extraction does not undo it.
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - The Liberty fanout limit of 8 binds the clock tree's leaves too, and the root needs a
       buffer distance on this platform.
   * - MAKE_TRACKS (flow/make_tracks.tcl)
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - The platform's tracks miss the cells' grid, which slows the router.
   * - FASTROUTE_TCL (flow/fastroute.tcl)
     - layer adjustment 0.3 on Metal2 to Metal5
     - Given with the tracks above in the sign-off manual's closing notes (ihp-sg13g2), where
       routing took a third of the time.
   * - FILL_CELLS
     - sg13g2_fill_1, _2, _4, _8
     - The platform's list adds decap cells, which are left out.
   * - POST_FINAL_REPORT_TCL (flow/corner_slack.tcl)
     - worst setup and hold slack of each corner
     - The flow's final metrics give the worst slack of both corners together only.
   * - NUM_CORES, OR_SEED
     - 2, 42
     - Two threads leave room for the other benches, and the router's seed is fixed.

Figures
-------

The bench reads the finished run's own reports:

- logs/.../5_2_route.json for the detailed router's DRC errors after its last iteration and the
  nets its antenna check still flags
- logs/.../6_report.json for the max slew, capacitance and fanout violators of the final report
  and for the worst slack of each corner
- reports/.../synth_stat.txt for the cell count after synthesis

violations is the sum of the DRC errors, the antenna nets and the three kinds of violators. Timing
misses are left to the slack figures. The slack of each corner is added to 6_report.json by
flow/corner_slack.tcl in the flow's final step, after extraction. The bench checks that the worse
of the two corners equals the flow's own worst slack, and it fails on a missing report, a missing
key, an unreadable value or a corner with no timed path.

Results
-------

From ``signoff sim signoff/ductreadout.toml flow --corner tt``, which runs
``python3 benches/flow.py`` and with it the whole flow, on 2 threads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - violations
     - 0
     - at most 0
   * - setup_slack_slow_ns
     - 77.04 ns
     - at least 0
   * - setup_slack_fast_ns
     - 78.54 ns
     - at least 0
   * - hold_slack_slow_ns
     - 0.277 ns
     - at least 0
   * - hold_slack_fast_ns
     - 0.116 ns
     - at least 0
   * - cells (after synthesis)
     - 866
     - reported
   * - cells after timing repair and the clock tree
     - 940 (112 flip-flops, 25 clock buffers, 115 repair buffers), plus fill
     - reported
   * - utilisation of the core
     - 48.9%
     - reported
   * - run time
     - 2 min 42 s wall, 3 min 44 s CPU
     - reported

A later ``make flow`` took 2 min 58 s wall and 4 min 12 s CPU and gave the same figures.

The worst setup paths start or end at a port, where 40 ns of the period go to the port delays.
Register to register, the slow corner keeps 94.6 ns of setup slack. Hold is closest between the
two stages of the enable synchroniser at the fast corner. The detailed router needed five iterations
(342, 145, 101, 1 and 0 DRC errors).

Shared column's sequencer
-------------------------

The shared column's sequencer (module ``sequencer_shared`` in rtl/sequencer.sv) runs through the same
flow with flow/shared.mk, which includes flow/config.mk and changes only the design, its
constraint file and the floorplan. flow/constraint_shared.sdc is flow/constraint.sdc for
``current_design sequencer_shared``. ``make flow-shared`` runs ``flow/run.py --shared`` into
build/flow_shared/, and ``python3 benches/flow.py --shared`` runs it and prints the same figures as
for the 3T sequencer.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - DESIGN_NAME, DESIGN_NICKNAME
     - sequencer_shared
     - Own results under build/flow_shared/, so the 3T run is untouched.
   * - DIE_AREA, CORE_AREA
     - 260 x 260 um, core 20 to 240 um
     - Synthesis gives 21,500 um2 of cells, so a 220 um core is filled as the 3T core is, about
       45% before repair.

Every other setting is that of the 3T sequencer, NUM_CORES = 2 and OR_SEED = 42 included.

From one run of ``/usr/bin/time python3 benches/flow.py --shared``, on 2 threads beside other jobs:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - violations
     - 0
   * - setup_slack_slow_ns
     - 76.32 ns
   * - setup_slack_fast_ns
     - 78.27 ns
   * - hold_slack_slow_ns
     - 0.287 ns
   * - hold_slack_fast_ns
     - 0.121 ns
   * - cells (after synthesis)
     - 1599
   * - cells after timing repair and the clock tree
     - 1691 (161 flip-flops, 44 clock buffers and inverters, 207 repair buffers), plus fill
   * - utilisation of the core
     - 48.2%
   * - run time
     - 799 s CPU (780.8 s user, 18.2 s system), 552 s wall

The detailed router needed five iterations (742, 241, 274, 27 and 0 DRC errors). The shared
sequencer is not yet a row of any signoff configuration.

What is not run
---------------

- The flow's KLayout DRC of the GDS (``make drc``) and LVS are not part of the bench. violations
  counts the router's own DRC and antenna checks only.
- The flow is not run at other seeds or floorplans.
