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

The residue amplifier (`resamp`) and the stage-1 array with its feedback capacitors (`dac1`) are drawn and extracted, and every bench that holds them simulates their extracted netlists. The other blocks are simulated from their schematics with junction areas and estimated wire loads. signoff marks a row "on the schematic" whenever any cell of its bench is undrawn, so the converter rows below say so although their core is extracted. The real-number model and the logic flow are not built yet, so their rows are not measured.

The tables are generated. They are `build/signoff/dorsap/spec/table.md` and `build/signoff/core/spec/table.md` as written by `signoff run` in the run of `.ci/run` on a clean clone that is timed below, copied unchanged.

@DORSAP_TABLE@

The drawn core alone (`signoff/core.toml`, extracted, with Magic DRC, the kit's KLayout DRC and netgen LVS clean):

@CORE_TABLE@

@TYPICAL@

## Layout

| resamp (69 x 129 um) | dac1 (103 x 78 um) |
|---|---|
| ![resamp](doc/layout/resamp.png) | ![dac1](doc/layout/dac1.png) |

`make core` draws both cells from `layout/resamp.tcl` and `layout/dac1.tcl` with the kit's Magic device generators. resamp keeps the input pair and the replica's input device in one isolated p-well (deep n-well) whose p-tap ring is the `tail` net, and places each matched group and its replica devices symmetrically about the cell's axis. dac1 places both sides' units in one common-centroid array with Cf spread among them and a ring of dummies, and routes the top plates on metal 4 under metal 5 shields on vss. The pictures are made from the built layouts by `make pictures` (`layout/picture.py`) and committed.

## Use

| Command | What it does |
|---|---|
| `make typical` | Builds the controller for d_cosim and runs the whole converter on transistors at the typical corner, then prints the 8 codes against their ideal values. |
| `make test` | Runs the pytest cases, builds everything from source (controller and drawn core), runs the controller's self-checking Icarus bench, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. |
| `make core` | Draws resamp and dac1 in Magic into `build/layout/`. |
| `make corners` | The converter and every block bench at every corner. |
| `make mismatch` | At every corner, comp_offset with 50 fixed-seed mismatch samples and every other block bench and the converter with 5, then the dac2 group check. The log is `build/mismatch.log`. |
| `make crossed` | Each block's bench at the crossed corners of `sweeps/offline.toml`. The log is `build/crossed.log`. |
| `make pictures` | The layout pictures under `doc/layout/`. |

`make model` and `make datasheet` are not built yet and stop with a message. They are listed in `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command of this flow, which runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the verdict is `SIGNOFF OPEN`. Besides `signoff` the flow uses ngspice 45 with d_cosim, Verilator (through ngspice's `vlnggen`), Icarus Verilog, Yosys, Magic and Netgen, KLayout's Python module (`$PYTHON_EXE`, for the pictures), GNU make, Python 3.11 with numpy and pytest, and the SKY130 kit (sky130A) under `$PDK_ROOT`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | One leaf cell a file (`bias`, `resamp`, `dac1`, `s1sw`, `bpleg`, `comp`, `dac2`, `s2sw`) and the upper levels `stage1.sp`, `stage2.sp` and `dorsap.sp` |
| `layout/` | The Magic scripts of the drawn cells and the picture script |
| `rtl/` | The controller `dorsap_ctrl.sv` and its d_cosim wrapper |
| `benches/` | Plain ngspice testbenches, one a row group |
| `dorsap/` | Measurement code: code records, best-fit linearity, offset and gain error |
| `signoff/` | The locked limits, the configurations with the project's own rows and faults (`dorsap.toml` for the converter, `core.toml` for the drawn core), and the pending list |
| `sweeps/` | The configuration of the runs kept outside CI: crossed corners and the dac2 group check |
| `tests/` | pytest cases, Icarus testbenches, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | Design review table, design notes and layout pictures |

## Run times

@TIMES@
