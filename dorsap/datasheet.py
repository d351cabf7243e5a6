import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import fit, package
from .deck import expand
from .linearity import fit_line
from .record import measured, parse
from .spectrum import spectrum

DRAWN = ("resamp", "dac1")
LEVELS = {
    "stage1": ("s1sw", "dac1", "resamp", "comp"),
    "stage2": ("s2sw", "bpleg", "dac2", "comp"),
    "dorsap": ("bias", "stage1", "stage2"),
}

PINS = [
    ("AVDD", "supply", "1.62 to 1.98 V", "analog supply"),
    ("DVDD", "supply", "1.62 to 1.98 V", "logic and switch-driver supply"),
    ("VSS", "supply", "0 V", "ground"),
    ("INP, INN", "analog in", "0.5 to 1.3 V, 1.6 V p-p differential around 0.9 V", "input, 100 ohm source per side"),
    ("VREFP", "analog in", "1.3 V", "top reference, 10 ohm and 100 pF at the pin"),
    ("VCM", "analog in", "0.9 V", "common mode, 10 ohm and 100 pF at the pin"),
    ("VREFN", "analog in", "0.5 V", "bottom reference, 10 ohm and 100 pF at the pin"),
    ("CLK", "digital in", "100 MHz at 5 MS/s, 200 MHz at 10 MS/s", "20 cycles a conversion"),
    ("RST_N", "digital in", "DVDD levels", "asynchronous reset, active low, held low for at least 1 us after AVDD, DVDD and the references reach their values"),
    ("CAL_EN", "digital in", "DVDD levels", "high runs both dithers and the gain calibration, low removes the dithers and holds g"),
    ("D[9:0]", "digital out", "0 to 1023", "offset binary, registered on a CLK rise (see Output timing)"),
    ("DF[2:0]", "digital out", "0 to 7", "fraction of the corrected code below D, registered with D (see Calibration)"),
    ("VALID", "digital out", "DVDD levels", "low in reset, high from the code of the first conversion after it"),
    ("OVR", "digital out", "DVDD levels", "stage-2 code at 0 or 63"),
]


class DatasheetError(RuntimeError):
    pass


def read_table(path):
    rows = []
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: row '{line}' has {len(cells)} cells, the header {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def read_rows(configurations):
    rows = {}
    for configuration in configurations:
        data = tomllib.loads(Path(configuration).read_text())
        include = data.get("include")
        if include:
            for spec in tomllib.loads(Path(include).read_text()).get("spec", []):
                rows[spec["about"]] = spec
        for spec in data.get("spec", []):
            rows[spec["about"]] = spec
    return rows


def cells_of(deck, root):
    """Leaf cells that a deck instantiates, through the upper levels."""
    found = set()
    for line in expand(deck, root):
        fields = line.split()
        if fields and fields[0][0] in "xX" and not line.startswith("*"):
            name = fields[-1]
            if "=" in name:
                name = next((field for field in reversed(fields) if "=" not in field), name)
            found.add(name)
    leaves = set()
    stack = list(found)
    while stack:
        name = stack.pop()
        if name in LEVELS:
            stack.extend(LEVELS[name])
        elif name in ("bias", "resamp", "dac1", "s1sw", "bpleg", "comp", "dac2", "s2sw"):
            leaves.add(name)
    return leaves


def netlist_words(bench, configuration, root):
    if bench in ("logic_bench", "logic_reset"):
        return "RTL"
    if bench == "logic_flow":
        return "routed standard cells"
    if bench in ("resamp", "dac1"):
        return "layout"
    if bench in ("core_gain", "core_caps"):
        return "extracted core alone"
    if bench in ("model_sndr", "calibration"):
        return "model fitted from decks with the extracted core"
    decks = {entry["name"]: entry for entry in configuration.get("bench", [])}
    entry = decks.get(bench, {})
    if "deck" in entry:
        cells = cells_of(entry["deck"], root)
    else:
        cells = set(entry.get("cell", []))
    drawn = sorted(cells & set(DRAWN))
    plain = sorted(cells - set(DRAWN))
    if drawn and plain:
        return f"extracted {', '.join(drawn)}, schematic {', '.join(plain)}"
    if drawn:
        return f"extracted {', '.join(drawn)}"
    return f"schematic {', '.join(plain)}" if plain else "schematic"


def margin(spec, worst):
    try:
        value = float(worst)
    except ValueError:
        return ""
    if "min" in spec:
        return f"{value - spec['min']:+.4g}"
    if "max" in spec:
        return f"{spec['max'] - value:+.4g}"
    return ""


def performance(table, specs, configurations, root):
    lines = [
        "| Row | Limit | Worst | Unit | Worst at | Margin | Netlist | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in table:
        spec = specs.get(row["Row"])
        if spec is None:
            raise DatasheetError(f"row '{row['Row']}' is in no configuration")
        bench = spec["figure"].split(".")[0]
        words = netlist_words(bench, configurations[spec["_configuration"]], root)
        lines.append(
            f"| {row['Row']} | {row['Limit']} | {row['Worst']} | {row['Unit']} | {row['Where']} "
            f"| {margin(spec, row['Worst'])} | {words} | {row['Status']} |"
        )
    return lines


def plot_spectrum(codes_path, output):
    import matplotlib.pyplot as plt

    codes = np.loadtxt(codes_path)
    result = spectrum(codes)
    power = result.power / result.power.max()
    frequency = np.arange(power.size) / 4096 * 5.0
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(frequency, 10 * np.log10(np.maximum(power, 1e-14)), linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-120, 5)
    axes.set_title(f"model at tt, -1 dBFS at 257.6 kHz: SNDR {result.sndr_db:.1f} dB, SFDR {result.sfdr_db:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


CASE_COLUMNS = ("name", "kind", "gain_error", "g_true", "figure", "noise")


def read_cases(folder):
    """The calibration bench's cases, each with its true scale and its trace of g."""
    path = Path(folder, "cases.csv")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != CASE_COLUMNS:
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {', '.join(CASE_COLUMNS)}")
        rows = list(reader)
    if not rows:
        raise DatasheetError(f"{path}: no case")
    cases = []
    for row in rows:
        scale = float(row["g_true"])
        if not np.isfinite(scale):
            raise DatasheetError(f"{path}: case {row['name']} has g_true {row['g_true']}")
        trace = np.loadtxt(Path(folder, f"{row['name']}.trace"), ndmin=2)
        if trace.shape[1] != 2 or len(trace) < 2 or not np.isfinite(trace).all():
            raise DatasheetError(f"{folder}/{row['name']}.trace is not two finite columns")
        cases.append((row["name"], row["kind"], float(row["gain_error"]), scale, trace))
    return cases


def plot_calibration(cases, label, output):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for name, kind, error, scale, trace in cases:
        if kind == "burst":
            continue
        panel = axes[0] if kind == "dc" else axes[1]
        lines = panel.plot(trace[:, 0] / 1e6, 32 * (trace[:, 1] - scale), linewidth=0.7, label=name.replace("_", " "))
        if kind == "sine":
            quarter = trace[:, 0] >= trace[-1, 0] * 3 / 4
            mean = 32 * (np.mean(trace[quarter, 1]) - scale)
            panel.plot(trace[quarter, 0][[0, -1]] / 1e6, [mean, mean], color=lines[0].get_color(), linewidth=2)
    for panel, limit in zip(axes, (0.1, 0.15)):
        panel.axhline(limit, color="grey", linewidth=0.5)
        panel.axhline(-limit, color="grey", linewidth=0.5)
        panel.set_xlabel("conversions (millions)")
        panel.legend(fontsize=6)
    axes[0].set_ylim(-0.8, 0.8)
    axes[0].set_ylabel("32 (g - g_true) (LSB)")
    axes[0].set_title("DC inputs, g at the end against 0.1 LSB", fontsize=8)
    axes[1].set_title("-1 dBFS sine, mean of the last quarter against 0.15 LSB", fontsize=8)
    figure.suptitle(f"calibration from reset with the residue gain 2 % high and low, model at tt, {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
SWEEP_COLUMNS = ("cycles", "frequency_hz", "sndr_db", "snr_db", "sfdr_db")


def read_sweep(path):
    """SNDR against input frequency from one model_sndr run, in rising frequency."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != SWEEP_COLUMNS:
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {', '.join(SWEEP_COLUMNS)}")
        rows = [{name: float(row[name]) for name in SWEEP_COLUMNS} for row in reader]
    if len(rows) < 2:
        raise DatasheetError(f"{path}: {len(rows)} tones, a sweep needs two or more")
    if not all(np.isfinite(list(row.values())).all() for row in rows):
        raise DatasheetError(f"{path}: a figure is not finite")
    return sorted(rows, key=lambda row: row["frequency_hz"])


def plot_sndr_frequency(sweeps, output):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3))
    for corner, rows in sweeps.items():
        frequency = [row["frequency_hz"] / 1e6 for row in rows]
        axes.plot(frequency, [row["sndr_db"] for row in rows], "o-", markersize=3, linewidth=0.8, label=corner)
    axes.axhline(56, color="grey", linewidth=0.5)
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_xlim(0, 2.5)
    axes.legend(fontsize=7, ncol=4)
    axes.set_title("model fitted at each corner, -1 dBFS coherent tones at 5 MS/s", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def plot_settling(data, corner, output):
    import matplotlib.pyplot as plt

    table = np.loadtxt(data)
    time, residue = table[:, 0], table[:, 1]
    window = (time > 90e-9) & (time < 210e-9)
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8))
    axes[0].plot(time[window] * 1e9, residue[window], linewidth=0.8)
    axes[0].set_xlabel("time (ns)")
    axes[0].set_ylabel("residue (V)")
    final = residue[-1]
    axes[1].plot(time[window] * 1e9, 100 * (residue[window] - final) / 0.4, linewidth=0.8)
    axes[1].set_ylim(-0.5, 0.5)
    axes[1].axhline(0.1, color="grey", linewidth=0.5)
    axes[1].axhline(-0.1, color="grey", linewidth=0.5)
    axes[1].set_xlabel("time (ns)")
    axes[1].set_ylabel("error (% of 0.4 V)")
    figure.suptitle(f"residue amplifier, 0.4 V step, extracted core at {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def plot_codes(log, output):
    import matplotlib.pyplot as plt

    conversions = measured(parse(Path(log).read_text(errors="replace")))
    vins = [record.vin for record in conversions]
    codes = [record.value for record in conversions]
    slope, intercept = fit_line(vins, codes)
    distance = [code - (slope * vin + intercept) for vin, code in zip(vins, codes)]
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8))
    axes[0].plot(vins, codes, "o", markersize=4)
    line = np.array([-0.8, 0.8])
    axes[0].plot(line, slope * line + intercept, linewidth=0.6)
    axes[0].set_xlabel("input (V)")
    axes[0].set_ylabel("fine code (LSB)")
    axes[1].stem(vins, distance)
    axes[1].set_ylim(-1.5, 1.5)
    axes[1].set_xlabel("input (V)")
    axes[1].set_ylabel("distance from best fit (LSB)")
    figure.suptitle("8 DC inputs on transistors with the extracted core, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def plot_offsets(values, output):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 2.8))
    axes.hist(values, bins=12)
    axes.set_xlabel("comp1 offset at its inputs (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(values)} fixed-seed mismatch samples at tt, sigma {np.std(values, ddof=1):.2f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def figure_of(log, name):
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(rf"^\s*{name}\s*=\s*(\S+)\s*$", line)
        if match:
            return float(match.group(1))
    raise DatasheetError(f"{log}: no {name}")


def load_configuration(path):
    data = tomllib.loads(Path(path).read_text())
    if data.get("include"):
        locked = tomllib.loads(Path(data["include"]).read_text())
        data["spec"] = locked.get("spec", []) + data.get("spec", [])
    return data


def run_folder(run, bench, corner):
    folder = Path(run, "spec", bench, corner)
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: the datasheet needs the whole signoff run")
    return folder


def worst_where(table, about):
    for row in table:
        if row["Row"] == about:
            return row["Where"].split()[0], row["Worst"]
    raise DatasheetError(f"no row '{about}' in the run's table")


def write(run, core, output, pictures, root, label):
    configurations = {
        "dorsap": load_configuration("signoff/dorsap.toml"),
        "core": load_configuration("signoff/core.toml"),
    }
    specs = {}
    for name, configuration in configurations.items():
        for spec in configuration["spec"]:
            specs[spec["about"]] = dict(spec, _configuration=name)

    table = read_table(Path(run, "spec", "table.md"))
    core_table = read_table(Path(core, "spec", "table.md"))
    pictures.mkdir(parents=True, exist_ok=True)
    relative = pictures.relative_to(output.parent)

    # plots
    plot_spectrum(run_folder(run, "model_sndr", "tt") / "sine.codes.txt", pictures / "spectrum.png")
    sweeps = {corner: read_sweep(run_folder(run, "model_sndr", corner) / "sweep.csv") for corner in CORNERS}
    plot_sndr_frequency(sweeps, pictures / "sndr_frequency.png")
    settling_corner, _ = worst_where(table, specs_about(specs, "residue_settling"))
    plot_settling(run_folder(run, "settling", settling_corner) / "settling.dat", settling_corner, pictures / "settling.png")
    plot_codes(run_folder(run, "converter", "tt") / "run.log", pictures / "codes.png")
    offsets = [figure_of(log, "offset_mv") for log in sorted(Path(run, "spec", "comp_offset").glob("tt_sample_*/run.log"))]
    if len(offsets) < 2:
        raise DatasheetError("the run holds no comp_offset mismatch samples")
    plot_offsets(offsets, pictures / "comp_offset.png")

    plot_calibration(read_cases(run_folder(run, "calibration", "tt")), label, pictures / "calibration.png")
    latency = package.latency(root)
    output_cycle = (4 + latency) % 20

    flow_logs = sorted(Path(run, "spec", "logic_flow").glob("*/command.log"))
    if not flow_logs:
        raise DatasheetError("the run holds no logic_flow log")
    timing = {name: figure_of(flow_logs[0], name) for name in ("output_delay_min_ns", "output_delay_max_ns")}

    lines = [
        f"<!-- generated by make datasheet (dorsap/datasheet.py) from {label}; edit the generator, not this file -->",
        "",
        "# DORSAP datasheet",
        "",
        "DORSAP is a 10-bit, 5 MS/s SAR-assisted pipeline ADC on SKY130. Stage 1 samples the input "
        "on a 5-bit binary MIM array through bootstrapped NMOS gates, resolves 5 bits on it and hands its residue to a folded-cascode "
        "amplifier closed at a gain of 8, which leaves one bit of redundancy. Stage 2 resolves the "
        "residue to 6 bits on half the reference, and the controller forms D = 32 D1 + D2 - 16.",
        "",
        "Figures come from the transistor benches at the four locked corners (tt; ss at 1.62 V, "
        "-40 C and 85 C with high passives; ff at 1.98 V, -40 C with low passives), from the "
        "real-number model fitted at each corner, and from the routed controller. The residue "
        "amplifier and the stage-1 array are drawn and every bench that holds them simulates their "
        "extracted netlists. Noise figures are .noise estimates.",
        "",
        "## Pins",
        "",
        "| Pin | Type | Range | Function |",
        "|---|---|---|---|",
    ]
    lines += [f"| {pin} | {kind} | {span} | {function} |" for pin, kind, span, function in PINS]
    lines += [
        "",
        "## Operating conditions",
        "",
        "| Quantity | Range |",
        "|---|---|",
        "| AVDD, DVDD | 1.62 to 1.98 V |",
        "| Temperature | -40 to 85 C |",
        "| Full scale | 1.6 V p-p differential, 1 LSB = 1.5625 mV |",
        "| Conversion rate | 5 MS/s (CLK 100 MHz); 10 MS/s at tt as a stretch figure |",
        f"| Latency | {latency} CLK cycles from the stage-1 sampling edge |",
        "",
        "## Performance",
        "",
        "Worst over the corners that each row names. Margin is the distance from the worst figure "
        "to the limit, positive when met. Netlist says which cells the bench simulated from their "
        "extracted layouts and which from their schematics. Status is signoff's own word, which says "
        "\"on the schematic\" whenever any cell of a bench is undrawn.",
        "",
    ]
    lines += performance(table, specs, configurations, root)
    lines += ["", "The drawn core alone:", ""]
    lines += performance(core_table, specs, configurations, root)
    lines += [
        "",
        "## Output timing",
        "",
        f"D, DF, VALID and OVR change together on the CLK rise that starts cycle c{output_cycle} of the next "
        f"conversion, {latency} cycles after its sampling edge. From the routed controller with a 20 fF load on each "
        "output and the 5 % derate:",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| CLK rise to D, DF, VALID, OVR, fast corner | at least {timing['output_delay_min_ns']:.2f} ns |",
        f"| CLK rise to D, DF, VALID, OVR, slow corner | at most {timing['output_delay_max_ns']:.2f} ns |",
        "",
        "VALID is low in reset and rises with the code of the first conversion after it. OVR is "
        "high when the stage-2 code is 0 or 63, that is when the residue reached the end of the "
        "stage-2 range.",
        "",
        "## Model",
        "",
        "The real-number model is fitted at each corner from block decks on the same netlists as the "
        "transistor benches: the stage-1 tracking error and sampling delay, the weight of every "
        "stage-1 bit, comp1's attenuation and beta from the extracted array, the residue gain, "
        "offset and settling error, both comparators' offsets, the stage-1 dither's weight from the "
        "extracted array, the stage-2 dither groups from dac2's capacitors with the kit's edge term, "
        "and the .noise estimates. These "
        "figures are not measured and stay at their design values:",
        "",
        "| Quantity | Value |",
        "|---|---|",
        f"| comp2's top-plate attenuation | {fit.ATTENUATION2} |",
        f"| Stage-2 sampling capacitance, for its kT/C | {fit.STAGE2_SAMPLING_F * 1e12:.2f} pF |",
        f"| Input pair and comp1 on each summing node | {fit.SUMMING_NODE_DEVICES_F * 1e12:.3f} pF |",
        f"| Reference span, VREFP - VREFN | {fit.REFERENCE} V |",
        f"| Stage-2 step | {fit.NOMINAL['dac2_step'] * 1e3:.1f} mV |",
        "",
        "## Calibration",
        "",
        "With CAL_EN high the controller adds a dither of 2 LSB of either sign at the stage-1 residue, "
        "and one of 0 to 7/8 of a stage-2 step at stage 2, removes both from the code and learns the "
        "stage-2 scale g from the correlation of the dither with the dither-free residue. The model runs "
        "the controller's RTL from reset with the residue gain 2 % high and 2 % low. The curves give "
        "g against its true scale, which makes the stage-1 steps seamless, for the DC and sine cases of "
        "the calibration bench's rows above.",
        "",
        "The corrected value has a fraction, since g and s are not whole codes. The controller gives it "
        "in eighths of an LSB as the 13-bit fine code {D, DF}, whose value is ({D, DF} - 4) / 8 LSB. D "
        "alone is that value rounded to the nearest code, and with CAL_EN low and g = 1, DF is 4. "
        "Taking D alone adds a second quantization error, and the SNDR figures are those of the fine code.",
        "",
        f"![calibration convergence]({relative}/calibration.png)",
        "",
        "## Plots",
        "",
        f"![model spectrum]({relative}/spectrum.png)",
        "",
        f"![SNDR against input frequency]({relative}/sndr_frequency.png)",
        "",
        f"![residue settling]({relative}/settling.png)",
        "",
        f"![codes]({relative}/codes.png)",
        "",
        f"![comparator offset]({relative}/comp_offset.png)",
        "",
        "| resamp | dac1 |",
        "|---|---|",
        "| ![resamp](layout/resamp.png) | ![dac1](layout/dac1.png) |",
        "",
    ]
    output.write_text("\n".join(lines))


def specs_about(specs, name):
    for about, spec in specs.items():
        if spec["name"] == name:
            return about
    raise DatasheetError(f"no row named {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dorsap.datasheet")
    parser.add_argument("--run", default="build/signoff/dorsap", help="folder of a whole signoff run of signoff/dorsap.toml")
    parser.add_argument("--core", default="build/signoff/core", help="folder of a whole signoff run of signoff/core.toml")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--label", help="the run named in the datasheet, by default its folders")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    try:
        label = arguments.label or f"the signoff runs in {arguments.run} and {arguments.core}"
        write(Path(arguments.run), Path(arguments.core), output, output.parent / "datasheet", Path.cwd(), label)
    except (DatasheetError, OSError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
