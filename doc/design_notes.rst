Design notes
============

Each entry is a failure met while designing, with its cause and its fix.
Runs recorded outside CI come last.
Figures name the bench and corner that gave them (``signoff sim
signoff/dorsap.toml BENCH --corner CORNER`` on the schematic).

Residue amplifier
-----------------

False operating point in the open-loop bench
   ``ota_gain`` at ss_hot converged to a state with the CMFB sense node at
   -0.7 V and ``ibias`` at -0.25 V, and printed -17.6 dB. The bench's ideal
   source that gives the sense node its DC path can sink current, so the
   refresh switch turned on backwards and pulled the reference down. The
   bench now sets node hints for the bias, sense and output nodes, and
   refuses to print a figure when the reference is below 0.5 V or the output
   common mode leaves 0.7 to 1.1 V.

PMOS cascode bias diode too weak
   A 1/1 um diode at eight times the sources' current density could not carry
   20 uA within the supply, and vbpc collapsed to 0.15 V. It was widened to
   2/1 um (four to six times the density).

DC gain short at ss_hot
   The first cut gave 65.7 dB at ss_hot against the 66 dB limit. The PMOS
   sources sat at 0.32 V against a 0.26 V saturation voltage, so their output
   conductance (54 uS) limited the upper half of the output resistance to
   about 1 Mohm. Raising vbpc was tried first and made it worse, because the
   fold node is vbpc plus the cascode's source-gate voltage and so rose
   towards the supply. The fix widened the sources (90 to 135 um, then 180 um
   with the current raise below), kept vbpc low and lengthened the PMOS
   cascodes to 0.8 um. ``ota_gain`` then gave 70.7 dB at ss_hot.

Output common mode 80 mV below VCM
   The NMOS sinks were sized for 75 uA, but the PMOS sources deliver about
   205 uA rather than 225 uA, so each output branch carries about 55 uA and
   the CMFB pulled its gate 35 mV below vbn. After release from reset the
   output common mode settled near 0.82 V. The sinks were resized to the
   branch current, which put the output common mode at 0.885 V in
   ``settling`` at tt.

Settling at ss_cold close to the limit
   With the bias cell in place, ``settling`` gave 0.0967 % at ss_cold against
   the 0.1 % limit. The constant-gm reference delivers 13 uA there instead of
   20 uA, and the error decayed with a 15.6 ns time constant. The tail was
   raised from 300 to 400 uA, the sources from 225 to 300 uA and the input
   pair widened from 40 to 50 um. ``settling`` then gave 0.033 % at ss_cold
   and the DC gain stayed at 69.6 dB at ss_hot.

Phase margin above 90 degrees at the slow corners
   ``ota_loop`` reported 105 to 115 degrees at ss_hot and ss_cold before the
   switch resizing below, and at most 101 degrees in the CI run after it.
   This is not a bench fault. The stage-2 plates hang behind their tracking gates, whose
   resistance at the slow corners isolates part of the load at high
   frequency and puts a zero near the crossover. The loop gain falls at about
   14 dB a decade there (read from the loop gain at ss_cold).

Settling figure against the solver tolerance
   ``settling`` sets reltol = 1e-5 because the default accepts about 0.9 mV
   against a 0.4 mV limit. Its run at ss_cold was repeated with reltol = 1e-6
   from the same deck and gave 0.01155 % against 0.0116 % at 1e-5, so the
   figure does not rest on the tolerance. After the switch resizing below,
   ss_cold settles to 0.0116 %, down from 0.033 %.

Switches
--------

Mid-rail gates too resistive at ss_cold
   The first sizes gave 1.24 kohm for the summing-node switch, 7.7 kohm for
   the stage-2 residue gate of the 32-unit leg and 3.4 kohm for the stage-2
   top-plate switch at ss_cold, against 0.6, 6.6 and 1.6 kohm derived from
   their time constants. Their widths were raised 1.5 to 2.5 times, with
   their drivers. ``switches`` then gave 0.51, 5.0 and 1.24 kohm.

Output reset resistance read from the wrong current
   The first switch bench forced the amplifier output and read the current
   through the source, which includes the amplifier's own output current,
   and gave 0.06 kohm at ss_cold and 20 kohm at ff_cold. The bench now takes
   the resistance from the change in current between two sweeps 1 mV apart.

Converter testbench
-------------------

Input list through .csparam
   ngspice accepts only a single value in ``.csparam``, and skipped the input
   list with a warning. Each input is now its own parameter, and the list is
   composed in the control section after the transient.

Comparator
----------

Hysteresis from the SR latch load
   With the NAND latch inputs on the StrongARM's latch nodes, their load
   depended on the decision held, and ``comp_offset`` showed 1 to 2.5 mV of
   hysteresis. Two inverters on each side now isolate the latch nodes. The
   remaining 0.36 mV is the 0.2 mV-a-clock ramp step of the bench.

False crossing on a metastable decision
   A metastable decision briefly set both SR outputs high, which the offset
   bench read as a crossing. The bench now takes the last crossing of each
   ramp half and reads the input at the clock edge that made the flip.

Input pair noise
   A 6/1 um pair gave about 450 uV of input noise in the ``noise`` estimate.
   A 24/0.25 um pair of the same area gave about 320 uV at ss_hot, and the
   offset sigma moved from 2.44 to 2.66 mV (``comp_offset``, 50 samples at
   tt), inside the 3.5 mV row.

Bias reference
--------------

No start-up headroom at ss_cold
   A standard-Vt PMOS mirror needed about 1.3 V of gate drive at tt and
   settled at 0.16 uA at ss_cold. The mirror and output are low-Vt PMOS, and
   ``startup`` settles at every corner (0.38 us at ss_cold, the slowest).

Start-up left on passed the bench
   With the start-up device held on, the bench still passed while the
   reference delivered 36.9 uA at tt. The bench now fails when the start-up
   sense node is not below 0.3 V at the end.

Supply sensitivity
   The first core gave 6 % change from 1.62 to 1.98 V. Core devices of
   L = 4 um brought it to 3.5 %.

Controller
----------

Old stage-1 code for half of c4
   b1 showed the previous D1 for half a cycle, because the mask opened at c4
   rise while the register was reloaded at c4 fall. The register is now
   cleared at c1 fall while the mask still holds b1 at 0 (``make
   logic-check``).

vlnggen reports success on a failed build
   ``ngspice vlnggen`` exits 0 when Verilator fails. The make rule deletes
   the library first and fails when it is missing afterwards.

Noise estimates
---------------

Sampling noise from one leg overstated
   Taking the noise across the 16-unit leg and scaling it by the array ratio
   gave about 122 uV at tt, because each leg's own input gate sets its own
   kT/C. ``noise`` now forms the charge frozen on each top plate from every
   leg, Cf, the half unit and the parasitic, and gives 76.8 uV at tt.

Comparator integration window
   The first end of the window was a PMOS threshold that the latch nodes
   never reach at ss_cold, and a later one tripped on clock feedthrough. The
   window now ends at the slope peak of the latch-node difference, searched
   only after the difference reaches half its maximum.

Recorded runs
-------------

Converter with mismatch
   ``make mismatch`` ran the converter at tt with 5 fixed-seed mismatch
   samples (``signoff sim signoff/dorsap.toml converter --corner tt --samples
   5``, 7 min 52 s on 8 cores). Every sample converted with no overrange. The
   best-fit distance ranged from 0.0003 to 0.55 LSB, the untrimmed offset
   from -1.63 to +1.00 LSB and the gain error from -0.13 to 0 %. Five samples
   show that the redundancy holds with the drawn offsets, not its yield.
