Calibration logic through OpenROAD
==================================

cal_ctrl is taken from ``rtl/cal_ctrl.sv`` to a routed and filled layout
by the stock OpenROAD-flow-scripts Makefile for ihp-sg13g2, at a 10 ns
clock. Synthesis reads the SystemVerilog through read_slang. Every step
after synthesis loads the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty of the PDK's standard cells, so placement, clock-tree and routing
repair see both extremes. ``flow/run.tcl`` runs the flow with all results
under ``build/flow/``, then times the routed design and prints the figures
that sign-off judges. It is the bench ``flow`` of
``signoff/proberail.toml`` and the target ``make flow``.

Flow
----

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast
     - the stock flow repairs one corner otherwise
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - hold repair with some margin over sign-off
   * - ``DIE_AREA``, ``CORE_AREA``
     - 140.16 x 137.34 um, core 104.64 x 102.06 um
     - room for the registers of the re-calibration request and code
       override (62% utilization with them)
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - ``MAKE_TRACKS``
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3 on Metal2 to Metal5
     - the setting given for ihp-sg13g2 in the sign-off tool's notes on
       closing (the platform's is 0.05)
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - the platform's decap_4 and decap_8 are left out of the fill, as
       the same notes give for this kit
   * - ``NUM_CORES``
     - 2
     - the flow and both timing sessions use two threads

The core origin is placed on the site grid (0.48 by 0.42 um), so the tracks
meet the cell pins.

Constraints
-----------

``flow/constraint.sdc`` holds one clock of 10 ns with 0.2 ns of setup and
0.05 ns of hold uncertainty, and a 5% derate (early 0.95, late 1.05) on
every cell and net. Budgets count from the clock at the port, not from the
mean arrival at the registers, because the comparator and its clock gate
take CLK at the top level ahead of this block's tree.

.. list-table::
   :header-rows: 1

   * - Ports
     - Budget
     - Reason
   * - dec
     - 4.0 ns max, 0 ns min after the falling edge
     - the comparator evaluates while CLK is low and holds DEC through the
       high phase. The 4.0 ns is the logic's budget, not the comparator's
       decision time (cal_ctrl, section Pins, dec).
   * - rst_n
     - 5 ns max to the synchronizer, no hold check
     - asserts asynchronously and is released through the two-stage
       synchronizer inside
   * - recal, override_en, override_code
     - 3.0 ns max, 0 ns min after the rising edge
     - recal and override_en pass two synchronizer stages; override_code
       must be stable before override_en rises, and the budget bounds its
       path into the trim register all the same
   * - every output
     - settled 1.0 ns before the falling edge, unchanged until 0.1 ns
       after the rising edge
     - CMP_EN gates the comparator clock with CLK low (a NAND with the
       inverted clock), so it must be stable through the low phase. The
       other outputs are held to the same window.

Inputs are driven by sg13g2_buf_1 (clk by sg13g2_buf_4). Each output is
loaded with 20 fF, which is a kit buffer and inverter at the analog block
(about 5 fF) and some 15 fF of wire.

Timing and checks after routing
-------------------------------

``flow/run.tcl`` opens ``6_final.odb`` with ``6_final.spef`` (the flow's
OpenRCX extraction, nominal rules) once with the slow and once with the
fast Liberty, with clocks propagated and the committed SDC read again. One
view is loaded in each session, so no corner's clock latency leaks into the
other's checks. The worst setup slack includes recovery and the reset's max
delay, and the worst hold slack includes removal. ``check_setup`` must be
clean, or the run fails.

``violations`` is the sum of the detailed router's DRC markers (the report,
checked against the router's last count in its log), the antenna pin
violations that ``check_antennas`` finds in the routed design, and signal
nets left without a wire. The script exits non-zero when the flow fails,
a tool is missing, or a report or figure is missing or cannot be read. Its
parsers are in ``flow/reports.tcl`` and are tested by
``tests/cases/flow_*.tcl``.

Results
-------

Figures of ``make flow`` on this machine, on the RTL with the late
decision select (``rtl/cal_ctrl_select.sv``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - violations
     - 0
     - 0
   * - setup_slack_slow_ns
     - 0.136
     - 0 min
   * - hold_slack_slow_ns
     - 0.364
     - 0 min
   * - setup_slack_fast_ns
     - 0.523
     - 0 min
   * - hold_slack_fast_ns
     - 0.122
     - 0 min

The flow took 257 s on the clock on two threads. The routed block has 439
cells on the 140.16 x 137.34 um die, 52 of them registers, and 6374 um2 of
design area (62% of the core). Routing uses Metal2 and Metal3 almost alone.
The picture is ``doc/layout/cal_ctrl.png``, written by ``make flow-png``
from the last run.

The worst setup path at the slow corner runs from DEC, 4.0 ns after the
falling edge, through the port buffer, one fanout buffer and the select's
mux2 into the trim register: 0.87 ns from the port with the derate. The
first cut of the RTL, which let DEC into the majority vote and three levels
of the bit update, missed by 0.316 ns (doc/failures/dec_setup_slack.rst).

Not done
--------

- The flow's ``make lvs`` fails as installed and is not run. No KLayout DRC
  of the GDS is run either.
- Both corners use the one nominal extraction that the flow writes.
- The block is not judged by a sign-off configuration of kind block, so its
  clock tree, port buffers and electrical limits are checked only by the
  flow itself.
