Design review
=============

The architecture plan was reviewed before any circuit was designed, by
readers who had only the specification and the plan, and again later by a
second reading of the plan. Each finding below has its failing case, its
severity, the fix and the test or run that covers it. A run named here is a
bench of ``signoff/dorsap.toml``. Where the part that a run needs is not
built yet, the row says so and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The centering half unit sampled the input, so 32.5 units held signal
       against a Cf of 4. The steps became 49.23 mV and the gain 8.125, and
       +0.1 V converted to 585 instead of 576.
     - serious
     - The half unit has no input gate in s1sw. Its bottom plate sits on
       VREFN (P side) and VREFP (N side) and flips at c9 fall.
     - ``centering``: stage 1 with D1 forced to 30 at +0.725 V leaves at most
       8 mV at the amplifier output (row ``centering_residue``). The top input
       of ``converter`` must give 972.
   * - R2
     - The eight linearity inputs all sat on stage-1 thresholds, so a wrong
       interstage gain, incomplete settling or a reversed comp2 became a
       common offset that the best-fit line removed.
     - serious
     - The inputs sit at different points of their 50 mV steps (p = 0.5,
       24.5, 8.5, 16.5, 31.5, 4.5, 20.5, 12.5 LSB).
     - pytest ``tests/test_linearity.py`` (interstage gain of 6.4 gives more
       than 3 LSB, reversed bits and polarity show) and ``converter`` on these
       inputs.
   * - R3
     - D1 was overwritten at c4 fall before the correction used it at c7 of
       the next conversion. +0.1 V after -0.7 V gave 128 or 160 instead of
       576.
     - serious
     - A D1 register loaded at c9 fall.
     - ``make logic-check`` (alternating -0.7 V and +0.1 V, and the 23-cycle
       latency), and ``converter``, whose input changes every conversion.
   * - R4
     - Standard-Vt transmission gates barely conduct near mid-rail at
       ss_cold (80 kohm at 0.9 V for 10/0.15 and 20/0.15 um).
     - serious
     - Every gate that passes a level between about 0.7 and 1.1 V is made
       of nfet_01v8_lvt and pfet_01v8_lvt.
     - ``switches`` at every corner, rows ``switch_*_ron``. The planted fault
       ``tests/faults/standard_vt_input_gate.patch`` must fail
       ``switch_input_ron``. ``converter`` at ss_cold.
   * - R5
     - At the locked 6 mV comp1 limit the redundancy sums to 27.7 mV
       against 25 mV, and no corner run carries mismatch.
     - serious
     - comp1 is designed to 3.5 mV sigma at its own inputs (row
       ``comp1_offset_design``, see case 2 of the second review). The model
       prints the SNDR with comp1 and OTA offsets at plus and minus 3 sigma.
       ``make mismatch`` runs the converter with mismatch.
     - ``comp_offset`` with 50 samples. The model's offset rows stand in
       ``signoff/pending`` until the model is built.
   * - R6
     - The first conversions were taken before the circuit settled, and the
       CMFB node had no DC path at the operating point.
     - serious
     - VALID stays low until a conversion has passed both stages. While
       RST_N is low every reset switch is closed. The converter bench runs
       two warm-up conversions, stops if the bias or CMFB node moves by more
       than 5 mV between the second and the last conversion, and
       ``dorsap.post`` refuses a log whose operating point fell back to a
       transient one.
     - ``make logic-check`` (VALID after reset), pytest
       ``test_transient_operating_point_fails``, and ``converter`` at every
       corner.
   * - R7
     - The amplifier's feedback factor and load were underestimated, so an
       OTA built to the plan's first figures would settle to 0.9 %.
     - serious
     - Input gm of at least 1.66 mS at ss_hot, about 700 uA in the
       amplifier.
     - ``ota_loop`` prints beta and the crossover at each corner, and
       ``settling`` runs at ss_hot. The extracted core is not drawn yet.
   * - R8
     - The CI time left out the fault phase and the time-outs.
     - serious
     - Faults aim only at short benches. The converter benches set
       minutes = 45, save only measured nodes and keep a 0.2 ns maximum
       step. The model agreement is printed by the converter bench itself.
     - The converter run times at tt and at the slowest corner, and the
       time of a whole CI run, are recorded in the README.
   * - R9
     - The comparator clocks had no driver.
     - minor
     - A clock buffer inside comp. Bridges stand only at the logic's ports.
     - ``converter``.
   * - R10
     - AC and noise benches had nodes that only capacitors and gates reach.
     - minor
     - Each such node gets a DC path of the phase being measured.
     - ``ota_gain``, ``ota_loop`` and ``noise`` refuse to print when the
       operating point is off.
   * - R11
     - The settling deck could not resolve 0.4 mV at the default reltol.
     - minor
     - reltol = 1e-5 in ``settling``.
     - ``settling`` run at reltol 1e-5 and 1e-6 (recorded in the design
       notes).
   * - R12
     - Logic timing at 200 MHz was never checked.
     - minor
     - The flow also reports the typical-corner slack at 5 ns.
     - The logic flow is not built yet.
   * - R13
     - ngspice .noise cannot give a StrongARM latch's noise.
     - minor
     - An estimate from the input pair in its integration phase.
     - ``noise``.
   * - R14
     - A DC gain of 75 dB looked unlikely without gain boosting.
     - minor
     - The design target is 70 dB at ss_hot against the 66 dB limit.
     - ``ota_gain`` at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The eight inputs were 0.2 V apart, four stage-1 steps, so their D1
       codes were 2, 6, 10 and so on and D1[1:0] never changed. A stuck
       unit-1 switch or a 5 % heavy 2-unit capacitor passed both
       linearity and overrange.
     - serious
     - The inputs moved to D1 = 1, 6, 11, 12, 19, 20, 25 and 30 with the same
       p values, so every D1 bit takes both values. The ideal codes are 32,
       216, 360, 400, 639, 644, 820 and 972.
     - ``converter``, and the pytest cases on these inputs.
   * - 2
     - The redundancy budget entered comp1's offset at its own inputs, but
       the top plates attenuate the input difference by 32/43.3 = 0.74, so
       12 mV there is 16.2 mV at the input. The total became 26.2 mV against
       25 mV.
     - serious
     - The project's own comp1 row is 3.5 mV sigma at the comparator
       (4.7 mV at the input). The random sum is then 16.5 mV and the total
       24.5 mV. The model must refer comp1's offset through the attenuation.
     - ``comp_offset`` with 50 samples, row ``comp1_offset_design``. The
       model's offset check is pending with the model.
