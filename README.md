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

RESULTS_TABLE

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

RUN_TIMES
