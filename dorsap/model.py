import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import deck, fit
from .spectrum import CYCLES, POINTS, spectrum

RATE = 5e6
AMPLITUDE = 0.8 * 10 ** (-1 / 20)
BINARY = "build/model/dorsap_model"

# plus and minus 3 sigma: comp1 at 3 x 3.5 mV at its inputs (the design row),
# the amplifier at the redundancy budget's 7 mV at the converter input
COMP1_3SIGMA = 3 * 3.5e-3 / fit.ATTENUATION1
OTA_3SIGMA = 7e-3 * 8 * fit.BETA


class ModelError(RuntimeError):
    pass


def sine(points=POINTS, cycles=CYCLES, rate=RATE, amplitude=AMPLITUDE):
    frequency = cycles / points * rate
    phase = 2 * math.pi * cycles * np.arange(points) / points
    return amplitude * np.sin(phase), amplitude * 2 * math.pi * frequency * np.cos(phase)


def convert(values, vins, slopes, folder, root, name, seed=1):
    """Codes and overrange flags of the model, one for each input, in order."""
    folder = Path(folder)
    binary = Path(root, BINARY)
    if not binary.is_file():
        raise ModelError(f"{binary} is missing: run make model-binary")
    parameters = folder / f"{name}.params"
    inputs = folder / f"{name}.input"
    codes = folder / f"{name}.codes"
    fit.write_parameters(values, parameters)
    inputs.write_text("".join(f"{vin:.9e} {slope:.9e}\n" for vin, slope in zip(vins, slopes)))
    codes.unlink(missing_ok=True)

    command = [str(binary), f"+params={parameters}", f"+input={inputs}", f"+codes={codes}", f"+seed={seed}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"model run {name} exited with {result.returncode}: {result.stderr.strip()[-400:]}")

    rows = [line.split() for line in codes.read_text().splitlines() if line.strip()]
    if len(rows) != len(vins):
        raise ModelError(f"model run {name}: {len(rows)} codes for {len(vins)} inputs")
    output = []
    for position, row in enumerate(rows):
        if len(row) != 3 or int(row[0]) != position:
            raise ModelError(f"model run {name}: line {position + 1} is '{' '.join(row)}'")
        code, overrange = int(row[1]), int(row[2])
        if not 0 <= code <= 1023 or overrange not in (0, 1):
            raise ModelError(f"model run {name}: line {position + 1} is out of range")
        output.append((code, overrange))
    return output


def fitted_table(figures):
    return [f"fit {item.name} {item.value:.6e} {item.unit or '-'} {item.source}" for item in figures]


def sndr_bench(folder, root):
    figures = fit.fit(folder, root)
    values = fit.parameters(figures)
    (Path(folder) / "fit.csv").write_text(
        "name,value,unit,source\n" + "".join(f"{f.name},{f.value:.9e},{f.unit},{f.source}\n" for f in figures)
    )
    vins, slopes = sine()

    codes = [code for code, _ in convert(values, vins, slopes, folder, root, "sine")]
    result = spectrum(codes)
    np.savetxt(Path(folder) / "sine.codes.txt", codes, fmt="%d")

    # the offsets that the redundancy must absorb, at both signs
    worst = math.inf
    cases = []
    for comp1_sign in (1, -1):
        for ota_sign in (1, -1):
            shifted = dict(values)
            shifted["comp1_offset"] += comp1_sign * COMP1_3SIGMA
            shifted["ota_offset"] += ota_sign * OTA_3SIGMA
            name = f"offsets_{'p' if comp1_sign > 0 else 'm'}{'p' if ota_sign > 0 else 'm'}"
            case = spectrum([code for code, _ in convert(shifted, vins, slopes, folder, root, name)])
            cases.append((name, case.sndr_db))
            worst = min(worst, case.sndr_db)

    lines = fitted_table(figures)
    lines += [f"case {name} sndr {value:.3f} dB" for name, value in cases]
    lines += [
        f"sndr_db = {result.sndr_db:.3f}",
        f"snr_db = {result.snr_db:.3f}",
        f"sfdr_db = {result.sfdr_db:.3f}",
        f"enob = {result.enob:.3f}",
        f"sndr_offsets_db = {worst:.3f}",
    ]
    return lines


def summary(runs, corners):
    """Fitted figures of each corner beside their deck, then the sine's figures."""
    tables = {}
    results = {}
    for corner in corners:
        folder = Path(runs, corner)
        rows = (folder / "fit.csv").read_text().splitlines()[1:]
        tables[corner] = {row.split(",")[0]: row.split(",") for row in rows}
        log = (folder / "command.log").read_text()
        results[corner] = deck.figures(log, ["sndr_db", "snr_db", "sfdr_db", "sndr_offsets_db"], f"model_sndr {corner}")

    names = list(tables[corners[0]])
    lines = [f"{'figure':<14}" + "".join(f"{corner:>14}" for corner in corners) + "  unit   deck"]
    for name in names:
        _, _, unit, source = tables[corners[0]][name]
        values = "".join(f"{float(tables[corner][name][1]):>14.4e}" for corner in corners)
        lines.append(f"{name:<14}{values}  {unit or '-':<6} {source}")
    lines.append("")
    for figure in ["sndr_db", "snr_db", "sfdr_db", "sndr_offsets_db"]:
        lines.append(f"{figure:<16}" + "".join(f"{results[corner][figure]:>12.2f}" for corner in corners))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dorsap.model")
    parser.add_argument("bench", choices=["sndr", "summary"])
    parser.add_argument("--runs", help="folder of the model_sndr runs, for the summary")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ss_hot", "ff_cold"])
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    try:
        if arguments.bench == "summary":
            lines = summary(arguments.runs, arguments.corners)
        else:
            lines = sndr_bench(deck.environment("SIGNOFF_DIR"), root)
    except (deck.DeckError, ModelError, ValueError, OSError, IndexError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
