Controller timing
=================

The controller (``rtl/dorsap_ctrl.sv`` with its package ``rtl/dorsap_pkg.sv``)
is placed and routed by the stock OpenROAD flow on sky130hd from
``flow/config.mk``, with the constraints in ``flow/dorsap_ctrl.sdc``.
``make logic-flow`` runs the flow from an empty ``build/flow``, times the
routed layout with its extracted parasitics and prints the figures below.
Every figure in this document is read from the reports of
``signoff sim signoff/dorsap.toml logic_flow --corner tt`` on commit
13161ab.

Conversion schedule
-------------------

A conversion takes 20 CLK cycles, c0 to c19. The conversion sampled in
frame n is corrected in frame n+1 while stage 1 works on the next one.

.. list-table::
   :header-rows: 1

   * - Edge
     - Frame
     - Action
   * - c4 rise
     - n
     - stage 1 samples (sh1 falls)
   * - c4 fall to c9 fall
     - n
     - stage-1 SAR
   * - c7 rise
     - n
     - LFSR advanced by four bits, p drawn, CAL_EN sampled
   * - c9 fall
     - n
     - hb rises, with dp for p = +1 or dm for p = -1
   * - c10 rise
     - n
     - D1 copied into its register
   * - c12 rise
     - n
     - sd[2:0] set to s
   * - c1 rise
     - n+1
     - hb falls, with dp and dm
   * - c0 fall to c6 fall
     - n+1
     - stage-2 SAR
   * - c7 rise
     - n+1
     - D1, x = D2 - 32 - s, p, VALID and OVR captured
   * - c8 to c12 rise
     - n+1
     - product g x, two bits of x a step (radix-4 Booth)
   * - c13 rise
     - n+1
     - r = g x - 2 p
   * - c14 rise
     - n+1
     - D, DF, VALID and OVR registered, step of g formed
   * - c15 to c18 rise
     - n+1
     - g written: low half, high half, limit test, limit

D, DF, VALID and OVR of a conversion change together on the CLK rise 30 cycles
after its sampling edge (``LATENCY`` in ``dorsap_pkg``), which is c14 rise
of the following frame, and hold for 20 cycles.

Reset
-----

While rst_n is low, stage 1 is in hold and stage 2 tracks, with every reset
switch closed. Stage 1 must not track through reset, because its
bootstrapped input gates charge their boost capacitors only in hold.

.. list-table::
   :header-rows: 1

   * - Lines
     - Level in reset
   * - sh1, rst, sh2, trk2
     - high
   * - trk1, hb, b1, b2, dp, dm, sd, clk1, clk2
     - low
   * - D, DF, VALID, OVR
     - low

rst_n must stay low for at least 1 us after AVDD, DVDD and the references
reach their values, so that the bias generator and the amplifier's
common-mode feedback settle before the first sample. The first conversion
starts at the third CLK rise after rst_n is released, with c0 in hold, and
tracks from c1 rise. Its code is the first that VALID marks.

Calibration
-----------

The correction forms the dither-free residue r = g x - 2 p, with
x = D2 - 32 - s, where s = sd[2:0] / 8 in stage-2 LSB and p = 0 when the
conversion has no dither. The corrected value 32 D1 + r + 16 has a fraction
whenever s is not zero or g is not exactly 1. It leaves the controller as a
13-bit fine code in eighths of an LSB

    {D, DF} = floor(8 (32 D1 + r + 16) + 1/2) + 4, clipped to 0 ... 8191

whose value is ({D, DF} - 4) / 8 LSB. D alone is that value rounded to the
nearest code. DF holds its three fraction bits and must be kept wherever the
converter's full resolution is needed, because rounding to D adds a second
quantization error of one LSB to the first. With g = 1 and no dither, D is
exactly 32 D1 + D2 - 16 and DF is 4. The clip sets DF to 0 below code 0 and
to 7 above code 1023.

After D and DF are registered, g moves by -mu p r with mu = 2^-MU_SHIFT
(parameter ``MU_SHIFT`` of ``dorsap_ctrl``, 24 by default). The update is
made only when the conversion was dithered and r lies within -25 to 25,
and g is then held within 0.9 to 1.1.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Bits
     - Fraction bits
     - Range
   * - g
     - 44
     - 43 (19 + MU_SHIFT)
     - 1 at reset, ceil(0.9 x 2^43) to floor(1.1 x 2^43)
   * - g in the product
     - 17
     - 16 (``SCALE_FRACTION``)
     - top bits of g
   * - x
     - 10, signed
     - 3
     - -32.875 to 31
   * - r
     - 27, signed
     - 19 (``RESIDUE_FRACTION``)
     - exact g x - 2 p
   * - {D, DF}
     - 13
     - 3, offset by 4
     - 0 to 8191

The 16 fraction bits of the scale and the 3 of x give r its 19, so r is
exact, and g carries 19 + MU_SHIFT fraction bits, so mu p r is added to g
without truncation and no update is lost. Only the product takes g truncated to 16 fraction bits.
Because the loop sets the mean of exactly that truncated value, the
truncation sets no bias, and while g is held it moves a stage-1 transition
by at most 32 x 2^-16 = 0.0005 LSB.

The dither bits come from a 31-bit Fibonacci LFSR with the polynomial
x^31 + x^28 + 1, reset to 0x2d5ac3e1 (``LFSR_SEED``) and advanced by four
bits at every c7 rise. p is +1 when bit 0 is set, and sd2, sd1 and sd0 are
bits 3, 2 and 1. 2^31 - 1 is prime, so the four-bit step still passes
through every non-zero state.

.. list-table::
   :header-rows: 1

   * - Line
     - Changes
     - Held
   * - dp, dm
     - rise with hb at c9 fall, fall with hb at the next c1 rise
     - p changes at c7 rise, while hb is low, so neither line can glitch
   * - sd[2:0]
     - c12 rise, while trk2 is high
     - through the stage-2 SAR, c0 fall to c6 fall of the next frame
   * - CAL_EN
     - two-register synchronizer, sampled at c7 rise with p
     - one value for the conversion's dithers and its update

A conversion therefore has both dithers and its update, or none. A change of
CAL_EN takes effect from the first conversion whose c7 rise comes two or
more CLK rises after it. With CAL_EN low, dp, dm and sd stay low and g keeps
its value.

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
clock at those ports. D, DF, VALID and OVR go to the user's logic and are
timed against CLK at the pin.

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
   * - rst_n, cal_en (inputs)
     - false path
     -
     -
     - driven by buf_4
   * - sh1, trk1, b1, hb, dp, dm, rst
     - both edges of clk1 at the port
     - 0.25 T
     - 0.0
     - 10
   * - sh2, trk2, b2, sd
     - both edges of clk2 at the port
     - 0.25 T
     - 0.0
     - 10
   * - clk1, clk2 (enable paths)
     - rise (max) and fall (min) of the port's own clock
     - 0.0
     - 0.0
     - 10
   * - d, df, valid, ovr
     - rise of CLK at the pin
     - 0.6 T
     - 0.0
     - 20

The 2.0 ns of the comparator inputs cover the slowest decision on 1 mV
(1.05 ns at ss_hot in ``comp_offset``) with the comparator's clock buffer and
the bridge. A switch line must settle within a quarter period of its edge.
rst_n only clears the reset synchronizer, whose output is timed as recovery
and removal on every other register, and cal_en only feeds its own
synchronizer.

Results at 100 MHz
------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Printed
   * - Setup slack (ns)
     - 0.219
     - 1.792
     - setup_slack_ns = 0.2193
   * - Hold slack (ns)
     - 0.555
     - 0.205
     - hold_slack_ns = 0.2051
   * - Total power (uW)
     - 2550
     - 3800
     - power_uw = 3800.0000
   * - Detailed-route DRC violations
     -
     -
     - drc_violations = 0
   * - Core area (um2)
     -
     -
     - core_area_um2 = 33783.7000

The worst setup path at the slow corner runs from a falling-edge phase
register (reset_fall) to the rst port, 0.22 ns inside the quarter-period
budget. The worst hold path is the removal check of the reset
synchronizer's output at an LFSR register (lfsr[26]) at the fast corner. Power is the flow's estimate with its default switching activity,
which toggles every register at that rate, although most of the calibration
registers load once a conversion. The core holds 15912 um2 of cells (47 %
utilization, tap cells included), and the die is 35303 um2.

Output timing
-------------

Clock-to-output delay of D[9:0], DF[2:0], VALID and OVR from the CLK rise at the pin,
with 20 fF on each output and the 5 % derate. It includes the clock tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - Min (ns)
     - Max (ns)
   * - slow
     - 2.520
     - 2.904
   * - typical
     - 1.246
     - 1.435
   * - fast
     - 0.825
     - 0.945

The printed figures are output_delay_min_ns = 0.8251 and
output_delay_max_ns = 2.9036.

200 MHz at the typical corner
-----------------------------

The routed layout is timed with the typical library and a 5 ns clock. The
port budgets scale with the period, and the comparator keeps its 2.0 ns. The
setup slack is 0.161 ns (typ_setup_slack_5ns_ns = 0.1613). The worst path
runs from the dither register (dither_plus) through the AND with hb to the
dp port, which must settle 1.25 ns (a quarter period) before the fall of clk1
at its port.

The comparator paths follow with 0.22 ns. comp1 reaches a stage-1 SAR
register (sar1[4]) that takes the decision on the falling edge, half a cycle
after the comparator clock. The bit under test is registered on the rising
edge before, so the decision passes only the input buffer and one
multiplexer. The steps below were reported by ``report_checks -from comp1``
on the same routed layout at the typical corner.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (ns)
   * - clk1 at the port after CLK rise
     - 0.60
   * - comparator decision
     - 2.00
   * - input buffer and mux2i to sar1[4]
     - 0.25
   * - arrival
     - 2.85
   * - required (fall at 2.50, tree 0.72, setup 0.16)
     - 3.06
