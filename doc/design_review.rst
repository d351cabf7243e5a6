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
     - ``logic_bench`` (alternating -0.7 V and +0.1 V, and the 23-cycle
       latency, around the model) with its planted fault
       ``tests/faults/correction_reads_sar_register.patch``, and
       ``converter``, whose input changes every conversion.
   * - R4
     - Standard-Vt transmission gates barely conduct near mid-rail at
       ss_cold (80 kohm at 0.9 V for 10/0.15 and 20/0.15 um).
     - serious
     - Every gate that passes a level between about 0.7 and 1.1 V is made
       of nfet_01v8_lvt and pfet_01v8_lvt. The stage-1 input gates are
       now bootstrapped NMOS instead (case S13).
     - ``switches`` at every corner, rows ``switch_*_ron``, and
       ``input_gate`` for the stage-1 input gate (row
       ``switch_input_ron``). ``converter`` at ss_cold.
   * - R5
     - At the locked 6 mV comp1 limit the redundancy sums to 27.7 mV
       against 25 mV, and no corner run carries mismatch.
     - serious
     - comp1 is designed to 3.5 mV sigma at its own inputs (row
       ``comp1_offset_design``, see case 2 of the second review). The model
       prints the SNDR with comp1 and OTA offsets at plus and minus 3 sigma.
       ``make mismatch`` runs the converter with mismatch.
     - ``comp_offset`` with 50 samples, ``model_sndr`` at every corner (row
       ``model_sndr_offsets``: comp1 at plus and minus 3 sigma of the
       3.5 mV design row and the amplifier at plus and minus 7 mV), and the
       converter with 5 mismatch samples a corner in ``make mismatch``.
   * - R6
     - The first conversions were taken before the circuit settled, and the
       CMFB node had no DC path at the operating point.
     - serious
     - VALID stays low until a conversion has passed both stages. While
       RST_N is low every reset switch is closed. The converter bench runs
       one warm-up conversion, stops if the bias or CMFB node moves by more
       than 5 mV between its end and the end of the last conversion, and
       ``dorsap.post`` refuses a log whose operating point fell back to a
       transient one.
     - ``logic_bench`` and ``logic_reset`` (VALID after reset), pytest
       ``test_transient_operating_point_fails``, and ``converter`` at every
       corner.
   * - R7
     - The amplifier's feedback factor and load were underestimated, so an
       OTA built to the plan's first figures would settle to 0.9 %.
     - serious
     - Input gm of at least 1.66 mS at ss_hot, about 700 uA in the
       amplifier.
     - ``ota_loop`` prints beta and the crossover at each corner, and
       ``settling`` runs at ss_hot on the extracted core.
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
     - ``logic_flow`` (stretch row ``logic_typical_slack_200mhz``). It is
       missed by 0.54 ns with the comparator budgeted at its slowest-corner
       2.0 ns, see the design notes.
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
     - ``comp_offset`` with 50 samples, row ``comp1_offset_design``, and
       the model row ``model_sndr_offsets`` with comp1 at plus and minus
       3 sigma referred through the attenuation.

Review of the first landed circuit
----------------------------------

The landed circuit was read again with the clean-clone CI run repeated, the
settling deck rerun at every corner and the converter run on other inputs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - dac2's groups are written ``m=32 mult=32``. The finding held that the
       kit's cap_mim_m3_1 divides its mismatch by ``mf`` and ignores
       ``mult``, so each group would draw a single unit's sigma.
     - serious
     - None needed. The kit's combined model library, which every bench
       uses, divides the MIM's mismatch by ``mult`` (its subcircuit
       parameter), and ``mf`` is taken silently and ignored. The groups keep
       ``m`` with ``mult``.
     - ``make mismatch`` runs ``mim_groups`` (``sweeps/offline.toml``) with
       two fixed-seed samples: 12 copies of dac2, the spread of a 32-unit and
       a 64-unit group against that of one unit times the square root of
       the count. Recorded in the design notes.
   * - L2
     - The SC CMFB refreshed its sense capacitors to the reference's gate
       voltage, which knows nothing of the sink current that the corner
       needs. The output common mode ended the amplify phase 103 mV low at
       ss_cold, so the low output reached 0.597 V.
     - serious
     - A replica of one folded half, built of fingers of the same widths
       as the devices it copies, gives the refresh level. At a fifth of the
       branch with single sink and tail fingers it spread the common mode by
       16 mV sigma with mismatch at ss_cold, so it is now two fifths of a
       half, placed on the axis of each matched row. The open-loop bench takes its DC common-mode level
       from the same replica and also prints the gain at both ends of the
       0.4 V residue range.
     - Row ``output_common_mode`` on ``settling`` (30 mV at every corner),
       ``ota_gain`` printing ``dc_gain_low_db`` and ``dc_gain_high_db``,
       and ``settling`` with 5 mismatch samples at every corner in
       ``make mismatch`` (at most 19.5 mV, ss_cold).
   * - L3
     - ``make mismatch`` ran the converter at tt alone and no block bench.
     - serious
     - ``make mismatch`` runs comp_offset with 50 samples and every other
       block bench and the converter with 5 samples at each of the four
       corners. Two converter samples at tt run in CI.
     - Rows ``mismatch_linearity`` and ``mismatch_no_overrange`` (2 samples
       at tt), and the recorded ``make mismatch`` run.
   * - L4
     - The input pair's body sits on the tail, which a drawn NMOS in the
       common substrate cannot have.
     - serious
     - The pair and the replica's input devices are drawn in one isolated
       p-well (deep n-well) with its own p-tap ring on ``tail``, inside an
       n-well ring on vdd. The replica devices' bodies moved from their own
       sources to ``tail``, which sits within millivolts of them.
     - signoff's LVS of resamp in ``signoff/core.toml``, which compares the
       body terminal.
   * - L5
     - The clean-clone CI took 2.5 times the README's time on this kind of
       machine, and one converter run about 12 CPU minutes.
     - serious
     - At most 7 whole-converter transients in CI (4 corners, 10 MS/s and 2
       mismatch samples at tt). Faults aim only at short benches. The
       converter with the extracted core was timed against the schematic.
     - The CPU times in the README.

Review of the plan for the core, the model and the flow
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Ten converter transients at 12 CPU minutes each, with the model, the
       flow, the faults and the core's checks, come to about 115 minutes on
       two cores.
     - serious
     - At most 7 transients in CI, the rest in ``make mismatch``.
     - The CI run's wall and CPU time in the README. The clean-clone run
       of commit 87bcccb on two cores took 1 h 46 min 30 s and 208 CPU
       minutes, 123 of them in the 7 transients.
   * - P2
     - A deck's post has no header, so a post that fits the model by
       simulating blocks has no device models and fails, which would void
       the converter's other figures at every corner.
     - serious
     - The converter is a command bench (``python3 -m dorsap.converter``)
       that lists every leaf cell, writes its deck on signoff's header and
       netlist, and fits and runs the model only at tt with no mismatch
       seed. Every other converter run stays one transient.
     - ``converter`` at tt prints ``model_diff_lsb`` (row
       ``model_agreement``), and its mismatch samples at tt print no model
       figure.
   * - P3
     - resamp's ``cms`` and ``cmg`` would be one net in the layout, which
       an extraction with shorted ports refuses. dac1's ``vss`` was reached
       by wire loads only.
     - serious
     - ``cms`` and ``cmg`` are two labelled nets in the drawn amplifier,
       joined in stage1. dac1's ``vss`` is its substrate ring and dummies.
     - signoff's LVS and extraction of both cells, and ``ota_loop``, which
       breaks the common-mode loop between the two ports.
   * - P4
     - A fault patched into a drawn cell's schematic changes nothing that is
       simulated, and a patched layout script leaves the old GDS.
     - serious
     - The layout fault patches ``layout/dac1.tcl`` and redraws with
       ``make core``.
     - The ``[[fault]]`` entry in ``signoff/core.toml``.
   * - P5
     - Crossed corners cannot be rows through ``at`` alone, and a
       configuration in ``signoff/`` runs in CI.
     - minor
     - The crossed corners live in ``sweeps/offline.toml`` behind
       ``make crossed``. A missed case is kept in CI as an ``at`` row at a
       locked corner.
     - The recorded ``make crossed`` run. Its one miss, the interstage gain
       with fast transistors at 85 C and 1.62 V, is the row
       ``interstage_gain_hot_low_supply`` (ff_cold with ``at``), met at
       0.733 % with the redrawn amplifier.
   * - P6
     - signoff marks a row "on the schematic" whenever any cell of its bench
       is undrawn, although every bench that holds resamp and dac1
       simulates their extractions.
     - minor
     - The datasheet names for each row which cells were extracted and which
       were simulated from their schematics, read from the bench's deck or
       its cell list.
     - ``make datasheet`` (column Netlist of its performance table).

Review of the signed-off converter
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``settling`` held stage 2 tracking throughout, so dac2 never dumped
       its previous code on the amplifier. With code 0 held until 100 ns
       against a +0.4 V residue the error was 0.0491 % at ss_cold against
       0.0116 % reported.
     - serious
     - Stage 2 samples, holds the code that opposes the step (0 for
       +0.4 V, 63 for -0.4 V) until c10 rise and then tracks, as the
       controller drives it. The row takes the worse sign.
     - ``settling`` at every corner (row ``residue_settling``), both signs.
   * - S5
     - The model agreement row compared codes at code centres against a
       whole code, so an unfitted model scored 0 and a residue gain 8 %
       off still passed.
     - serious
     - The model writes its stage-1 residue, and the converter bench
       compares it with the transistors' residue at every measured
       conversion at tt, referred to the input, moving the model to the
       transistors' stage-1 decision where an input lies next to a
       threshold. The model's unit tests take inputs off code centres and
       with a slope.
     - ``converter`` at tt (row ``model_residue_agreement``, 0.25 LSB) and
       pytest ``tests/test_model.py`` and ``tests/test_converter.py``.
   * - S6
     - The model's stage-1 array was ideal, its steps, beta and the
       comparator attenuation plan constants.
     - serious
     - ``model_array`` measures the weight of every stage-1 bit, the half
       unit, comp1's attenuation and beta on the extracted dac1 at the
       run's corner. The constants left are named in the datasheet.
     - ``model_sndr`` and ``converter`` at tt, which fit through it.
   * - S7
     - Offset, gain error and line distance were printed to 0.0001 LSB
       from integer codes that resolve about half an LSB.
     - minor
     - Offset and gain error come from fine codes formed with the residue,
       which resolve about 0.01 LSB, and are printed to 0.01 LSB and
       0.001 %. ``inl_lsb`` stays on the codes, beside
       ``residue_inl_lsb`` from the fine codes.
     - ``converter`` and pytest ``tests/test_linearity.py``.
   * - S8
     - The fit, the model agreement and two worst-case picks had no tests,
       so a factor of 2 in the residue gain, a flipped sign, the model
       compared with itself and a reversed code sum all passed.
     - serious
     - Unit tests with known answers and unequal values in both orders, a
       NaN in a fitted parameter refused, and the converter bench refuses
       codes that fall as the input rises.
     - pytest ``tests/test_fit.py``, ``tests/test_model.py`` and
       ``tests/test_converter.py``.
   * - S9
     - The command benches ran whatever model binary and d_cosim library
       they found.
     - minor
     - ``dorsap.build.check`` refuses a missing build or one older than its
       sources, in the converter, the model and ``converter_10m``'s post.
       Every make target that simulates builds the model, the library and
       the drawn cells first.
     - pytest ``tests/test_build.py`` and ``tests/test_make_targets.py``
       (make's dry run of every simulating target).
   * - S13
     - The SNDR fell with the input frequency at the slow corners: 43 dB at
       ss_cold for a 2.44 MHz tone, because the transmission gates' level
       dependent resistance turned the input's slope into distortion.
     - serious
     - Each side's stage-1 input gates are NMOS driven from one
       bootstrapped gate node, with their isolated p-well switched to the
       input while tracking, so no terminal pair sees more than the supply.
       The model's tracking fit reads the charge across the array up to the
       full-scale Nyquist slope, with the sampling delay from a ramp deck.
     - ``model_sndr`` at every corner (row ``model_sndr_nyquist``),
       ``frontend`` at every corner (row ``frontend_tracking_model``),
       ``input_gate`` (rows ``switch_input_ron``, ``switch_input_spread``)
       and ``bootstrap`` (rows ``bootstrap_stress``,
       ``bootstrap_steady_stress``) with the planted fault
       ``tests/faults/input_gate_body_on_vss.patch``.

Review of the plan for the calibration
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The dither's sign was the opposite of what the code and update
       equations assumed. A P-side plate that rises lowers the residue, so
       the removal term doubled the dither (every code 5.6 LSB off at
       g = 1) and the update became positive feedback, with g at 1.56
       after 0.6 s of conversions.
     - serious
     - For p = +1 the P-side dither cell moves from VCM down to VREFN,
       which raises the residue by 2 LSB, and the code and the update are
       written for that sign.
     - ``dither`` at every corner (row ``dither_step``, p forced to each
       sign against the measured interstage gain), ``converter`` with
       CAL_EN high at every corner (the 8 DC codes), and ``logic_bench``
       (the loop's direction) with the planted fault
       ``tests/faults/calibration_update_sign.patch``.
   * - C2
     - A 2 x 2 um dither capacitor beside the 5 x 5 um unit changed its
       ratio from 0.174 to 0.183 and 0.165 between the capacitor corners,
       so the loop settled 5 % off and every stage-1 transition stepped by
       up to 1.7 LSB.
     - serious
     - dac1 is drawn from one 2.5 x 2.5 um cell, four to a unit, and the
       dither capacitor is one cell, so its ratio is 1/4 by count. A
       balance cell on the N side keeps both top plates equal.
     - ``core_caps`` on the extracted array at every corner (row
       ``dac1_dither_ratio``, 0.5 %) and ``dither`` at every corner.
   * - C3
     - With a DC input, D2 for p = +1 and p = -1 differs by a whole
       number of codes, so g settled at a value set by where the input lay
       within its code, up to 12 % off.
     - serious
     - Stage 2 adds a dither of 0 to 7/8 of a step in eighths from three
       groups of dac2's VCM half moved one-sided, removed in the logic.
       Four levels would leave up to 0.3 LSB of bias with the 0.064 LSB
       of noise before comp2, eight leave 0.004 LSB. The code carries
       three fraction bits, so the removed dither costs no SNDR.
     - ``calibration`` (row ``calibration_dc``, DC inputs at 0.1, 0.4 and
       0.8 of a code from either gain error).
   * - C4
     - With D2 stuck at 63 the correlation term averages zero and each
       conversion moved g by a constant, so an overload left the
       transitions several LSB off for seconds.
     - serious
     - g is updated only while the dither-free residue lies within 25
       codes, a test that does not depend on p, and is held between 0.9
       and 1.1.
     - ``logic_bench`` (D2 held at 63 for 1000 conversions leaves g
       bit-exact, the limits) and ``calibration`` (row
       ``calibration_overload``, no update through a burst beyond full
       scale).
   * - C5
     - The scaled code could not be formed in the 5 ns between D2's last
       bit and the output register.
     - serious
     - The product is formed over c8 to c12 in radix-4 steps and D is
       registered at c14 rise of the next frame, with one latency constant
       in ``rtl/dorsap_pkg.sv`` that the controller, the model, the
       converter deck and the logic bench take.
     - ``logic_flow`` (setup slack at the slow and fast corners and at
       200 MHz typical) and ``logic_bench`` (latency check).

Review of the power-up
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - After a supply ramp the first code VALID marked was 150 to 180 LSB
       off, because stage 1 tracked through reset and its boost capacitors
       charge only in hold.
     - serious
     - trk1 low through reset.
     - ``powerup`` (row ``powerup_codes``) and ``logic_reset``.
   * - U2
     - No reset time was stated, and codes taken before the bias generator
       and the common-mode feedback settled were wrong.
     - serious
     - RST_N held low 1 us after the supplies and references settle.
     - ``powerup`` (release 1 us after the ramp).
