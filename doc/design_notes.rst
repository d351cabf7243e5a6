Design notes
============

Each entry is a failure met while designing, with its cause and its fix.
Runs recorded outside CI come last.
Figures name the bench and corner that gave them (``signoff sim
signoff/dorsap.toml BENCH --corner CORNER``). Entries before the drawn core
were simulated on the schematic, later ones with the extracted resamp and
dac1 unless they say otherwise.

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

Output common mode low at the slow corners
   The SC CMFB refreshed its sense capacitors to the reference diode's gate
   voltage. Nothing in that level knows the sink current that a corner
   needs, so after release the output common mode moved until the sinks
   balanced the sources, and ``settling`` ended the amplify phase 103 mV
   below VCM at ss_cold. A replica of one folded half at a fifth of the
   current now gives the refresh level (``cmref``). Its sink is
   diode-connected through its cascode, and its input device sits at VCM,
   so its tail sees the main tail's drain voltage.

Replica built of wide single devices
   The first replica used one 8/1 um tail device against the 80/1 um tail,
   and the same for the other devices. ``settling`` still showed 30, 65, 58
   and 10 mV of output common-mode error at tt, ss_cold, ss_hot and
   ff_cold. The narrow-width effect made the replica's tail 2.7 % weaker
   than a tenth of the main one, and at ss_cold the sink current is the
   difference of 168 uA and 138 uA, so that error became a fifth of the sink
   current. Every matched device is now written as fingers of the replica's
   own widths (``m`` with ``mult``), and the error fell to 7, 3, 3 and 18 mV
   on the schematic.

DC gain lost with the common mode at VCM
   With the output common mode held at VCM the PMOS sources kept only
   0.28 V against a 0.21 V saturation voltage at ss_hot, and ``ota_gain``
   fell to 67.6 dB. The attempts, all at ss_hot:

   1. A longer NMOS cascode bias diode (l = 1.6 um) lifted the sinks' drains
      to 0.35 V: 69.2 dB.
   2. PMOS sources and their references at l = 1.5 um: 69.2 dB, no gain, and
      a lower crossover. Undone.
   3. A narrower PMOS cascode bias diode lowered the fold nodes and gave the
      sources 0.33 V: 71.2 dB, but only 61 dB at the 0.4 V residue edge,
      where the PMOS cascodes left saturation.
   4. PMOS cascodes widened to 12 um a finger and the bias diode set to
      3/1 um: 71.3 dB at the centre and 68.2 dB at the residue edge.

   ``ota_gain`` now prints the gain at both residue edges as well.

Common-mode error from the drawn refresh switch
   With the first drawn amplifier ``settling`` gave 21 mV of output
   common-mode error at ss_cold, against 3 mV on the schematic, and 17.5 mV
   with no residue at all. The extraction showed 2.9 fF from ``cms`` to the
   refresh switch's PMOS gate line and nothing to its complement, so the
   end of reset kicked the sense node by about 12 mV. Bias-line decoupling
   of 1 pF on ``bp``, ``bpc`` or ``bnc`` changed nothing. The layout now
   runs ``cms`` and ``cmref`` behind vss lanes, keeps every P/N pair of
   couplings within 0.3 fF but one (``cmref`` to ``sp`` and ``sn``,
   0.47 against 1.11 fF), and the error is at most 12.3 mV (ff_cold).

Gain at the residue edge and common-mode spread with mismatch
   Two rows were missed with the first drawn amplifier. With fast
   transistors at 85 C, 1.62 V and low passives (``signoff sim
   sweeps/offline.toml settling --corner ff_hot_lv``) the interstage gain
   error was 0.873 % against 0.8 %. The branch current there is 113 uA,
   against 69 uA at ss_hot, and at the 0.4 V residue edge the PMOS cascode
   kept 0.22 V over a 0.17 V saturation voltage and the NMOS cascode
   0.29 V over 0.16 V, so ``ota_gain`` gave 67.7 dB at the centre and
   61.2 dB at the edges. With fixed-seed mismatch (``signoff sim
   signoff/dorsap.toml settling --corner ss_cold --samples 5``) the output
   common-mode error of the five samples was 1.8, 11.8, 3.8, 39.7 and
   5.2 mV against 30 mV. A threshold shift of one sigma, applied to one
   device at a time in the open-loop bench at ss_cold, moved the output
   common mode most through the replica's tail (5.4 mV) and PMOS source
   (5.3 mV), then its sink (3.0 mV). The branch current is the small
   difference of the source and tail currents, so a current error in the
   replica reaches the sink gate about five times larger. The attempts:

   1. PMOS cascodes and their replica widened from 12 to 18 um a finger,
      their bias diode from 3 to 3.5 um, and the sinks and their replica
      changed from 3/1 to 4.5/0.75 um, which lowers the sinks' saturation
      voltage from 0.25 to 0.18 V for about the same gate area on the
      sense node. The 18 um cascode strip got a second n-tap row, tied
      through local interconnect like the one under the sources, to stay
      within the 15 um latch-up reach. At ff_hot_lv ``ota_gain`` gave
      69.8 dB at the centre and 64.5 dB at the edges, and the gain error
      was 0.732 %. The samples gave 4.2, 10.1, 18.8, 0.3 and 17.7 mV.
   2. The replica at two fifths of a half: two tail fingers on either
      side of the tail, four input and four PMOS source fingers, and two
      sink and cascode units. Every matched row holds twelve units in the
      order A B B A A R R B B A A B, so the replica sits on the axis at
      the centroid of both halves, and the pair's pocket is 1 um wider on
      each side. The samples gave 14.9, 5.7, 3.3, 16.6 and 14.0 mV.
   3. Sense capacitors of 10 x 10 um (about 200 fF) in place of 7 x 7 um.
      Against the 180 fF of sink gate they pass two thirds of an output
      common-mode change to the sinks, against half before. The cms link
      runs above the capacitors, clear of their bottom-plate feeds. The
      samples gave 8.4, 13.1, 5.6, 4.2 and 19.5 mV, and the gain error at
      ff_hot_lv 0.733 %.

   Every layout change reorders the extracted devices and with them the
   draws of each seed, so a sample does not compare across attempts. The
   rms deviation from the nominal common mode was 16.6, 16.0, 11.7 and
   8.6 mV over the four sets. With mismatch the common-mode error is now
   at most 5.1, 19.5, 7.0 and 7.5 mV at tt, ss_cold, ss_hot and ff_cold.
   The amplifier's supply at tt rose by 0.1 mW with the larger replica, and
   its drawn area from about 8,900 to 9,490 um2.

Open-loop operating point on the extracted amplifier
   With attempts 1 and 2 above, ``ota_gain`` stopped at tt with a failed
   transient operating point (trouble with node xbias.sense), and in
   attempt 1 also at ss_hot and at one residue edge of ff_hot_lv. The
   schematic converged at every corner, ``core_gain`` converged on the
   same layout, and the same extracted netlist with its device lines in
   reverse order converged, as did 5 of 6 random orders. The failure
   depends on the order in which Magic lists the devices. The final
   layout converges at the four corners, at every corner of
   ``sweeps/offline.toml`` and in 5 mismatch samples at tt and ss_hot.
   ``benches/open_loop.inc`` now also sets nodesets on the amplifier's bias
   nodes (cmref, bpc, bnc, bp), with which the failing netlist converged
   without gmin stepping.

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

Bootstrapped input gates
------------------------

Each side of s1sw drives the input gates of its six legs (single NMOS,
nfet_01v8) from one boosted gate node. While tracking, the gate node sits
on the top plate of a 0.84 pF MIM capacitor (xbcp, xbcn) whose bottom plate
follows the input, so the gate drive is about 0.9 of the supply at every
level. The bottom plate is also the isolated p-well (deep n-well on vdd) of
every device with a boosted gate, which is at the input while tracking and
at vss in hold, so no gate sees more than the capacitor's voltage. In hold,
xbtp recharges the capacitor to vdd, xbbp pulls the well to vss and xbdp
ties the gate node to the well. The timing stage delays bootd by 0.35 to
1.3 ns in hold (xbd1p into the 34 fF MIM xbdc), so the well falls while the
gate node still follows it through xbgp.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Role
   * - xtp16 ... xtpt
     - 4, 2, 1, 0.5, 0.42, 0.42 / 0.15
     - input gates, 0.13 to 0.30 kohm for the 16-unit leg
   * - xbcp
     - 20 x 20 MIM
     - boost capacitor, ten times its top plate's and gate node's load
   * - xbgp
     - 4 / 0.15
     - top plate to gate node while tracking
   * - xbtp
     - 1 / 0.15
     - recharges the top plate in hold
   * - xbip, xbrp
     - 0.5 / 0.15, 0.42 / 0.15
     - well to the input, boosted and at the start of tracking
   * - xbbp
     - 1 / 0.15
     - well to vss in hold
   * - xbdp, xbsp, xbup, xbfp
     - 1, 0.5, 1 / 0.15 and 0.42 / 8
     - gate node discharge and control of xbgp

``bootstrap`` gives 1.03 to 1.05 of the corner's supply as the largest
voltage between two terminals, in every case an edge coupled through a
gate-drain capacitance, and a gate drive of 1.47 to 1.82 V (0.89 to 0.91 of
the supply) over the input range and 0.2 V past it. ``input_gate`` gives
0.13 to 0.30 kohm for the 16-unit leg with a spread of 1.3 to 7.0 ohm over
0.5 to 1.3 V, where the transmission gate spread over 1 kohm. The converter
gives the eight ideal codes at tt and ss_cold. ``centering`` at ff_cold rose
from 5.04 to 6.88 mV against its 8 mV limit with these gates, for a reason
not yet found.

Hold state never reached
   In the first cut the keeper that ties xbgp's gate to the well while
   tracking (xbfp) was as strong as the pull-up xbup. In hold it held that
   gate at mid-rail, so xbgp stayed on, the gate node stayed boosted and
   xbdp never turned on. The keeper is now 0.42/8 um, which is enough to
   follow the well within a nanosecond.

Well pulled below vss at the start of tracking
   The gate node takes its charge from the capacitor's top plate, and the
   floating well followed the top plate down to -0.29 V, which put 2.08 V
   across xbsp and xbup at tt. xbrp and xbrn now tie the well to the input
   while bootd is high, which keeps it within 0.1 V of vss.

Gate node left above a falling well
   At the start of hold the well fell faster than the gate node could
   follow, and the input gates saw 2.0 to 2.2 V between gate and body. The
   fix delays bootd so that xbgp stays on while the well falls, widens xbgp
   to 4 um and narrows xbbp to 1 um.

Well held at the input through a hold
   With xbip at 4 um and xbbp at 1 um, ``bootstrap`` at ss_cold showed the
   well held at the input against xbbp with the input at 1.5 V, and the gate
   node stayed boosted until the input moved. xbip is now 0.5 um, so xbbp
   wins at every corner.

Gate node ahead of the plates
   With the input at 1.5 V the gate node rose faster than the 2-unit plates
   followed the input, and the gate led its plate by 1.73 V at ss_cold. The
   narrower xbip slows the well and with it the gate node to the plates'
   pace.

Delay stage driven past the rails
   A delay stage with long devices and a MOS gate capacitor as its load was
   pulled to -0.2 V by the coupled edge, because the gate capacitor is off
   near vss, and the node inside the NAND's series pair went to -0.34 V.
   The load is now a MIM capacitor, and the slow input drives the upper
   device of the series pair.

Input gate resistance scattered
   A 1 mV step with the current read at one instant gave a scatter of 6 %
   between levels. The bench now uses 10 mV and averages the current over
   the last 5 ns of each tracking phase, which leaves a monotonic curve.

Switch bench too slow with the bootstrapped leg
   The input gate needs a transient after a hold, and in ``switches`` that
   transient carried the amplifier's extracted layout and ran for over
   10 minutes at tt. The gate has its own bench, ``input_gate``, with s1sw
   alone (about 75 s a corner).

Testbenches
-----------

Transient of the noise bench stalled
   After the open-loop bench gained series sources in its DC feedback
   inductors, the noise deck, which shares that network, took over 13 CPU
   minutes at tt and stopped with a time step too small at ss_cold. Zero-volt
   sources in series with 1e9 H inductors make the comparator transient
   stiff. Only ``ota_gain`` has them now, and the noise bench's four
   corners take 11 CPU minutes together.

Start-up bench under mismatch
   ``startup`` compared the final currents of its two bias copies, one on
   each supply ramp, to 2 %. With mismatch each copy draws its own offsets,
   and 3 of 5 samples at tt failed that comparison although both copies
   started. The copies may now differ by 10 %, which still tells a copy
   held in a second operating point, since that one carries almost no
   current and keeps its start-up device on.

CI close to its time limit on two cores
   ``.ci/run`` on a clean clone of commit 546915e, held to two cores with
   ``taskset -c 0,1``, ended SIGNOFF PASS on both configurations in
   1 h 51 min 38 s of wall time and 218 min of CPU, against the 120 minutes
   that CI allows. The seven converter transients took 14 to 21 minutes
   each and the 50 mismatch samples of ``comp_offset`` 16 minutes of wall
   time together, at about 28 s each. A converter run with its maximum step
   raised from 0.2 ns to 0.5 ns or 1 ns took 15 min 40 s or 15 min 11 s,
   about what it took before, since the truncation error sets the step
   there. ``comp_offset`` now ramps at 0.4 mV a clock instead of 0.2 mV,
   which halves its transient. Over the same 50 seeds the offsets moved by
   at most 0.1 mV, the step of the average of the two crossings, and the
   sigma went from 2.664 to 2.678 mV (``signoff sim signoff/dorsap.toml
   comp_offset --corner tt``, 13 s a sample). The two-core clean-clone
   run of commit 87bcccb then took 1 h 46 min 30 s and 208 CPU minutes,
   with 5 min 56 s for the 50 samples. The seven converter transients
   remain 123 of those CPU minutes.

Input list through .csparam
   ngspice accepts only a single value in ``.csparam``, and skipped the input
   list with a warning. Each input is now its own parameter, and the list is
   composed in the control section after the transient.

Settling bench without the previous stage-2 code
   ``settling`` held stage 2 tracking through the whole run, so dac2's
   bottom plates already sat on the amplifier outputs when amplification
   started. In the converter they hold the previous stage-2 code until c10
   rise, and up to 62 units are then switched onto each output at once.
   Stage 2 now samples at 10 ns, holds a code until 100 ns and then tracks,
   as the controller drives it. The code is the one that dumps most charge
   against the step, 0 for the +0.4 V residue and 63 for a second run at
   -0.4 V, and the row takes the worse of the two. The error grew from
   0.0183 % to 0.0273 % at ss_cold and 0.0264 % at ss_hot, and stays at
   0.0009 % at tt and 5e-5 % at ff_cold (``settling``, extracted core,
   transmission-gate inputs), against the 0.1 % limit. Both signs settle
   alike within 0.001 %.

Converter CPU time
   ``.option klu`` in the converter took its run at tt from 17.0 to 12.2
   CPU minutes together with one warm-up conversion fewer, with the same 8
   codes and residues within 0.26 mV at the amplifier output (``converter``
   at tt, run beside each other on the loaded machine). With one warm-up,
   the bias and CMFB levels moved by less than the 5 mV that the bench
   allows between the end of the warm-up and the end of the last
   conversion. ``settling`` and ``centering`` also take KLU, with figures
   equal to four digits and 28 % and 7 % less CPU. So do the model's
   transient decks, ``frontend`` and ``input_gate``: at ss_cold
   ``model_sndr``, ``frontend``, ``input_gate`` and ``bootstrap`` gave the
   same figures and took 622 instead of 711 CPU seconds together, except
   ``bootstrap``, whose settled stress rose from 1.0003 to 1.0007 of the
   supply with KLU, so it keeps the default solver. ``comp_offset`` and
   ``startup`` ran slower with it, and no .noise deck uses it. In
   ``switches`` it was slower too and gave 65 kohm for the stage-2 residue
   gate at ss_cold against 5.0 kohm with the default solver, so that DC
   bench keeps the default solver as well.

Switch bench swept past its figures
   ``switches`` still swept 0.5 to 1.3 V, the stage-1 input gate's range,
   after that gate moved to ``input_gate``. Every remaining figure lies
   within 0.7 to 1.1 V, so the two DC sweeps now cover only that, with the
   same 10 mV points. The figures are equal to every printed digit at all
   four corners, and the bench took 420 instead of about 960 CPU seconds
   for the four (``signoff sim signoff/dorsap.toml switches``).

Residue deck run past its settled value
   ``model_residue`` ran its first amplify phase to 1 us for the settled
   residue. At tt, ss_cold and ff_cold the residue at 300 ns and 400 ns
   equals the value at 1 us to the printed microvolt, so the run now ends
   at 400 ns. The fitted gain and settling error and every SNDR of
   ``model_sndr`` are unchanged at the four corners, and the four runs took
   1032 CPU seconds together.

Settling bench run past its settled value
   Both 0.4 V steps of ``settling`` ran to 2.1 us for the settled residue.
   The residue at 0.6 us and 1.1 us lies within 0.1 uV of its value at
   2.1 us at tt, ss_cold and ff_cold, for both signs, so both runs now end
   at 1.1 us. The settling error at ss_cold moved from 0.03305 % to
   0.032975 % and the interstage gain error at ss_hot from 0.430853 % to
   0.431104 %, about 1 uV of residue. The simulated time of the bench
   falls from 4.6 us to 2.6 us.

CI over its time limit after the input sampling work
   The two-core clean-clone run of commit f30d0ea took 2 h 1 min 22 s and
   221 CPU minutes, over the 120 that CI allows, after the bootstrap and
   front-end benches, the near-Nyquist tone and the model's new decks were
   added. With KLU in the transient decks, one warm-up conversion fewer
   and the four bench cuts above, the two-core clean-clone run of commit
   6a8cde6 ended SIGNOFF PASS on both configurations in 1 h 33 min 40 s
   and 170 CPU minutes.

CI time after the calibration
   The clean-clone run of commit 175df9c on six cores (``taskset -c 2-7``)
   ended SIGNOFF PASS on both configurations in 68 min 6 s and 240 CPU
   minutes, 47 more than commit 6a8cde6 took on eight cores. The
   ``calibration`` bench takes 18 of them, most in the sine's records of
   4 x 10^7 conversions, whose noise falls only with the window's length.
   The ``dither`` deck takes about 6 at four corners, the larger controller
   makes ``logic_flow`` about 4 longer, and the comparator fault's copy now
   runs ``model_sndr`` at four corners on the redrawn array for 16 minutes
   of wall time. In the two-core run of the same commit, started beside it,
   the spec checks of ``signoff/dorsap.toml`` alone took 1 h 58 min 48 s,
   all 41 passed, so the run exceeds the 110 minutes planned and the 120
   that CI allows. The item stands in ``signoff/pending``.

Power-up runs near their time-out
   In the clean-clone run of commit d512b10 on six cores the four runs of
   ``powerup`` took 18 min 12 s and 18 min 35 s with the 100 ns ramp and
   30 min 47 s and 31 min 9 s with the 5 us ramp, against the bench's
   45 minutes. Two runs with the 5 us ramp at ss_hot and ff_cold, with ten
   simulations on six cores, stopped at the 45 minutes. The bench now
   allows 60 minutes. In the two-core clean-clone run of the same commit
   they took 14 min 52 s and 14 min 5 s with the 100 ns ramp and
   24 min 30 s and 20 min 53 s with the 5 us ramp. That run ended SIGNOFF
   PASS on both configurations in 3 h 3 min 35 s and 337 CPU minutes, its
   spec checks in 2 h 45 min 28 s, 47 minutes more than commit 175df9c,
   so the two-core CI time stays in ``signoff/pending``.

Converter deck's settling and power checks on missing measures
   The converter deck's bias, common-mode and supply-current measures had
   no starting value. In a small deck run here, a failed ``find`` left its
   vector undefined and ngspice skipped the settling test with a warning and
   went on to exit 0, and an average taken past the end of the transient
   gave 0, which would print ``analog_mw = -0``. Each measure now starts from
   a sentinel and stops the run if it fails, and the supply current must be
   drawn from vdd. The records that the converter and ``powerup``
   decks both print are read by one include, ``benches/records.inc``,
   which takes the warm-up and measured counts as parameters.

Noise bench on the two-stage netlist
   The ``noise`` deck ran the comparator's 12 ns transient at a 5 ps step
   over the whole two-stage netlist of the stages' .noise runs, 200 to
   219 s a corner in the clean-clone run of commit f30d0ea on six cores. It is now a command bench that runs the two
   decks that the model fit already uses, ``model_noise_stages`` and
   ``model_noise_comp``, each on its own netlist. The four figures are
   equal to every printed digit at all four corners, and the bench takes
   164 CPU seconds for the four corners together (``signoff sim
   signoff/dorsap.toml noise``).

Converter offset and gain error finer than the codes resolve
   The 8 DC inputs sit at code centres, so their integer codes hold the
   offset only to about half an LSB and the gain error to about 0.1 %, yet
   ``offset_lsb`` and ``gain_error_pct`` were printed to 0.0001. Both now
   come from fine codes, 32 D1 + (Vres + 0.4 V) / 12.5 mV - 16.5, where D1
   is the one stage-1 step that leaves the residue within range. These
   resolve about 0.01 LSB at reltol = 1e-4 and are printed to 0.01 LSB and
   0.001 %. They leave out stage 2's own offset and steps, which the
   records cannot resolve. ``inl_lsb`` stays on the codes, so that a
   stage-2 fault still shows, and is printed to 0.01 LSB beside
   ``residue_inl_lsb`` from the fine codes. At tt all 8 codes equal their
   ideal codes, while the fine codes give an offset of 0.18 LSB, a gain
   error of -0.029 % and a line distance of 0.18 LSB (``converter``,
   18 min 54 s).

Command benches on a stale model or logic build
   ``converter``, ``model_sndr`` and ``converter_10m`` ran
   ``build/model/dorsap_model`` and ``build/logic/dorsap_cosim.so``
   without a rebuild or an age check. ``dorsap.build.check`` refuses a
   missing build, or one older than a source it is built from (as in
   ``mk/logic.mk``), and names ``make model-binary logic``. The benches do
   not build for themselves, because signoff runs their corners side by
   side and two builds into one folder would race. ``converter_10m`` is a
   plain deck, so its post (``--logic``) refuses a stale library after the
   run.

Sampled charge read through a cubic calibration
   The first ``frontend`` deck read the top plates after the MSB test code
   and mapped them back to the input through a cubic fitted on seven DC
   conversions from -0.8 to +0.8 V. The cubic missed its own points by up
   to 1.46 LSB at tt, since the array's attenuation moves from 0.710 near
   zero to 0.731 at full scale as the amplifier's input pair is overdriven.
   Each sine conversion now has a DC twin at the model's predicted sample,
   so the two top-plate readings differ only by the model's error (0.33 LSB
   at tt, 7.3 LSB at ss_cold) and the attenuation's slope between them
   matters only to a few percent of that.

Model's tracking error misses the summing-node switch
   ``frontend`` compares the input that stage 1 samples at 5 MS/s timing
   with vin + e(vin, slope) at the sh1 line's falling edge, at 8 phases of
   a 2.44 MHz full-scale sine. The model's fit reads the bottom plates
   alone, and matches them at that edge to 0.1 LSB at tt and 0.8 LSB at
   ss_cold. The array's charging current also drops across the
   summing-node switch to VCM, however. At ss_cold the summing nodes stand
   11.9 mV apart at the edge of a 12.3 V/us input, and the sample lags the
   model by a further 0.95 ns (7.3 LSB). The sample follows the voltage
   across the array (bottom plates less summing nodes) to within 1.1 to
   1.7 LSB at that slope, which matches an opening delay of 0.14 to 0.22 ns
   in the sh1 driver and switch. The two lags net to 0.36 ns at ss_hot,
   -0.04 ns at tt and -0.09 ns at ff_cold. The summing-node switch sits at
   VCM, so its lag hardly depends on the level, and after one constant lag
   at most 0.34 LSB remains at any corner. A first version fitted that lag
   between the charge and the bottom plates as an aperture delay, which
   hid the summing-node drop (-330 ps at ss_hot) and ran into its search
   bound at ss_cold, so the figure now takes no fitted delay. The row
   ``frontend_tracking_model`` stays pending until the tracking fit reads
   the voltage across the array and the opening delay, or otherwise
   carries both lags.

Comparator
----------

Hysteresis from the SR latch load
   With the NAND latch inputs on the StrongARM's latch nodes, their load
   depended on the decision held, and ``comp_offset`` showed 1 to 2.5 mV of
   hysteresis. Two inverters on each side now isolate the latch nodes. The
   remaining 0.36 mV was the 0.2 mV-a-clock ramp step of the bench. With
   the ramp at 0.4 mV a clock the 50 samples of the clean-clone CI run of
   commit 6e50d96 read 0.38 mV on average and 0.72 mV at most.

False crossing on a metastable decision
   A metastable decision briefly set both SR outputs high, which the offset
   bench read as a crossing. The bench now takes the last crossing of each
   ramp half and reads the input at the clock edge that made the flip.

Slow decision read as a missing clock edge
   In ``make mismatch`` one of the 50 comp_offset samples at ss_cold
   stopped with "no clock edge before a flip". The ramp's last step before
   the flip left a few microvolts at the input, and the latch resolved
   5.04 ns after its clock edge, beyond the 5 ns that the bench allowed
   between an edge and its flip. The bench now accepts a flip up to one
   clock period after its edge, which still rejects a flip with no edge
   before it.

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
   cleared at c1 fall while the mask still holds b1 at 0 (``logic_bench``).

vlnggen reports success on a failed build
   ``ngspice vlnggen`` exits 0 when Verilator fails. The make rule deletes
   the library first and fails when it is missing afterwards.

First code after power-up sampled with uncharged boost capacitors
   The controller held trk1 high through reset, so stage 1 tracked while
   RST_N was low. The boost capacitors of the bootstrapped input gates
   (xbcp, xbcn) charge only in hold, so after a ramp from 0 V the first
   sample was taken before either had been charged. The converter bench could not show it, because it starts from
   an operating point, where both capacitors are already charged, and
   discards a warm-up conversion. The ``powerup`` bench ramps AVDD, DVDD
   and the references from 0 V over 100 ns or 5 us, releases RST_N 1 us
   after the ramp and reads the first 8 conversions. On commit f1ffe26 the
   first code that VALID marked was 185.5 at tt and 211.5 at ss_cold after
   the 100 ns ramp, and 181.5 and 210.5 after the 5 us ramp, against a
   centre of 32, while every later code lay within 0.625 LSB. trk1 now
   resets low, as in c0, so both capacitors charge through the whole
   reset, and on commit 13161ab every marked code lies within 0.625 LSB at
   tt and 0.5 LSB at ss_cold with either ramp (``signoff sim`` of
   ``powerup``, the first code 32.5 in all four runs). At ss_hot and
   ff_cold, which the row leaves to ``make corners``, the same runs gave
   0.5 LSB at ss_hot and 0.625 LSB at ff_cold after either ramp, with the
   first code 32.5. Each run took 13 CPU minutes with the 100 ns ramp and 23
   with the 5 us ramp, eight of them beside each other on the 8-core
   machine. With stage 1 in hold through reset, the converter bench's
   operating point now has the array on the references. Its codes at tt
   are unchanged in the clean-clone run of d512b10, and
   ``model_residue_lsb`` fell from 0.085 to 0.039 LSB.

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

Drawn core
----------

Both cells are drawn by ``make core`` from ``layout/resamp.tcl`` and
``layout/dac1.tcl`` with the kit's device generators.

Stale cell reloaded
   Magic's ``load`` read the previous run's ``.mag`` from the build folder and
   drew over it. LVS reported a missing MIM bottom plate on ``outn`` and
   Magic 349 errors in the array. Each script now starts from an empty cell.

Top plates on metal 5
   Routing dac1's top plates on metal 5 needed a via4 on each plate, which
   Magic refuses over the generator's contact. The plates are collected on
   metal 4 lines in channels between the rows instead.

Top-plate routing unshielded
   The first array routed its top plates on bare metal 4, with 32 fF of
   parasitic per side (``core_caps``). Metal 5 strips on vss now cover every
   top-plate line and trunk, which raises it to 61 fF, inside the 80 fF row,
   and leaves the ratio of sampling units to Cf at 7.995.

Interstage gain 4 % low with the drawn amplifier
   The first drawn amplifier ran its output trunk on metal 3 beside the
   summing-node trunk for 80 um, 0.42 um apart, which put 8.1 fF from each
   output onto its own summing node. That adds to the 212 fF of Cf, and
   ``settling`` left 0.3845 V for a 0.4 V residue at tt. Linearity still
   passed (0.84 LSB at tt in a clean-clone CI run), so no row saw it. A
   VCM trunk now runs between the two, the switch rows were reordered so
   that no output wire crosses a summing node, the coupling is 0.14 fF and
   the residue 0.3998 V. ``settling`` also measures the interstage gain from
   two inputs 50 mV apart, held to 0.8 % by the row ``interstage_gain``: it
   gives 0.26 to 0.51 % over the corners with the extracted core, against
   0.11 to 0.37 % on the schematic.

Couplings left in the drawn amplifier
   After the two clean-ups above, read from the extracted netlist of
   resamp, ``cmref`` still sees 0.35 to 0.44 fF from each control line
   (rsp, rsn, shp, shn), where 0.3 fF was the aim, and a few P/N pairs
   differ by 0.6 to 0.8 fF (``bpc`` to the fold nodes, ``cmref`` to the sink
   drains, the sink drains to vss). The full-width ``cmref`` link on metal 4
   crosses the control trunks. ``settling`` shows 12.2 mV of output
   common-mode error at ff_cold and 5.2 mV at tt with these couplings.

Latch-up distance in the source strip
   Parts of the 24 um tall PMOS source strip lay more than 15 um from an
   n-tap in Magic's full rules. A tap row under the strip, tied through
   local interconnect, cleared them.

Metal 3 halo between dummies
   Narrow metal 3 straps across the 1.14 um gaps between dummy units tripped
   the large-metal spacing rule (met3.3c). They are drawn 3.4 um wide.

Model
-----

The model is fitted by ``model_sndr`` (``python3 -m dorsap.model sndr``) at
the run's corner from seven decks on signoff's header and netlist:
``model_array`` (capacitances of the extracted stage-1 array),
``model_tracking`` (tracking error of the charge across the array against
input level and slope), ``model_delay`` (delay from the sh1 edge to the
top plates opening), ``model_residue`` (residue gain, offset and settling error),
``comp_offset`` (comparator offset), ``model_noise_stages`` (kT/C and
amplifier .noise estimates) and ``model_noise_comp`` (the comparator's
.noise estimate over its integration window). The last two hold the two
halves of the ``noise`` bench, ``benches/noise_stages.inc`` and
``benches/noise_comp.inc``, each with its own control section. The
figures feed the SystemVerilog stages under ``model/``, which the controller
drives in Verilator as it drives the transistors in ngspice.

Comparator offset counted once for both stages
   Both stages use the one ``comp`` cell, so the fit takes its offset from
   ``comp_offset`` and refers it through each stage's top-plate attenuation
   (0.74 and 0.95). A stage-2 deck of its own would add a minute at every
   corner for a figure that the redundancy divides by 8.

Tracking error and the residue offset counted twice
   The residue deck samples through the same switches, so its gain and
   offset already hold the tracking error at its two inputs. The fit takes
   the tracking polynomial out of both before the model adds it back at the
   sampling edge.

Tracking lag that grows towards the ends of the range
   With a single lag term the tracking fit left 1.7 mV rms unexplained at
   ss_cold and 0.63 mV at ss_hot, on a 1 MHz full-scale sine (``make model``),
   because the input gates' on-resistance rises towards the ends of the
   input range. The lag is now tau + tau2 v^2 + tau4 v^4, even in v since the
   gates are complementary and the input differential, which leaves 0.43 mV
   rms at ss_cold and 0.11 mV at ss_hot, at four times the test tone's slope.

Fit decks too slow for the model's share of CI
   The first fit took 6 min 48 s of CPU at tt with 14 other simulations on
   the machine, a third of a converter run under the same load. The
   tracking deck now runs one period of a 1 MHz sine (1.5 us instead of
   3 us) and the residue deck takes its settled value at 1 us instead of
   2.1 us, which the 0.0005 % settling error at tt allows.

Model bench over its time budget
   In the clean-clone CI run of commit 8122f20, ``model_sndr`` took 5 min
   2 s at tt and 5 min 27 s at ff_cold, against 20 min 47 s and 19 min 36 s
   for the converter at the same corners, so it is 0.28 of a converter run
   at ff_cold against the quarter planned. The ``noise`` deck takes 3 of
   its 5.4 minutes. Timed step by step at ff_cold (ngspice ``rusage``
   between the steps, with twelve other simulations on the machine), its
   operating point took 21 s, the first two .noise sweeps 30 s and 35 s,
   and the comparator's 12 ns transient at a 5 ps step, which carries the
   whole two-stage netlist of the deck, more than 100 s before the run was
   stopped. With 20 instead of 50 points a decade the sweeps gave the same
   figures within 0.1 %, but saved little.

   Fix: the noise deck is now two includes, the stages with their
   operating point and two .noise sweeps, and the comparator with its
   transient and .noise run, each with a control section of its own. The
   ``noise`` bench includes both, so its transient still carries the whole
   netlist and its figures are unchanged, while the model fits from two
   decks that each include one half. In ``signoff sim signoff/dorsap.toml
   model_sndr --corner tt,ff_cold --samples 0 -j 2``, alone on the machine,
   the stages deck took 25 s and the comparator deck 1 s at each corner,
   and the whole bench about 110 s. Both decks gave the same kT/C,
   amplifier and comparator figures as the ``noise`` bench of the same
   corners to the printed digits (tt: 73.67, 55.665 and 292.137 uV), and
   the model SNDR stayed at 60.641 dB at tt and 60.722 dB at ff_cold. In
   the two-core clean-clone CI run of commit 87bcccb, ``model_sndr`` took
   3 min 11 s at ff_cold against 19 min 46 s for the converter, 0.16 of a
   converter run.

Tracking fit short of the Nyquist slope
   The tracking deck drove a 1 MHz full-scale sine, a quarter of the
   Nyquist slope, so the fit was extrapolated for any tone above about
   600 kHz. The deck now runs three sines in turn: full scale at 2.5 MHz
   (12.6 V/us), full scale at 1.25 MHz and half scale at 2.5 MHz, which
   cover the levels and slopes that a tone up to the Nyquist frequency can
   reach. Each starts with the input gates in hold for 10 ns, since a
   bootstrapped gate charges its boost capacitor only in hold, and the fit
   drops the first 100 ns of each record. The residue deck holds for its
   first 10 ns too.

Tracking residual at the Nyquist slope
   On these records the lag tau + tau2 v^2 + tau4 v^4 left 0.72 mV rms and
   2.7 mV peak unexplained at ss_cold, and 0.062 mV rms at tt. Terms in
   v x slope, slope^2 and v x slope^2 took off less than 0.02 mV, and the
   residual changed sign with the slope at a given level. That is the
   second-order term of a lag that depends on the level, tau(v) tau'(v)
   slope^2, which is odd in v for an even tau. The lag now runs to v^8 and
   the model adds that term, which leaves 0.17 mV rms (0.78 mV peak) at
   ss_cold and 0.017 mV at tt. The term is not linear in the coefficients,
   so the fit repeats the least-squares step with it taken from the
   previous pass until it moves by less than 0.1 uV.

Near-Nyquist SNDR short at the slow corners
   With the tracking fitted to the Nyquist slope, ``model_sndr`` gives
   59.6, 42.9, 51.3 and 59.9 dB at tt, ss_cold, ss_hot and ff_cold for a
   -1 dBFS tone at 2.44 MHz (1999 cycles in 4096), against 56 dB. The SFDR
   at ss_cold is 44.1 dB, and the SNDR there falls from 58.3 dB at
   257.6 kHz through 52.6 dB at 734 kHz (``sweep.csv``). The fitted lag
   there is 1.9 ns at mid-range and falls to about 0.6 ns from 0.6 V
   outwards, so the slope becomes distortion. At tt it stays within 0.48
   to 0.56 ns. The cure is the bootstrapped input gate, and the row stays
   pending until s1sw has it.

Tracking fit ill-conditioned with slope terms
   The slope is near 1e7 V/s, so a column in slope^2 is 1e14 times the
   constant column, and adding one made the least-squares residual larger
   instead of smaller. The fit now scales every column to a largest value
   of one before solving.

Tracking records lost to a file name
   ``wrdata tracking$&run.dat`` read ``&run.dat`` as a variable name, and
   ngspice wrote every record to a file named ``tracking`` and went on
   without an error. The deck now writes three fixed names, and the fit
   deletes them before the run, so a missing record stops the fit.

Slope at the ends of a record
   The fit takes the slope from the recorded source with numpy's gradient.
   Its one-sided difference at the last point put 1 uV rms into a fit of
   exact synthetic data. The gradient now uses second-order ends.

Tracking fit blind to the summing-node switch
   The tracking deck read the bottom plates against the source, but the
   charge that stage 1 holds is the voltage across the array when the
   top-plate switch opens. The array's charging current also drops across
   the summing-node switch to VCM, and the switch opens some time after the
   sh1 line's edge. ``frontend`` found the sample 0.95 ns behind the model
   at ss_cold (7.35 LSB) and 0.36 ns at ss_hot on the transmission gates.
   The tracking deck now records the charge that the top plates would hold
   if they opened, over the 32 sampling units: the legs, Cf, the half unit's
   swing about its reference and the summing nodes, as in
   ``benches/noise_stages.inc``. A short deck (``benches/model_delay.sp``)
   samples a rising and a falling ramp of 12.6 V/us through 0 V at an sh1
   edge, and the fit takes the delay (``track_delay``) at which the
   continuous fit matches the difference of the two held charges, so the
   charge injected at the opening drops out. The model takes the input
   ``track_delay`` after its sh1 event, u = vin + delay x slope, and
   evaluates the tracking error at u.

   On the bootstrapped gates the fit gives these figures, and ``frontend``
   and ``model_sndr`` (-1 dBFS at 2.44 MHz) these results:

   .. list-table::
      :header-rows: 1

      * - Corner
        - track_tau (ns)
        - track_delay (ns)
        - frontend (LSB)
        - Near-Nyquist SNDR (dB)
      * - tt
        - 0.62
        - 0.23
        - 0.035
        - 60.19
      * - ss_cold
        - 1.73
        - 0.44
        - 0.089
        - 60.42
      * - ss_hot
        - 1.29
        - 0.38
        - 0.032
        - 60.29
      * - ff_cold
        - 0.38
        - 0.17
        - 0.041
        - 60.17

   The SNDR at 257.6 kHz is 60.23, 60.39, 60.27 and 60.11 dB in the same
   order. The delay deck takes 30 to 55 s a corner. With about seven
   simulations on the eight cores, ``model_sndr`` took 4.8 to 6.8 minutes,
   of which the residue deck took 3 to 4.5, and ``frontend`` 3.1 to
   3.7 minutes. The DC inputs of ``converter`` do not move, so the delay
   and the summing nodes' weight leave them alone: at tt the model's codes
   equal the transistors' and its residue is within 0.042 LSB.

Summing-node weight of the charge
   The decks weigh the voltage across the summing nodes with 43.3 sampling
   units, the estimate of the noise bench. With that weight the charge read
   after the plates float still moved by 0.39 mV a nanosecond at ss_cold,
   against the 9.8 mV that the summing nodes moved, and ``frontend`` gave
   0.42 LSB at ss_cold (a residual lead of 52 ps). The held charge cannot
   move, so the delay deck reads it twice, 1 and 2 ns after the edge, and
   the fit takes the missing weight from the ratio of the two changes. The
   summing nodes weigh 42.8, 42.0, 42.0 and 43.8 units at tt, ss_cold,
   ss_hot and ff_cold (``top_units`` in ``fit.csv``). Each record's charge
   is corrected by that weight before the tracking and delay fits.

Front-end bench kept its own tracking error
   ``dorsap.frontend`` evaluated a lag of three terms without its
   second-order term and read one tracking record, while the merged fit
   runs three records and a lag to v^8, so the bench stopped at its fit.
   It now runs the fit's own delay and tracking decks and predicts with
   ``dorsap.fit.sampled``, the equation of the model.

Stage-1 array from the extracted layout
   The DAC steps, the half unit, comp1's attenuation and beta were plan
   figures. A short AC deck on the extracted dac1 (``benches/model_array.sp``)
   now reads the capacitance from each top plate to every bottom plate and
   to Cf, each less its coupling to the twin plate of the other side. The
   weight of a bit is 1.6 V x C_bit / C_S, with C_S the five bits and the
   termination. At tt the bits give 799.99, 399.67, 200.12, 100.10 and
   50.06 mV and the half unit 24.90 mV, and 25.35 mV at high capacitance.
   The residue offset is now fitted against the model's own level at
   D1 = 16 with the half unit.

Residue agreement next to a stage-1 threshold
   The converter's inputs at -0.749219 V and 0.199219 V lie 0.78 mV from a
   stage-1 threshold, and at tt the transistors decided one step below the
   model at both. The codes agreed, but the residues were a whole step
   apart (32 LSB at the input). The stage-1 code of each side is recovered
   from its output code and residue, and the model's residue is moved to
   the transistors' decision with the model's own weights before the two
   are compared.

Sampling error that only the residue shows
   With the array's weights the model's residue was within 0.197 LSB of
   the transistors' at the 8 inputs at tt (``converter``, referred to the
   input), with the plan's weights 0.30 LSB and unfitted (gain 8, no
   offset, no tracking error) 0.40 LSB. What remained grew with the input:
   -0.11 to -0.20 LSB below 0 V and +0.12 to +0.15 LSB above. The residue
   deck at D1 = 15 and 16 with a 0 V input agreed with the model to
   0.026 LSB, so the bit weights were not the cause, while at D1 = 6 and
   25 (-0.46 and +0.48 V) it disagreed with the model as the converter did
   and agreed with the converter to 0.03 LSB. The error is therefore made
   at sampling and is linear and cubic in the input (about -0.08 % and
   +0.1 % per V^2 at tt). The tracking deck cannot see it, because it never
   opens the top-plate switch. The residue deck now also runs four levels
   at the centres of steps 2, 9, 23 and 30, and the fit adds a cubic in
   the input from them to the tracking deck's static error, then fits the
   gain and offset again. The agreement at tt is then 0.051 LSB, with the
   four levels matched to 0.005 LSB. The deck takes about 80 s more at tt.

Model and logic bench
---------------------

Stage-1 DAC level regrouped by Verilator
   Written as one sum, -0.8 V + D x step + half unit, the level was compiled
   by Verilator as -0.8 + (D x step + half), while Icarus adds from the
   left. At an input exactly on a decision level (0 V, the sine's first
   point) the two simulators gave codes 511 and 512. The half unit is now
   added in a statement of its own, and both give 512.

Noise draws on edges out of x
   Icarus starts the controller's lines at x, so the comparator clocks made
   an edge out of x on the first clock and took noise draws that Verilator
   never takes. With noise on, 335 of 4096 sine codes differed between the
   two simulators. Every model event now requires its line at a known level,
   and the codes are identical for seeds 1 and 7.

Icarus limits in the model's harness
   Icarus 13 crashed on the size of an automatic queue, read a carriage
   return as the letter r, has no string getc, takes no output arguments in
   functions and did not wake on a wait for a queue's size. The harness
   keeps the fields of a line in module variables, compares with 8'h0d,
   indexes strings, keeps the noise source in a class and waits on a flag.

OVR case on a stage-2 decision edge
   The first logic_bench run failed once, at -0.8235 V, which sat 0.04 of a
   stage-2 step from the edge between D2 = 0 and 1. The bench's residue, OTA
   and comp2 offsets moved it across. The case was moved to -0.824 V, and
   every input now sits 0.2 LSB or more from a code edge.

Controller flow
---------------

Correction adder on the kit's adder cells
   The first routed run missed setup by 0.61 ns at the slow corner, on the
   half-cycle path from sar2 (falling edge) through the correction adder to
   the output register (rising edge). The platform maps additions onto the
   kit's half-adder cells, whose carry chain and the or3 gates after it were
   slow at 1.60 V and -40 C. ``flow/config.mk`` clears ADDER_MAP_FILE so that
   ABC builds the adder from gates, and the path keeps 0.90 ns.

Delay cells on the ports
   buffer_ports put clkdlybuf4s15_1, a delay cell, on every port, which cost
   0.7 ns on comp1 at the slow corner. BUFFER_PORTS_ARGS now names buf_2.

Switch lines budgeted from the CLK pin
   Counted from CLK at the pin, the quarter-period budget of the switch lines
   missed by 0.42 ns on rst at the slow corner (1.1 ns of tree and a 1.29 ns
   clock to Q of the set register). The comparators fire on clk1 and clk2,
   which leave through the same tree, so the lines are timed against those
   ports, where rst keeps 0.65 ns.

Comparator clock enables not timed
   OpenSTA infers no clock gating check on the AND gates that form clk1 and
   clk2, so their enable paths were unconstrained. Each enable is timed at
   its own port against the clock there, and the clock's own path to the
   port is a false path.

200 MHz at the typical corner
   The typical-corner slack at 5 ns is -0.54 ns (``make logic-flow``), on
   comp1 to sar1, which has half a cycle (2.5 ns). The comparator's 2.0 ns
   budget, taken at the slowest corner, and clk1's 0.55 ns at its port leave
   too little for the input buffer and four gates. It passes only if the
   decision and its wire fit in 1.46 ns after clk1, against 0.73 ns measured
   on 1 mV at tt. Registering the one-hot bit probe, so that comp1 selects
   only a final multiplexer into sar1, would save about 0.5 ns. The row
   ``logic_typical_slack_200mhz`` is a stretch row, like the 10 MS/s rows
   that it serves, and stays missed.

Project
-------

Targets that simulated an undrawn core
   On a fresh clone ``make typical`` stopped after 30 s because
   ``build/layout/resamp.gds`` did not exist. It built the controller and
   the model but not the drawn cells that the configuration simulates, and
   ``make corners``, ``make mismatch``, ``make crossed`` and ``make model``
   had the same gap. CI never saw it, since ``make test`` draws the core
   first. Each of them now depends on ``core``, and
   ``tests/test_make_targets.py`` reads make's dry run (``make -n -B``) of
   every simulating target and fails unless the layout of every cell that a
   configuration lists, the model binary and the d_cosim library are built
   before the first simulation.

Datasheet on a fresh machine
   ``make datasheet`` stopped with "No module named 'matplotlib'", which
   neither ``.ci/run`` nor any make step installed. ``.ci/run`` installs it
   now and runs ``make datasheet`` on the signoff runs that ``make test``
   has just made, and ``pyproject.toml`` lists it as the ``datasheet``
   extra.

Recorded runs
-------------

Crossed corners
   ``make crossed`` runs each block's bench once at six corners of
   ``sweeps/offline.toml`` beyond the locked four, with the extracted core:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Process
        - Supply
        - Temperature
        - Passives
      * - ss_cold_hv
        - ss
        - 1.98 V
        - -40 C
        - high
      * - ff_hot_lv
        - ff
        - 1.62 V
        - 85 C
        - low
      * - sf_cold
        - sf
        - 1.62 V
        - -40 C
        - typical
      * - fs_cold
        - fs
        - 1.62 V
        - -40 C
        - typical
      * - ss_cold_low_passives
        - ss
        - 1.62 V
        - -40 C
        - low
      * - ff_hot_high_passives
        - ff
        - 1.62 V
        - 85 C
        - high

   Every block worked at every crossing, and one row was missed. With fast
   transistors at 85 C and 1.62 V (ff_hot_lv) the interstage gain error was
   0.87 % against the 0.8 % row, because the amplifier's gain falls to
   67.7 dB at the centre and 61 dB at the 0.4 V residue edge, where both
   cascodes come within 0.06 to 0.12 V of saturation. That case is kept in CI
   as the row ``interstage_gain_hot_low_supply`` (ff_cold at 85 C and
   1.62 V). The redrawn amplifier (see "Gain at the residue edge and
   common-mode spread with mismatch") gives 0.733 % there. The
   other worst figures of the run: open-loop gain 67.7 dB (ff_hot_lv),
   phase margins 89.9 and 92.6 degrees (ss_cold_hv), settling error
   0.0105 % and output common-mode error 8.6 mV (ff_hot_high_passives and
   ss_cold_hv), centering residue 5.3 mV (ss_cold_low_passives),
   comparator decision 1.0 ns (ss_cold_low_passives), start-up 0.38 us
   (fs_cold), bias current 13.7 to 29.0 uA, and the switch on-resistances at
   most those of ss_cold (1.56 kohm input gate, 5.0 kohm residue gate).

Mismatch divisor of the stage-2 capacitor groups
   dac2 writes each capacitor group as one instance with ``m`` and ``mult``.
   The kit's combined model library, which every bench includes, divides
   cap_mim_m3_1's mismatch by the subcircuit parameter ``mult``, and takes
   ``mf`` silently without using it. ``signoff sim sweeps/offline.toml
   mim_groups --corner tt --samples 2`` draws 12 copies of dac2 and compares
   the spread of the 32-unit group and the 64-unit VCM half with that of a
   single unit divided by the square root of their counts. The two samples
   gave ratios of 0.61 and 1.12 for the 32-unit group and 1.25 and 1.34 for
   the 64-unit half, against 5.7 and 8 had a group drawn one unit's sigma.
   A deck of 60 copies of each form, run once by hand and not kept, gave a
   relative sigma of 0.043 and 0.036 % with ``m`` and ``mult`` (two seeds),
   0.23 and 0.21 % with ``m`` alone, 0.036 and 0.038 % with 32 separate
   instances, and ``mf`` changed nothing. The groups stay as they are.

Block benches with mismatch
   ``make mismatch`` ran comp_offset with 50 fixed-seed samples (seeds 1 to
   50) and every other block bench with 5 (seeds 1 to 5) at each corner,
   with the extracted core. The worst of each figure over the samples:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
      * - comp1 offset sigma (mV)
        - 2.66
        - 2.66
        - 2.70
        - 2.61
      * - comp1 decision on 1 mV (ns)
        - 0.73
        - 1.03
        - 1.05
        - 0.54
      * - open-loop gain, centre / residue edge (dB)
        - 72.5 / 71.7
        - 74.1 / 73.3
        - 70.4 / 67.2
        - 73.4 / 73.0
      * - phase margin, differential / common mode (deg)
        - 90.2 / 93.6
        - 95.6 / 103.5
        - 94.4 / 99.4
        - 88.0 / 91.8
      * - settling error (%)
        - 0.00085
        - 0.0275
        - 0.0215
        - 0.00005
      * - interstage gain error (%)
        - 0.55
        - 0.33
        - 0.58
        - 0.50
      * - output common-mode error (mV)
        - 22.4
        - 39.7
        - 27.4
        - 16.7
      * - centering residue at the output (mV)
        - 31.9
        - 31.7
        - 31.9
        - 36.6
      * - bias start-up (us)
        - 0.27
        - 0.40
        - 0.38
        - 0.16

   The output common-mode error exceeded 30 mV in one sample at ss_cold,
   with 16 mV sigma there. The redrawn amplifier brings the worst of 5
   samples to 5.1, 19.5, 7.0 and 7.5 mV at tt, ss_cold, ss_hot and ff_cold
   (``settling`` only, see "Gain at the residue edge and common-mode spread
   with mismatch"). The other figures of the table were not rerun with it.
   The centering residue with mismatch is the amplifier's
   offset through its noise gain, about 1 mV sigma at its input, which the
   redundancy budget carries.

Converter with mismatch
   The converter part of ``make mismatch`` ran with the redrawn amplifier
   (``signoff sim signoff/dorsap.toml converter --corner CORNER --samples
   5``, seeds 1 to 5, each corner in a clone of its own; ss_cold alone, tt
   and ss_hot together, then ff_cold alone on the 8 cores). Every sample
   at every corner converted with no overrange:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Best-fit distance, nominal / 5 samples (LSB)
        - Offset, 5 samples (LSB)
        - Gain error, 5 samples (%)
        - Wall time a run
      * - tt
        - 0.0003 / 0.0003 to 0.70
        - -0.38 to +3.00
        - -0.10 to 0
        - 31 to 36 min (12 at once)
      * - ss_cold
        - 0.0003 / 0.0003 to 0.71
        - -1.00 to +3.00
        - -0.13 to 0
        - 23 to 24 min (6 at once)
      * - ss_hot
        - 0.0003 / 0.0003 to 0.70
        - -1.00 to +3.00
        - -0.10 to 0
        - 31 to 34 min (12 at once)
      * - ff_cold
        - 0.69 / 0.0003 to 0.71
        - +0.12 to +3.50
        - -0.07 to 0
        - 16 to 17 min (6 at once)

   The worst best-fit distance is 0.71 LSB against the 1.5 LSB row, and the
   offsets stay within 3.5 LSB untrimmed. Five samples a corner show that
   the redundancy holds with the drawn offsets, not its yield. An earlier
   attempt ran twelve converters beside other simulations, each with about
   40 % of a core, so near the 45-minute time-out that it was stopped. It
   is not part of this record.

Calibration dithers
-------------------

dac1 is built from one 2.5 um MIM cell, four to a unit, so that the dither
cell is a quarter of a unit by count. s1sw moves that cell's plate and s2sw
moves three groups of dac2's VCM half. Figures are from the benches named,
at tt unless stated.

Half unit short of the four-cell unit
   The first redraw gave the half unit half the area of four cells with the
   kit's edge term (5 by 2.58 um). ``centering`` then gave 8.42 mV at
   ss_cold and ss_hot against the 8 mV row, and 6.22 mV at tt against 2.70
   mV before. A unit of four cells carries more edge term and more extracted
   wiring than one plate of the same area, so the half unit was 1.5 to 1.9 %
   short of half a unit (``core_caps``). It is now sized on the extracted
   unit at tt (5 by 2.59 um with the painted cells below), and ``centering``
   gives 1.67, 4.51, 4.54 and 1.27 mV at tt, ss_cold, ss_hot and ff_cold.

Bit weights moved by the generator's bottom-plate strip
   The kit's generator brings every bottom plate up to a metal4 strip beside
   its capm, 1.36 um from the top plate of the next unit in the row. Every
   unit but the last of its row thus had about 0.5 fF more on its own plate.
   The 8-unit group, with a quarter of its units at a row end, came out
   0.23 % light against the 4-unit group, the MSB step of the extracted
   array 0.57 % of a unit large, and ``model_sndr`` fell from 60.24 to
   59.65 dB SNDR and from 73.9 to 69.7 dB SFDR. Shorted guard units at the
   row ends evened the weights but added 18 fF to the top plates against
   their 80 fF row. The cells are now painted by the script without the
   strip and their plates joined by a metal3 spine. The MSB step is 0.23 %
   of a unit large, the top-plate parasitic 59.2 fF, and ``model_sndr``
   gives 60.60 dB SNDR and 80.9 dB SFDR.

Dither cell light against the unit
   With one metal3 plate under the four cells of a unit, each metal4 bar
   between their top plates ran over 0.84 um of that plate, about 0.14 fF a
   bar from its edges by Magic's side-overlap coefficient. The dither cell has no bar, and came out 0.4 % light
   against the mean cell. Plates 0.44 um apart on a common spine break
   capm.11 at every notch, so the cells of a unit now stand 1.14 um apart as
   those of neighbouring units do, and the bars cross no metal3 beyond the
   plate margins. ``core_caps`` gives 0.04 to 0.06 % over the corners.

Dither cell coupled to topn
   The half row lies between a topp channel and a topn channel, so the
   dither cell's plate saw 0.048 fF of the topn line above it, which no
   sampling cell sees. Since only the p-side cell moves, that coupling comes
   off its weight, 0.32 % of it. The channel above the half row is 4 um high
   instead of 2 um, which leaves 0.019 fF, and ``model_array`` gives
   ``dac1_dither`` = 3.1230 mV against the nominal 3.125 mV.

Design rules in the redrawn ring
   The ring rows of single cells are 2.9 um high, which put the metal5 frame
   over them 0.85 um from the strips over the next lines (met5.2). The frame
   now runs on to meet those strips. The side dummies' straps above the half
   row started from the half row's own height, 0.04 um above the dummy
   cell's plate (met3.2, capm.11), and now start from the plate.


Background calibration
----------------------

The model runs the controller's RTL, so the loop, the LFSR and the code
come from ``rtl/dorsap_ctrl.sv``. Stage 1 adds p times ``dac1_dither``
(from ``model_array``) to the residue before the amplifier's gain and
settling error, and stage 2 lowers its DAC level by each dither group whose
line is high. The groups' sizes come from dac2's MIMs in signoff's netlist
with the kit's edge term (``model/mim_edge.sp``): 1/2 and 1/4 of a step by
count, and 0.134 of a step for the 1 x 2 um group at tt (0.139 at cap high,
0.128 at cap low). The model reads g as ``controller.gain`` four cycles
after each code, since the controller writes a conversion's update over the
four rises after D. ``model_sndr`` and the converter's model run with CAL_EN high from reset, so g is still near 1 in
their records.

Model too slow for the calibration's records
   The model built with ``verilator --binary --timing`` converted 27,000
   times a CPU second (7.3 s for 200,000 conversions of the 257.6 kHz
   sine). Verilator's timing scheduler took about 0.3 us on each of the 40
   clock edges of a conversion, more than the model itself. The clock is now
   driven from ``model/dorsap_main.cpp``, and for long records the model
   makes its DC, sine or burst stimulus itself and keeps a trace of g every
   4096 conversions. It runs 85,000 to 155,000 conversions a CPU second on
   this machine beside other simulations, of which the controller's RTL
   alone takes about a quarter. With CAL_EN low the new binary gave the old
   one's codes and residues bit for bit over those 200,000 conversions.

SNDR lost to the stage-2 dither's removal
   With CAL_EN high ``model_sndr`` gives 57.57, 57.67, 57.51 and 57.56 dB
   at tt, ss_cold, ss_hot and ff_cold, where the same fits give 60.60 dB at
   tt and 60.71 dB at ss_cold with CAL_EN low. An ideal model loses the same
   3.1 dB (60.95 to 57.82 dB). The code rounds D2 - s to a whole LSB while s
   comes in eighths of a step, so the rounding adds 0.086 LSB^2 of error to
   the 0.083 LSB^2 of stage 2's own quantization. The 56 dB rows hold by
   1.5 dB and the 59 dB stretch row at tt is missed. Not fixed: the model
   follows the controller, and the remedy (a fractional bit in the code, or
   a stage-2 dither that the code does not carry) belongs to the plan of
   the calibration.

Stage-2 dither levels unevenly spaced
   With the six DC cases of the calibration bench the loop settled up to
   0.039 LSB (``32 |g - g_true|``, mean of the last quarter of 4 x 10^6
   conversions at mu = 2^-20, tt fit with a nominal stage-1 dither) from
   the seamless scale, and at most 0.006 LSB when the smallest group was
   set to exactly an eighth of a step. The 1 x 2 um group is 0.134 of a step, so
   the eight levels are not evenly spaced and the quantization of D2 keeps
   part of the DC bias of review case C3. The calibration rows hold with it.
   Not changed.

Calibration bench
   ``calibration`` fits the model at tt, scales the residue gain by 1.02
   and 0.98, and runs the controller with MU_SHIFT = 20 from reset
   (``build/model/dorsap_model_mu20``). The loop's time constant is
   1/(2 mu) conversions, since the 2 LSB dither multiplies the step: 5.2 x
   10^5 at 2^-20 (5.0 x 10^5 fitted to the DC traces) and 8.4 x 10^6 at
   the product's 2^-24, 1.7 s at 5 MS/s rather than the plan's 0.6 s. The
   true scale is g_true = 32 dac2_step / (G w) with G the residue gain less
   its settling error and w the mean stage-1 step, the sum of the five bit
   weights over 31.

   .. list-table::
      :header-rows: 1

      * - Case
        - Record (conversions)
        - Figure
        - Noise of the figure
      * - DC at 0.1, 0.4 and 0.8 of code 592
        - 2^21, 4 time constants
        - ``32 |g - g_true|`` at the end
        - 32 sqrt(mu) r / 2, 0.003 to 0.014 LSB
      * - -1 dBFS sine at 257.6 kHz
        - 4 x 10^7
        - ``32 |mean(g) - g_true|`` over the last 10^7
        - 0.047 LSB
      * - 1.2 times full scale
        - 2^19 of the sine, then 2^17 at +0.96 V (gain high) or -0.96 V (gain low)
        - conversions in the burst that moved g
        - none

   r is the rms dither-free residue, 0.18 to 0.88 LSB at code 592, the
   middle of a stage-1 step. A DC input elsewhere in a step leaves up to
   16 LSB there, and g at the end of a record then spreads by 0.25 LSB at
   mu = 2^-20, which is why the DC cases sit mid-step. The sine's residue is
   9.3 to 9.6 LSB rms, and the mean's noise is that of a first-order process,
   r / (2 sqrt(N)) once the window N is many time constants. The noise
   does not change with ``+seed``, since p comes from the LFSR's fixed seed,
   and both signs see nearly the same realization. Seven sine frequencies
   from 201 to 221 cycles in 4096, each over 4 x 10^6 conversions, gave
   0.107 LSB rms against 0.112 LSB from the estimate.

   The run of ``signoff sim signoff/dorsap.toml calibration --corner tt``
   gave 0.054 LSB for the DC cases (dc_0.1_high), 0.093 LSB for the sine
   (sine_low) and no update in either burst, as did the clean-clone CI run
   of commit 175df9c. It took 17.9 CPU minutes, of
   which the model's 9.4 x 10^7 conversions took 14.1 at 111,000 a CPU
   second. That is more than the few minutes the bench was planned at,
   because the sine's noise needs its window of 10^7 conversions at any mu.

Calibration at the product's step
   ``make calibration`` runs the same cases with MU_SHIFT = 24
   (``build/model/dorsap_model``), two at a time, in
   ``build/signoff/calibration``: 2^25 conversions for each DC case (4 time
   constants), 6.4 x 10^7 for each sine (mean over the last 1.6 x 10^7,
   noise 0.028 LSB) and the burst after 2^23 conversions of the sine. The
   run gave 0.056 LSB for the DC cases (dc_0.1_high), 0.013 LSB for the
   sine (sine_high) and no update in either burst, every row met. The DC
   figures repeat those at 2^-20 within 0.003 LSB, so they are the loop's
   bias and not its noise. The model's 3.5 x 10^8 conversions took 47.7 CPU
   minutes at 121,000 a CPU second, and the run 32 minutes of wall time and
   52 CPU minutes with the fit. That run used the controller of commit
   5f6ed5e, which registered D at c10 rise. On commit 175df9c, with D at
   c14 rise, g written over the four cycles after it and the fine code,
   ``make calibration`` gave 0.056 LSB for the DC cases, 0.013 LSB for the
   sine and no update in either burst, every row met, in 44 min 54 s of wall
   time and 74 CPU minutes beside a two-core CI run.

Calibration controller
----------------------

Stage-2 offset formed in nine bits
   The first correction formed 8 (D2 - 32) - s from a nine-bit
   concatenation, so a negative x lost its sign and every code below the
   middle of stage 2 came out 64 high (``logic_bench``, d 128 for 64). x is
   now sign-extended to ten bits.

Scale update and product too slow at the slow corner
   The first calibrating controller formed each half of the product in one
   cycle and the update of g with both limits in another. Its
   ``logic_flow`` run reached the bench's 20-minute limit in detailed
   routing, after clock-tree synthesis had left -5.24 ns on g (16.7 ns of
   or4 chains, the negation of r, a 46-bit adder and both limit compares in
   the ss_n40C_1v60 library) and about -1.7 ns on the product. The product
   is now five radix-4 Booth steps on a 20-bit accumulator at c8 to c12 rise,
   r follows at c13 and D at c14, and g is written in two halves with its
   limit test and limit in the two cycles after. LATENCY went from 26 to 30,
   and the flow closed in about 10 minutes with 0.24 ns of setup slack at
   the slow corner.

Output bits above 31 lost in co-simulation
   With the 36-bit output vector, ``make logic-smoke`` read codes 1007 and 78
   for 590, and sh1 showed no edge in the third conversion. The shim that
   vlnggen compiles tests each bit with ``1 << i`` on an int, so bits 32 to
   35 (sh1, trk1, b1[4:3]) repeated bits 0 to 3. ``rtl/dorsap_cosim.v`` now
   has two 18-bit output ports, declared and named in the order of the
   deck's nodes.

$isunknown on the longer output list
   Icarus 13 returned 1 from $isunknown on the concatenation of the
   controller's outputs once dp, dm and sd were added, although every bit
   was known, and ``logic_bench`` counted every half cycle as a failure. The
   bench now compares the reduction XOR of the list with x.

200 MHz at the typical corner, resolved
   Both SAR registers now take the bit under test and the next value of
   their other bits from registers set on the rising edge, so a decision
   passes only the input buffer and one mux2i (0.26 ns at tt) before it is
   taken. The typical-corner slack at 5 ns went from -0.54 to 0.18 ns
   (``logic_flow``).


Calibrated output code
----------------------

Second quantization of the corrected code
   With CAL_EN high the corrected value 32 D1 + g (D2 - 32 - s) - 2 p + 16
   carries s in eighths of an LSB, and any g other than 1 adds a further
   fraction. Rounding it to the ten bits of D added a quantization error as
   large as the first, and the model's SNDR at tt fell below the 59 dB of
   ``model_sndr_typical``. The controller now registers the fraction as
   DF[2:0] with D, and {D, DF} is a 13-bit fine code whose value is
   ({D, DF} - 4) / 8 LSB. ``model_sndr`` takes its rows on the fine code and
   prints the SNDR of D alone as ``sndr_code_db``. At tt the fine code gives
   60.67 dB, D alone 57.79 dB, the offset cases 60.46 dB at worst and the
   2.44 MHz tone 60.56 dB (``model_sndr``, tt, 5 min).

DF at the clip ends
   The first logic bench with DF expected 4 on every conversion with CAL_EN
   low and counted 20 failures at the clipped inputs. The fine code is
   clipped to 0 ... 8191, so DF is 0 below code 0 and 7 above code 1023.
   The bench now takes the expected DF from the unclipped reference code.

Fault patches on the moved output register
   ``unreset_output_register`` and ``calibration_update_sign`` no longer
   applied once DF joined the output register. Both are rewritten on the
   new lines, and the first now leaves DF out of the reset as well as D.

Converter codes read at the old latency
   The converter deck still read each code at c7 of the next conversion,
   which was right for a latency of 23 cycles, and echoed no latency line,
   so ``dorsap.post`` refused its log. The deck now sets ``latency`` beside
   its timing, reads code and fine code at (4 + latency + 0.5) tclk after
   the start of the conversion's frame, runs half a cycle past the last
   read and echoes the value for the check against ``dorsap_pkg``.

Stage-1 dither in the measured residue
   The residue that the converter deck reads at the next c0 rise carries
   the stage-1 dither, p x 25 mV at the amplifier output, so the codes formed
   from it were 2 LSB off in the direction of p. The deck now records p from
   dp and dm and s from sd2..sd0 at that instant. The residue codes
   (formerly called fine codes), ``residue_inl_lsb``, ``offset_lsb`` and
   ``gain_error_pct`` take the dither off at its nominal value, which the
   ``dither`` row holds within 1 %, 0.02 LSB at the input. The model
   agreement compares residues that carry the same p and refuses a record
   whose p or s differs from the model's.

Model's scale read before its update
   ``test_model`` found one change of g during a burst that must leave it
   alone. Since the controller writes g over the four rises after the edge
   that registers D, the model read with each code the g of the previous
   conversion's update. The model now reads g four cycles after the code,
   so the traces and the burst count of the ``calibration`` bench belong to
   the conversion they name. That bench has not been rerun since.

Converter at tt with the fine code
   With CAL_EN high the 8 DC codes move by up to one LSB with s, so
   ``inl_lsb`` on the fine codes is 0.65 LSB where the undithered codes
   gave 0. ``residue_inl_lsb`` is 0.09 LSB, the offset 0.13 LSB and the gain
   error 0.000 %. ``model_diff_lsb`` is 1.000, at its limit. At 0.1992 V,
   0.8 mV below a stage-1 threshold, the transistors and the model took
   neighbouring stage-1 codes, and the two residues, equal within 0.04 LSB
   once moved to one decision, fall on either side of a stage-2 code edge
   (``converter``, tt, 15 min).
