# DORSAP

DORSAP is a 10-bit, 5 MS/s SAR-assisted pipeline ADC on SKY130 for the telemetry path of an optical-link transceiver, where it digitises laser bias, received power and eye-sampling levels. Stage 1 samples the input on its own capacitor array, resolves 5 bits on that array by successive approximation and hands its residue to a residue amplifier closed at a gain of 8, half the 16 that a 5-bit stage would need. The halved gain nearly doubles the amplifier's feedback factor and leaves one bit of redundancy. Stage 2 resolves the amplified residue to 6 bits on half the reference, and the controller adds the overlapping codes as D = 32 D1 + D2 - 16.

```
              VREFP VCM VREFN (10 ohm, 100 pF)
                 |     |     |
INP,INN --100R-- s1sw -- dac1 --top1-- resamp (x8, SC CMFB) --res-- s2sw -- dac2 --top2
                  |       |  (Cf)        |   ^ ibias                 |              |
                  |      comp            |   bias                    |            comp
                  |       |              |                           |              |
CLK, RST_N ---- dorsap_ctrl: sequencer, SAR registers, correction ----------------------> D[9:0] VALID OVR
```

## Results

Every figure below is on transistors from the schematic, with junction areas and estimated wire loads. No layout is drawn yet, so the rows that the specification states on the extracted core are met on the schematic only, and the core stands in `signoff/pending`. The real-number model and the logic flow are not built yet, so their rows are not measured. The table is generated. It is `build/signoff/dorsap/spec/table.md` as written by `signoff run signoff/dorsap.toml` in the run of `.ci/run` on a clean clone that is timed below, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residue amplifier open-loop DC gain, extracted | at least 66 | 69.624 | dB | ss_hot | 69.624 | 75.841 | met on the schematic |
| Residue settling error at the end of the 5 MS/s amplify phase, 0.4 V differential output step, extracted | at most 0.1 | 0.0116 | % | ss_cold | 0 | 0.0116 | met on the schematic |
| Stage-1 comparator offset sigma before trim, fixed-seed mismatch on the schematic | at most 6 | 2.6638 | mV | tt, sigma of 50 samples | 2.6638 | 2.6638 | met on the schematic |
| Largest distance of the 8 corrected DC codes from their best-fit line, transistors with the extracted core | at most 1.5 | 0.8424 | LSB | ss_cold | 0.0003 | 0.8424 | met on the schematic |
| Conversions whose residue overranges stage 2, transistors with the extracted core | at most 0 | 0 | conversions | tt | 0 | 0 | met on the schematic |
| SNDR for a -1 dBFS input at 257.6 kHz, from the model | at least 56 |  | dB |  |  |  | not measured |
| Analog supply power at 5 MS/s, on transistors | at most 4 | 1.1836 | mW | tt | 1.1836 | 1.1836 | met on the schematic |
| Largest difference between model and transistor codes over the 8 DC inputs | at most 1 |  | LSB |  |  |  | not measured |
| Largest distance of the 8 corrected DC codes from their best-fit line at the typical corner | at most 1.5 | 0.0003 | LSB | tt | 0.0003 | 0.0003 | met on the schematic |
| Residue amplifier differential loop phase margin at a gain of 8 with its stage-2 load | at least 60 | 89.517 | deg | ff_cold | 89.517 | 101.08 | met on the schematic |
| Residue amplifier common-mode feedback loop phase margin | at least 45 | 90.897 | deg | ff_cold | 90.897 | 108.61 | met on the schematic |
| Bias generator start-up: time from the supply reaching its final value to the bias current within 2 % of its final value | at most 10 | 0.37839 | us | ss_cold | 0.14513 | 0.37839 | met on the schematic |
| Self-checking logic bench around the model | at most 0 |  | failures |  |  |  | not measured |
| Outputs still unknown after reset, Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup slack of the routed logic over the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic over the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the logic | at most 0 |  | violations |  |  |  | not measured |
| SNDR for a -1 dBFS input at 257.6 kHz at the typical corner, from the model | at least 59 |  | dB |  |  |  | not measured (stretch) |
| Largest distance of the 8 corrected DC codes from their best-fit line at 10 MS/s, on transistors | at most 1.5 | 0.0003 | LSB | tt | 0.0003 | 0.0003 | met on the schematic (stretch) |
| Conversions that overrange stage 2 at 10 MS/s, on transistors | at most 0 | 0 | conversions | tt | 0 | 0 | met on the schematic (stretch) |
| Converter offset, untrimmed, on transistors | no limit | 0.0001 | LSB | tt | -0.1246 | 0.1243 | measured on the schematic (stretch) |
| Converter gain error, untrimmed, on transistors | no limit | 0 | % | tt | -0.069 | 0.0217 | measured on the schematic (stretch) |
| Input-referred sampling (kT/C) noise, .noise estimate | no limit | 76.833 | uV | tt | 57.664 | 76.833 | measured on the schematic (stretch) |
| Residue amplifier noise referred to the converter input, .noise estimate | no limit | 57.113 | uV | tt | 51.076 | 65.646 | measured on the schematic (stretch) |
| Stage-1 comparator input noise, .noise estimate | no limit | 395.3 | uV | tt | 305.65 | 428.85 | measured on the schematic (stretch) |
| Stage-2 comparator noise referred to the converter input, .noise estimate | no limit | 38.439 | uV | tt | 29.722 | 41.702 | measured on the schematic (stretch) |
| Residue amplifier layout area | no limit |  | um2 |  |  |  | not measured (stretch) |
| Stage-1 DAC and feedback capacitor layout area | no limit |  | um2 |  |  |  | not measured (stretch) |
| Logic core area after routing | no limit |  | um2 |  |  |  | not measured (stretch) |
| Logic power at 100 MHz from the flow's power report | no limit |  | uW |  |  |  | not measured (stretch) |
| Stage-1 comparator offset sigma at its own inputs, the redundancy budget's figure: 3.5 mV there is 4.7 mV at the converter input through the top-plate attenuation of 0.74 | at most 3.5 | 2.6638 | mV | tt, sigma of 50 samples | 2.6638 | 2.6638 | met on the schematic |
| Residue left by stage 1 with D1 = 30 at +0.725 V: 8 mV at the amplifier output is 1 mV at the input, the centering unit's share of the redundancy | at most 8 | 4.4491 | mV | ss_hot | 1.4621 | 4.4491 | met on the schematic |
| Stage-1 input gate of the 16-unit leg, 0.5 to 1.3 V: with 100 ohm source and the summing-node switch, tracks 0.8 V to half an LSB in 30 ns | at most 2.5 | 1.5638 | kohm | ss_cold | 0.28147 | 1.5638 | met on the schematic |
| Stage-1 summing-node switch to VCM, in series with the array while tracking | at most 0.6 | 0.51274 | kohm | ss_cold | 0.039897 | 0.51274 | met on the schematic |
| Stage-2 residue gate of the 32-unit leg, 0.7 to 1.1 V: 2 ns with its 0.3 pF, a fifth of the amplifier's settling time constant | at most 6.6 | 5.0087 | kohm | ss_cold | 0.49412 | 5.0087 | met on the schematic |
| Stage-2 top-plate switch to VCM: 2 ns with 1.2 pF | at most 1.6 | 1.2449 | kohm | ss_cold | 0.095661 | 1.2449 | met on the schematic |
| Gate of the VCM half of the stage-2 array: 2 ns with 0.6 pF | at most 3.3 | 2.111 | kohm | ss_cold | 0.1614 | 2.111 | met on the schematic |
| Amplifier output reset to VCM: 10 time constants with 2 pF within the 100 ns reset | at most 5 | 0.67483 | kohm | ss_cold | 0.15198 | 0.67483 | met on the schematic |

At the typical corner the converter's codes are exactly the ideal codes 32, 216, 360, 400, 639, 644, 820 and 972 (`make typical`). At ss_cold one code is 359 instead of 360, which gives the 0.84 LSB above.

## Use

| Command | What it does |
|---|---|
| `make typical` | Builds the controller for d_cosim and runs the whole converter on transistors at the typical corner, then prints the 8 codes against their ideal values. |
| `make test` | Runs the pytest cases, builds everything from source, runs the controller's self-checking Icarus bench, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. |
| `make corners` | The converter and every block bench at every corner. |
| `make mismatch` | The comparator offset with 50 fixed-seed samples and the converter with 5. |

`make model`, `make core` and `make datasheet` are not built yet and stop with a message. They are listed in `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command of this flow, which runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the verdict is `SIGNOFF OPEN`. Besides `signoff` the flow uses ngspice 45 with d_cosim, Verilator (through ngspice's `vlnggen`), Icarus Verilog, Yosys, GNU make, Python 3.11 with numpy and pytest, and the SKY130 kit (sky130A) under `$PDK_ROOT`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | One leaf cell a file (`bias`, `resamp`, `dac1`, `s1sw`, `bpleg`, `comp`, `dac2`, `s2sw`) and the upper levels `stage1.sp`, `stage2.sp` and `dorsap.sp` |
| `rtl/` | The controller `dorsap_ctrl.sv` and its d_cosim wrapper |
| `benches/` | Plain ngspice testbenches, one a row group |
| `dorsap/` | Measurement code: code records, best-fit linearity, offset and gain error |
| `signoff/` | The locked limits, the configuration with the project's own rows and faults, and the pending list |
| `tests/` | pytest cases, Icarus testbenches, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | Design review table and design notes |

## Run times

| Run | Time |
|---|---|
| `converter` at tt, one ngspice thread | 5 min 5 s |
| `converter` at ss_cold, the slowest corner | 5 min 33 s |
| `converter_10m` at tt | 4 min 57 s |
| `.ci/run` on a clean clone, 8 cores (package installs, pytest, logic build and bench, `signoff run`) | 8 min 53 s (49 min of CPU) |

signoff runs the benches in parallel. On a 2-core machine the CI run should take about 30 minutes, since its CPU time is 49 minutes and the four converter corners then share two cores.
