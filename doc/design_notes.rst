Design notes
============

Each entry is a failure met while designing, with its cause and its fix.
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
   ``ota_loop`` reports 101 to 115 degrees at ss_hot and ss_cold. This is not
   a bench fault. The stage-2 plates hang behind their tracking gates, whose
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
