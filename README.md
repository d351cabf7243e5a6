# DORSAP

DORSAP is a 10-bit, 5 MS/s SAR-assisted pipeline ADC on SKY130 for the telemetry path of an optical-link transceiver, where it digitises laser bias, received power and eye-sampling levels. Stage 1 samples the input on its own capacitor array through bootstrapped input gates, resolves 5 bits on that array by successive approximation and hands its residue to a residue amplifier closed at a gain of 8, half the 16 that a 5-bit stage would need. The halved gain nearly doubles the amplifier's feedback factor and leaves one bit of redundancy. Stage 2 resolves the amplified residue to 6 bits on half the reference, and the controller adds the overlapping codes as D = 32 D1 + D2 - 16. A background calibration learns the stage-2 scale g while the converter runs, from a pseudo-random dither of 2 LSB injected in stage 1, so that the stage-1 steps stay seamless when the interstage gain drifts.

```
              VREFP VCM VREFN (10 ohm, 100 pF)
                 |     |     |
INP,INN --100R-- s1sw -- dac1 --top1-- resamp (x8, SC CMFB) --res-- s2sw -- dac2 --top2
                  |       |  (Cf)        |   ^ ibias                 |              |
                  |      comp            |   bias                    |            comp
                  |       |              |                           |              |
CLK, RST_N, CAL_EN -- dorsap_ctrl: sequencer, SAR registers, dither, calibrated correction --> D[9:0] DF[2:0] VALID OVR
```

## Results

Both configurations end with SIGNOFF PASS. `signoff/pending` holds one item of the project's own, the two-core CI time (see Run times). The residue amplifier (`resamp`) and the stage-1 array with its feedback capacitors and dither cell (`dac1`) are drawn and extracted, and every bench that holds them simulates their extracted netlists. The other blocks, among them the bootstrapped input gates and the dither switches in `s1sw`, are simulated from their schematics with junction areas and estimated wire loads. signoff marks a row "on the schematic" whenever any cell of its bench is undrawn, so the converter rows below say so although their core is extracted; the [datasheet](doc/datasheet.md) names for each row which cells were extracted. The converter runs with CAL_EN high at every corner, so every converter row passes through both dithers and their removal. The model rows come from the real-number model fitted at each corner from block decks on the same netlists, and the model's stage-1 residue agrees with the transistors' to 0.039 LSB at tt. Every stretch row is met.

The tables are generated. They are `build/signoff/dorsap/spec/table.md` and `build/signoff/core/spec/table.md` as written by `signoff run` in the run of `.ci/run` on a clean clone of commit d512b10 on six cores (`taskset -c 2-7`), copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residue amplifier open-loop DC gain, extracted | at least 66 | 72.751 | dB | ss_hot | 72.751 | 76.192 | met on the schematic |
| Residue settling error at the end of the 5 MS/s amplify phase, 0.4 V differential output step, extracted | at most 0.1 | 0.036575 | % | ss_cold | 7.5e-05 | 0.036575 | met on the schematic |
| Stage-1 comparator offset sigma before trim, fixed-seed mismatch on the schematic | at most 6 | 2.6783 | mV | tt, sigma of 50 samples | 2.6783 | 2.6783 | met on the schematic |
| Largest distance of the 8 corrected DC codes from their best-fit line, transistors with the extracted core | at most 1.5 | 0.65 | LSB | tt | 0.24 | 0.65 | met on the schematic |
| Conversions whose residue overranges stage 2, transistors with the extracted core | at most 0 | 0 | conversions | tt | 0 | 0 | met on the schematic |
| SNDR for a -1 dBFS input at 257.6 kHz, from the model | at least 56 | 60.475 | dB | ss_hot | 60.475 | 60.69 | met on the schematic |
| Analog supply power at 5 MS/s, on transistors | at most 4 | 1.415 | mW | tt | 1.415 | 1.415 | met on the schematic |
| Largest difference between model and transistor codes over the 8 DC inputs | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Largest distance of the 8 corrected DC codes from their best-fit line at the typical corner | at most 1.5 | 0.65 | LSB | tt | 0.65 | 0.65 | met on the schematic |
| Residue amplifier differential loop phase margin at a gain of 8 with its stage-2 load | at least 60 | 87.731 | deg | ff_cold | 87.731 | 94.579 | met on the schematic |
| Residue amplifier common-mode feedback loop phase margin | at least 45 | 91.686 | deg | ff_cold | 91.686 | 112.46 | met on the schematic |
| Bias generator start-up: time from the supply reaching its final value to the bias current within 2 % of its final value | at most 10 | 0.37839 | us | ss_cold | 0.14513 | 0.37839 | met on the schematic |
| Self-checking logic bench around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs still unknown after reset, Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup slack of the routed logic over the slow and fast corners | at least 0 | 0.2193 | ns | tt | 0.2193 | 0.2193 | met |
| Worst hold slack of the routed logic over the slow and fast corners | at least 0 | 0.2051 | ns | tt | 0.2051 | 0.2051 | met |
| Routing violations of the logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| SNDR for a -1 dBFS input at 257.6 kHz at the typical corner, from the model | at least 59 | 60.67 | dB | tt | 60.67 | 60.67 | met on the schematic (stretch) |
| Largest distance of the 8 corrected DC codes from their best-fit line at 10 MS/s, on transistors | at most 1.5 | 0.65 | LSB | tt | 0.65 | 0.65 | met on the schematic (stretch) |
| Conversions that overrange stage 2 at 10 MS/s, on transistors | at most 0 | 0 | conversions | tt | 0 | 0 | met on the schematic (stretch) |
| Converter offset, untrimmed, on transistors | no limit | 0.12 | LSB | tt | -0.1 | 0.37 | measured on the schematic (stretch) |
| Converter gain error, untrimmed, on transistors | no limit | 0.004 | % | tt | 0.004 | 0.012 | measured on the schematic (stretch) |
| Input-referred sampling (kT/C) noise, .noise estimate | no limit | 72.099 | uV | tt | 54.279 | 72.099 | measured on the schematic (stretch) |
| Residue amplifier noise referred to the converter input, .noise estimate | no limit | 55.258 | uV | tt | 48.367 | 60.129 | measured on the schematic (stretch) |
| Stage-1 comparator input noise, .noise estimate | no limit | 395.3 | uV | tt | 305.65 | 428.85 | measured on the schematic (stretch) |
| Stage-2 comparator noise referred to the converter input, .noise estimate | no limit | 38.439 | uV | tt | 29.722 | 41.702 | measured on the schematic (stretch) |
| Residue amplifier layout area | no limit | 9487.5 | um2 | the bounding box of resamp | 9487.5 | 9487.5 | measured (stretch) |
| Stage-1 DAC and feedback capacitor layout area | no limit | 9904.8 | um2 | the bounding box of dac1 | 9904.8 | 9904.8 | measured (stretch) |
| Logic core area after routing | no limit | 33784 | um2 | tt | 33784 | 33784 | measured (stretch) |
| Logic power at 100 MHz from the flow's power report | no limit | 3800 | uW | tt | 3800 | 3800 | measured (stretch) |
| Stage-1 comparator offset sigma at its own inputs, the redundancy budget's figure: 3.5 mV there is 4.7 mV at the converter input through the top-plate attenuation of 0.74 | at most 3.5 | 2.6783 | mV | tt, sigma of 50 samples | 2.6783 | 2.6783 | met on the schematic |
| Amplifier output common mode against VCM at the end of the amplify phase: 30 mV keeps both outputs within 0.7 to 1.1 V at the 0.4 V residue edge | at most 30 | 8.1945 | mV | ff_cold | 2.5821 | 8.1945 | met on the schematic |
| Stage-1 residue gain against 8, from two inputs 50 mV apart: 0.8 % moves a code by a quarter LSB at a stage-1 step | at most 0.8 | 0.38591 | % | ss_hot | 0.27873 | 0.38591 | met on the schematic |
| Stage-1 residue gain against 8 with fast transistors at 85 C and 1.62 V: 0.8 % moves a code by a quarter LSB at a stage-1 step | at most 0.8 | 0.60835 | % | ff_cold dvdd=1.62 temp=85 vdd=1.62 | 0.60835 | 0.60835 | met on the schematic |
| Largest distance of the 8 corrected DC codes, the 13-bit fine codes {d, df} in LSB, from their best-fit line, in each of 2 fixed-seed mismatch samples; the codes sit at mid-code inputs and carry the stage-2 dither, so the figure resolves about half an LSB | at most 1.5 | 0.65 | LSB | tt sample 1 | 0.24 | 0.65 | met on the schematic |
| Conversions whose residue overranges stage 2, in each of 2 fixed-seed mismatch samples | at most 0 | 0 | conversions | tt sample 1 | 0 | 0 | met on the schematic |
| Worst model SNDR with comp1 at plus and minus 3 sigma of the 3.5 mV design row, referred to the input through the top-plate attenuation, and the amplifier's offset at plus and minus the redundancy budget's 7 mV | at least 56 | 60.456 | dB | tt | 60.456 | 60.744 | met on the schematic |
| Largest difference between the input that stage 1 samples at 5 MS/s timing, from its charge at 8 phases of a 2.44 MHz full-scale sine, and the model's tracking error fitted at the same corner, referred to the input: half an LSB leaves the model a code within one code of the transistors' with half an LSB for the rest of the model, while the model without its slope terms is 1.6 to 22 LSB off over the corners | at most 0.5 | 0.115 | LSB | ss_cold | 0.037 | 0.115 | met on the schematic |
| Model SNDR for a -1 dBFS input at 1999/4096 x 5 MHz = 2.44 MHz, near the Nyquist frequency, with the tracking fit taken to the full-scale Nyquist slope | at least 56 | 60.552 | dB | ss_hot | 60.552 | 60.62 | met on the schematic |
| Largest difference between the model's and the transistors' stage-1 residue at the end of the amplify phase over the 8 DC inputs, divided by the interstage gain of 8 | at most 0.25 | 0.0394 | LSB | tt | 0.0394 | 0.0394 | met on the schematic |
| Worst setup slack of the routed logic at the typical corner with a 5 ns clock, for the 10 MS/s stretch, comparator decisions budgeted at the slowest corner's 2.0 ns | at least 0 | 0.1613 | ns | tt | 0.1613 | 0.1613 | met (stretch) |
| Largest distance from its code centre of every code that VALID marks among the first 8 conversions after AVDD, DVDD and the references ramp from 0 V over 100 ns and over 5 us and RST_N is released 1 us after the ramp, transistors with the extracted core | at most 1.5 | 0.625 | LSB | tt ramp=100n | 0.5 | 0.625 | met on the schematic |
| Residue left by stage 1 with D1 = 30 at +0.725 V: 8 mV at the amplifier output is 1 mV at the input, the centering unit's share of the redundancy | at most 8 | 4.544 | mV | ss_hot | 1.2727 | 4.544 | met on the schematic |
| Stage-1 input gate of the 16-unit leg, 0.5 to 1.3 V, bootstrapped and tracking after a hold: with 100 ohm source and the summing-node switch, tracks 0.8 V to half an LSB in 30 ns | at most 2.5 | 0.30041 | kohm | ss_hot | 0.13124 | 0.30041 | met on the schematic |
| Spread of the 16-unit leg's input gate resistance over 0.5 to 1.3 V: 36 ohm with the 0.85 pF leg is a 31 ps lag spread, a quarter LSB at the full-scale Nyquist slope of 12.6 V/us | at most 36 | 6.9766 | ohm | ss_hot | 1.3406 | 6.9766 | met on the schematic |
| Largest voltage between any two terminals of the bootstrap's devices, the input gates and the boost capacitors, over start-up and tracking at 0.3 to 1.5 V, against the corner's supply, edges included: 10 % covers the overshoot that the 100 ps control edges couple into every logic gate | at most 1.1 | 1.0541 | x vdd | ss_hot | 1.0328 | 1.0541 | met on the schematic |
| Largest voltage between any two terminals of the bootstrap's devices, the input gates and the boost capacitors, at the settled end of every tracking and hold phase at 0.3 to 1.5 V, against the corner's supply: 0.2 % covers the 0.5 to 1.2 mV by which the pass-gate keeper's settled drain-source voltage exceeds the supply in hold, an excess that moves with the solver's tolerance (0.5 mV at ss_cold with the default solver, 1.1 mV with KLU) | at most 1.002 | 1.0005 | x vdd | ff_cold | 1.0003 | 1.0005 | met on the schematic |
| Stage-1 summing-node switch to VCM, in series with the array while tracking | at most 0.6 | 0.52079 | kohm | ss_cold | 0.039859 | 0.52079 | met on the schematic |
| Stage-2 residue gate of the 32-unit leg, 0.7 to 1.1 V: 2 ns with its 0.3 pF, a fifth of the amplifier's settling time constant | at most 6.6 | 5.0087 | kohm | ss_cold | 0.49412 | 5.0087 | met on the schematic |
| Stage-2 top-plate switch to VCM: 2 ns with 1.2 pF | at most 1.6 | 1.2449 | kohm | ss_cold | 0.095661 | 1.2449 | met on the schematic |
| Gate of the VCM half of the stage-2 array: 2 ns with 0.6 pF | at most 3.3 | 2.111 | kohm | ss_cold | 0.1614 | 2.111 | met on the schematic |
| Amplifier output reset to VCM: 10 time constants with 2 pF within the 100 ns reset | at most 5 | 0.68073 | kohm | ss_cold | 0.15187 | 0.68073 | met on the schematic |
| Background calibration from reset with the residue gain 2 % high and 2 % low and DC inputs at 0.1, 0.4 and 0.8 of code 592: largest distance of the stage-2 scale g at the end of 2^21 conversions at mu = 2^-20 from the scale that makes the stage-1 steps seamless, times 32, whose noise is 0.003 to 0.014 LSB | at most 0.1 | 0.0544 | LSB | tt | 0.0544 | 0.0544 | met on the schematic |
| Background calibration from reset with the residue gain 2 % high and 2 % low and a -1 dBFS sine at 257.6 kHz: distance of the mean of g over the last quarter of 4 x 10^7 conversions at mu = 2^-20 from the seamless scale, times 32, on the worse side, whose noise is 0.047 LSB | at most 0.15 | 0.0931 | LSB | tt | 0.0931 | 0.0931 | met on the schematic |
| Conversions that moved the stage-2 scale g while the input sat at 1.2 times full scale for 2^17 conversions, after 2^19 conversions of the sine, at each end | at most 0 | 0 | conversions | tt | 0 | 0 | met on the schematic |
| Stage-1 dither step at the end of the amplify phase for p = +1 and for p = -1, against k = 1/4 times the interstage gain measured in the same deck from two inputs 50 mV apart times 12.5 mV, the worse sign: the calibration takes the step as known, so its error is the learnt scale's | at most 1 | 0.086819 | % | ff_cold | 0.038054 | 0.086819 | met on the schematic |

The drawn core alone (`signoff/core.toml`, extracted, with Magic DRC, the kit's KLayout DRC and netgen LVS clean):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residue amplifier open-loop DC gain on its extracted layout alone, bias current and load from the bench | at least 66 | 72.44 | dB | ss_hot | 72.44 | 75.794 | met |
| Drawn stage-1 array, sampling units against Cf: error from the ideal 8 on the worse side. A third of the 0.8 % interstage gain error that moves a code by a quarter LSB at a stage-1 step | at most 0.25 | 0.02248 | % | ff_cold | 0.015856 | 0.02248 | met |
| Drawn stage-1 array, capacitance of a top plate to everything but its own units: its share of the 0.35 pF summing-node budget, after the input pair, comp1 and the summing-node switch | at most 80 | 59.192 | fF | tt | 59.192 | 59.192 | met |
| Drawn stage-1 array, dither cell against the mean sampling unit: error from the 1/4 that the calibration takes by count. The learnt stage-2 scale is off by the same fraction, so 0.5 % steps each stage-1 transition by 0.16 LSB | at most 0.5 | 0.056582 | % | ff_cold | 0.039908 | 0.056582 | met |

At the typical corner the converter gives these codes in the same run (`make typical` prints the same table). The fine code is {D, DF} in LSB, and a DC input's fine code moves by up to one LSB with the stage-2 dither of its conversion.

```
 input (V)   code      fine  ideal  difference
 -0.749219     32    32.125     32          +0
 -0.461719    216   216.000    216          +0
 -0.236719    361   360.500    360          +1
 -0.174219    400   400.375    400          +0
  0.199219    639   638.500    639          +0
  0.207031    644   644.250    644          +0
  0.482031    820   820.375    820          +0
  0.719531    972   972.125    972          +0
```

The model, fitted at each corner in the same run, gives these figures for -1 dBFS coherent tones with CAL_EN high, on the fine code. The SNDR stays between 60.4 and 60.9 dB from 257.6 kHz to 2.44 MHz at every corner ([SNDR against frequency](doc/datasheet/sndr_frequency.png)). The 10-bit code D alone gives about 2.9 dB less, because rounding away the removed stage-2 dither adds a second quantization error.

| Corner | SNDR, 257.6 kHz (dB) | SFDR, 257.6 kHz (dB) | SNDR of D alone, 257.6 kHz (dB) | SNDR, 2.44 MHz (dB) | SNR, 2.44 MHz (dB) | SFDR, 2.44 MHz (dB) |
|---|---|---|---|---|---|---|
| tt | 60.67 | 79.4 | 57.79 | 60.56 | 60.63 | 80.9 |
| ss_cold | 60.69 | 83.7 | 57.92 | 60.62 | 60.73 | 79.0 |
| ss_hot | 60.48 | 78.9 | 57.71 | 60.55 | 60.62 | 80.9 |
| ff_cold | 60.51 | 77.4 | 57.76 | 60.55 | 60.70 | 77.3 |

At tt the model's residues agree with the transistors' within 0.039 LSB, and its codes differ by one LSB at most. That difference comes from the input at 0.1992 V, which lies 0.8 mV below a stage-1 threshold, so the model and the transistors take neighbouring stage-1 codes and their residues fall on either side of a stage-2 code edge.

## Ports

| Pin | Direction | Function |
|---|---|---|
| AVDD (vdd), DVDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| INP, INN | input | differential input, -0.8 to +0.8 V around 0.9 V |
| VREFP, VCM, VREFN | input | references, 1.3, 0.9 and 0.5 V |
| CLK | input | 20 times the conversion rate, 100 MHz for 5 MS/s |
| RST_N | input | asynchronous reset, low active, held low for at least 1 us after AVDD, DVDD and the references reach their values |
| CAL_EN | input | high runs both dithers and the calibration loop; low removes both dithers and holds g |
| D[9:0] | output | code, offset binary, the fine code rounded to the nearest LSB |
| DF[2:0] | output | three bits below D, so that {D, DF} is the fine code in eighths of an LSB plus 4 |
| VALID | output | low in reset, high from the code of the first conversion after it |
| OVR | output | stage 2 at code 0 or 63 |

D, DF, VALID and OVR of a conversion change together on the CLK rise 30 cycles after its sampling edge (c4 rise), c14 rise of the following conversion, and hold for 20 cycles. The latency is the constant `LATENCY` in `rtl/dorsap_pkg.sv`. With CAL_EN low and g = 1 the code is exactly 32 D1 + D2 - 16 and DF is 4. `doc/logic_timing.rst` gives every edge.

## Calibration

The P side of dac1 holds one dither cell, a quarter of a unit by count, whose bottom plate sits on VCM through tracking and the SAR. When the last bit is set it moves to VREFN for p = +1 or to VREFP for p = -1, where p comes from a 31-bit LFSR in the controller, so the residue gains 2p LSB. Stage 2 adds its own dither s of 0 to 7/8 of a step in eighths, from three groups of dac2's VCM half moved one-sided, so that a DC input does not bias the loop. The controller forms

    x = D2 - 32 - s,   r = g x - 2p,   {D, DF} = floor(8 (32 D1 + r + 16) + 1/2) + 4

and updates g <- g - mu p r, with mu = 2^-24, only while |r| <= 25 codes and within 0.9 <= g <= 1.1, so an input beyond full scale leaves g where it was. The loop's time constant is 1/(2 mu) conversions, 1.7 s at 5 MS/s. The code's three fraction bits carry the removed dither. Rounded to ten bits, the code would add a second quantization error as large as stage 2's and lose about 3 dB of SNDR.

The `calibration` bench runs the model, with the controller's own RTL built at mu = 2^-20, from reset with the residue gain 2 % high and 2 % low. The stage-1 weight error is 32 |g - g_true|, where g_true is the scale that makes the stage-1 steps seamless for the gain that the model was given. Each figure's own noise at its record length is under a third of its limit. In the run of the tables above it gave:

| Case | Record | Figure | Limit |
|---|---|---|---|
| DC at 0.1, 0.4 and 0.8 of code 592, both gain errors | 2^21 conversions | 0.054 LSB at the end of the record, noise 0.014 | 0.1 LSB |
| -1 dBFS sine at 257.6 kHz, both gain errors | 4 x 10^7 conversions | 0.093 LSB, mean of g over the last quarter, noise 0.048 | 0.15 LSB |
| 1.2 times full scale, both gain errors | 2^17 conversions after 2^19 of the sine | 0 conversions that moved g | 0 |

The stage-1 dither step on transistors lies within 0.087 % of a quarter unit times the measured interstage gain at every corner (`dither`, against 1 %), and the drawn dither cell is within 0.057 % of a quarter of the mean unit (`core_caps`, against 0.5 %). The smallest stage-2 dither group is a 1 x 2 um MIM, 0.134 of a step at tt rather than an eighth, which leaves part of the DC bias that the dither removes. The bench takes about 18 CPU minutes, most of them in the sine's records, whose noise falls only with the number of conversions in the window. `make calibration` runs the same cases at the product's mu = 2^-24 (see the design notes).

## Input sampling

Each side's stage-1 input gates are NMOS switches driven from one bootstrapped gate node in `s1sw`. In hold a 0.84 pF MIM capacitor is charged to the supply. While tracking it stands between the input and the gate node, so the gates see about 0.9 of the supply from gate to source at every input level. The gates sit in an isolated p-well that is also the capacitor's bottom plate. The well follows the input while tracking and returns to vss in hold, so no terminal pair of any device sees more than the supply once settled, and the switches' body effect and junction capacitance no longer move with the input. The 16-unit leg's gate measures 0.13 to 0.30 kohm over the corners, and its resistance changes by at most 7 ohm over the 0.5 to 1.3 V range. The model's tracking error is fitted on the charge across the array up to the full-scale Nyquist slope of 12.6 V/us, and `frontend` compares it with what the real stage 1 samples from a 2.44 MHz full-scale sine at 5 MS/s timing.

## Layout

| resamp (69 x 138 um) | dac1 (65 x 152 um) |
|---|---|
| ![resamp](doc/layout/resamp.png) | ![dac1](doc/layout/dac1.png) |

`make core` draws both cells in Magic from `layout/resamp.tcl` and `layout/dac1.tcl`, resamp with the kit's device generators. resamp keeps the input pair and the replica's input devices in one isolated p-well (deep n-well) whose p-tap ring is the `tail` net. Each matched row holds twelve units in the order A B B A A R R B B A A B, so the common-mode replica (R) sits on the cell's axis at the centroid of both halves. dac1 builds every capacitor but the two half units from one 2.5 x 2.5 um MIM cell, four stacked to a unit, so the dither cell is a quarter of a unit by count at every capacitor corner. Its cells are painted rather than generated, because the generator's bottom-plate strip faces the next plate and added 0.5 fF to every plate but the last of a row. Both sides' units lie in one common-centroid array with Cf spread among them, the dither cell and its N-side balance cell mirror each other beside the half units, a ring of dummies surrounds the array, and the top plates run on metal 4 under metal 5 shields on vss. The pictures are made from the built layouts by `make pictures` (`layout/picture.py`) and committed.

## Use

The two commands that a user of the IP runs first are `make typical`, which converts the 8 DC inputs on transistors at the typical corner and prints their codes, and `make test`, which is what CI runs. Every target that simulates builds the controller, the model and the drawn cells that its runs need, and a pytest case checks that with make's dry run of each.

| Command | What it does |
|---|---|
| `make typical` | Builds the controller for d_cosim, the model and the drawn core, runs the whole converter on transistors at the typical corner, fits the model there, and prints the 8 codes against their ideal values. |
| `make test` | Runs the pytest cases, builds everything from source (controller, model, drawn core), runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. `.ci/run` runs it and then `make datasheet`. |
| `make model` | Fits the model at every corner from its block decks, runs the 4096-point sine through it in Verilator, and prints the fitted figures beside the deck that gave them, with the SNDR, SNR and SFDR. |
| `make datasheet` | Writes `doc/datasheet.md` and its plots from the whole signoff runs that `make test` leaves under `build/signoff/`. |
| `make core` | Draws resamp and dac1 in Magic into `build/layout/`. |
| `make logic-bench`, `make logic-reset`, `make logic-flow` | The controller's self-checking bench around the model, its Icarus reset test, and the stock OpenROAD flow on sky130hd. |
| `make corners` | The converter, its power-up bench with both supply ramps and every block bench at every corner. |
| `make mismatch` | At every corner, comp_offset with 50 fixed-seed mismatch samples and every other block bench and the converter with 5, then the dac2 group check. The log is `build/mismatch.log`. |
| `make crossed` | Each block's bench at the crossed corners of `sweeps/offline.toml`. The log is `build/crossed.log`. |
| `make pictures` | The layout pictures under `doc/layout/`. |

## Tools

The project needs `signoff`, the sign-off command of this flow, which runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the verdict is `SIGNOFF OPEN`. Besides `signoff` the flow uses ngspice 45 with d_cosim, Verilator (for the model, and for the controller through ngspice's `vlnggen`), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic and Netgen, KLayout's Python module (`$PYTHON_EXE`, for the layout pictures), GNU make, Python 3.11 with numpy, pytest and matplotlib (for `make datasheet`), which `.ci/run` installs, and the SKY130 kit (sky130A) under `$PDK_ROOT`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | One leaf cell a file (`bias`, `resamp`, `dac1`, `s1sw` with the bootstrapped input gates, `bpleg` for stage 2's legs, `comp`, `dac2`, `s2sw`) and the upper levels `stage1.sp`, `stage2.sp` and `dorsap.sp` |
| `layout/` | The Magic scripts of the drawn cells and the picture script |
| `rtl/` | The controller `dorsap_ctrl.sv` and its d_cosim wrapper |
| `model/` | The real-number SystemVerilog model, one module a stage, and its Verilator harness |
| `flow/` | The controller's OpenROAD flow settings, constraints and report reader |
| `benches/` | Plain ngspice testbenches, one a row group, and the model's fit decks |
| `dorsap/` | Measurement code (code records, best-fit linearity, spectrum), the model fit, the converter's command bench and the datasheet generator |
| `signoff/` | The locked limits, the configurations with the project's own rows and faults (`dorsap.toml` for the converter, `core.toml` for the drawn core), and the pending list |
| `sweeps/` | The configuration of the runs kept outside CI: crossed corners and the dac2 group check |
| `tests/` | pytest cases, the logic testbenches, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | Datasheet, design review table, design notes, controller timing and layout pictures |

## Run times

The figures come from the run of `.ci/run` on a clean clone of commit d512b10 with an empty HOME, held to two cores of the 8-core machine by `taskset -c 0,1`, as on the smallest CI machine. signoff takes its parallelism from the cores that it may use, so it ran two simulations at once. The six-core run of the same commit and other simulations ran on the remaining six cores throughout, which share the memory and caches.

| Run | Wall time |
|---|---|
| `converter` at tt, transient and the model's fit and residue comparison | 21 min 13 s |
| `converter` at ss_cold, ss_hot and ff_cold | 16 min 54 s, 20 min 27 s, 19 min 58 s |
| `converter` at tt, each of the 2 mismatch samples | 14 min 48 s, 15 min 58 s |
| `converter_10m` at tt | 14 min 2 s |
| `powerup` at tt and ss_cold with the 100 ns ramp | 14 min 52 s, 14 min 5 s |
| `powerup` at tt and ss_cold with the 5 us ramp | 24 min 30 s, 20 min 53 s |
| `calibration` at tt | 21 min 50 s |
| `comp_offset`, 50 mismatch samples at tt | 6 min 44 s together |
| `model_sndr` at tt, ss_cold, ss_hot and ff_cold | 4 min 53 s, 7 min 20 s, 6 min 43 s, 4 min 57 s |
| `logic_flow` | 14 min 52 s |
| the spec checks of `signoff/dorsap.toml`, whole | 2 h 45 min 28 s |
| the five faults of `signoff/dorsap.toml` | 15 min 56 s |
| `.ci/run` on a clean clone, whole (package installs, pytest, logic and model builds, `make core`, `signoff run` on both configurations with their faults, `make datasheet`) | 3 h 3 min 35 s of wall time, 337 min of CPU |

Both configurations ended SIGNOFF PASS and the run exited 0, but it took longer than the 110 minutes planned and the 120 that CI allows, so the item stands in `signoff/pending`. The four `powerup` runs took 74 minutes of the two simulation slots. The six-core run of the same commit (`taskset -c 2-7`) ended SIGNOFF PASS on both configurations in 1 h 48 min 53 s and 407 min of CPU, with two to four other simulations on the machine for about 70 of its minutes. The last two-core run within the limit, of commit 6a8cde6 before the calibration, took 1 h 33 min 40 s and 170 min of CPU.
