Controller timing
=================

The controller (``rtl/dorsap_ctrl.sv``) is placed and routed by the stock
OpenROAD flow on sky130hd from ``flow/config.mk``, with the constraints in
``flow/dorsap_ctrl.sdc``. ``make logic-flow`` runs the flow from an empty
``build/flow``, times the routed layout with its extracted parasitics and
prints the figures below. Every figure is read from a report of that run.

Corners and clock
-----------------

CLK runs at 100 MHz. Every cell and net delay carries a derate of 5 % (late
paths 1.05, early paths 0.95), and the clock is propagated through the built
tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Use
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v60
     - flow, setup and hold
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - flow, setup and hold, power
   * - typical
     - sky130_fd_sc_hd__tt_025C_1v80
     - 200 MHz check after the flow

The slow library is the nearest below the converter's lowest supply of
1.62 V, and at 1.60 V the cold library is the slower one. The flow repairs
hold at both corners with a margin of 0.15 ns.

Port constraints
----------------

The comparator clocks clk1 and clk2 leave the block through the same tree as
the registers, so the ports that the comparators see are timed against the
clock at those ports. D, VALID and OVR go to the user's logic and are timed
against CLK at the pin.

.. list-table::
   :header-rows: 1

   * - Ports
     - Reference
     - Max (ns)
     - Min (ns)
     - Load (fF)
   * - comp1, comp2 (inputs)
     - rise of clk1, clk2 at the port
     - 2.0
     - 0.0
     - driven by buf_4
   * - sh1, trk1, b1, hb, rst
     - both edges of clk1 at the port
     - 0.25 T
     - 0.0
     - 10
   * - sh2, trk2, b2
     - both edges of clk2 at the port
     - 0.25 T
     - 0.0
     - 10
   * - clk1, clk2 (enable paths)
     - rise (max) and fall (min) of the port's own clock
     - 0.0
     - 0.0
     - 10
   * - d, valid, ovr
     - rise of CLK at the pin
     - 0.6 T
     - 0.0
     - 20

The 2.0 ns of the comparator inputs cover the slowest decision on 1 mV
(1.05 ns at ss_hot in ``comp_offset``) with the comparator's clock buffer and
the bridge. A switch line must settle within a quarter period of its edge.
rst_n is a false path, because it only clears the reset synchronizer, whose
output is timed as recovery and removal on every other register.

Results at 100 MHz
------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Printed
   * - Setup slack (ns)
     - 0.585
     - 1.946
     - setup_slack_ns = 0.5850
   * - Hold slack (ns)
     - 0.716
     - 0.212
     - hold_slack_ns = 0.2123
   * - Total power (uW)
     - 378
     - 561
     - power_uw = 561.0000
   * - Detailed-route DRC violations
     -
     -
     - drc_violations = 0
   * - Core area (um2)
     -
     -
     - core_area_um2 = 5675.4400

The worst setup path at the slow corner is b2[5] to its output port, 0.59 ns
inside the quarter-period budget. The worst hold path is the second stage
of the reset synchronizer at the fast corner. Power is the flow's estimate
with its default switching activity. The core holds 2902 um2 of cells
(51 % utilization, tap cells included), and the die is 6346 um2.

Output timing
-------------

Clock-to-output delay of D[9:0], VALID and OVR from the CLK rise at the pin,
with 20 fF on each output and the 5 % derate. It includes the clock tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - Min (ns)
     - Max (ns)
   * - slow
     - 1.835
     - 2.144
   * - typical
     - 0.924
     - 1.074
   * - fast
     - 0.609
     - 0.701

The printed figures are output_delay_min_ns = 0.6085 and
output_delay_max_ns = 2.1439.

200 MHz at the typical corner
-----------------------------

The routed layout is timed with the typical library and a 5 ns clock. The
port budgets scale with the period, and the comparator keeps its 2.0 ns. The setup slack is -0.542 ns
(typ_setup_slack_5ns_ns). The failing path runs from comp1 to a stage-1 SAR
register (sar1[2]) that takes the decision on the falling edge, half a cycle
after the comparator clock.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (ns)
   * - clk1 at the port after CLK rise
     - 0.55
   * - comparator decision
     - 2.00
   * - input buffer and four gates to sar1[2]
     - 0.80
   * - arrival
     - 3.35
   * - required (fall at 2.50, tree 0.47, setup 0.15)
     - 2.81

At 200 MHz the half cycle is 2.5 ns, and the 2.0 ns allowed for the
comparator leaves 0.5 ns for the comparator clock and the logic. The check
passes once the decision with its wire fits in 1.46 ns of clk1 at the port.
