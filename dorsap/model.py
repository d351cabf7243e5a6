import argparse
import math
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import build, deck, fit
from .linearity import FINE_MAX, fine_value
from .spectrum import CYCLES, POINTS, Spectrum, spectrum

RATE = 5e6
AMPLITUDE = 0.8 * 10 ** (-1 / 20)
BINARY = build.MODEL
TIMEOUT = 600
# conversions a CPU second that a long record's time-out allows for, a
# fifth of what the model runs on a loaded machine
SLOWEST_RATE = 20e3
NYQUIST_CYCLES = 1999
SWEEP_CYCLES = (211, 601, 1001, 1399, 1801, 1999)

# plus and minus 3 sigma: comp1 at 3 x 3.5 mV at its inputs (the design row),
# the amplifier at the redundancy budget's 7 mV at the converter input
COMP1_3SIGMA_AT_INPUTS = 3 * 3.5e-3
OTA_3SIGMA = 7e-3


class ModelError(RuntimeError):
    pass


def sine(points=POINTS, cycles=CYCLES, rate=RATE, amplitude=AMPLITUDE):
    frequency = cycles / points * rate
    phase = 2 * math.pi * cycles * np.arange(points) / points
    return amplitude * np.sin(phase), amplitude * 2 * math.pi * frequency * np.cos(phase)


class Output(NamedTuple):
    code: int
    fine: int
    overrange: int
    residue: float
    p: int
    s: int


def read_codes(text, count, name):
    """Code, fine code, overrange flag, stage-1 residue, p and s of each conversion, from the model's codes file."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != count:
        raise ModelError(f"model run {name}: {len(rows)} codes for {count} inputs")
    output = []
    for position, row in enumerate(rows):
        try:
            if len(row) != 7 or int(row[0]) != position:
                raise ValueError
            code, fine, overrange = int(row[1]), int(row[2]), int(row[3])
            residue, p, s = float(row[4]), int(row[5]), int(row[6])
        except ValueError:
            raise ModelError(f"model run {name}: line {position + 1} is '{' '.join(row)}'") from None
        if (
            not 0 <= code <= 1023
            or not 0 <= fine <= FINE_MAX
            or fine >> 3 != code
            or overrange not in (0, 1)
            or not math.isfinite(residue)
            or p not in (-1, 0, 1)
            or not 0 <= s <= 7
        ):
            raise ModelError(f"model run {name}: line {position + 1} is out of range")
        output.append(Output(code, fine, overrange, residue, p, s))
    return output


def _run(binary, arguments, folder, name, timeout=TIMEOUT):
    try:
        result = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"model run {name} ran past {timeout:.0f} s") from None
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"model run {name} exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    return result.stdout


def convert(values, vins, slopes, folder, root, name, seed=1, cal_en=True, binary=BINARY):
    """Code, fine code, overrange flag, stage-1 residue, p and s of the model, one for each input, in order."""
    folder = Path(folder)
    build.check(root, binary)
    parameters = folder / f"{name}.params"
    inputs = folder / f"{name}.input"
    codes = folder / f"{name}.codes"
    fit.write_parameters(values, parameters)
    inputs.write_text("".join(f"{vin:.9e} {slope:.9e}\n" for vin, slope in zip(vins, slopes)))
    codes.unlink(missing_ok=True)

    arguments = [f"+params={parameters}", f"+input={inputs}", f"+codes={codes}", f"+seed={seed}", f"+cal_en={int(cal_en)}"]
    _run(Path(root, binary), arguments, folder, name)
    return read_codes(codes.read_text(), len(vins), name)


RECORD_FIGURES = ["mu_shift", "conversions", "g_final", "g_mean", "g_sigma", "residue_rms", "overranged"]
BURST_FIGURES = ["burst_changes", "burst_g_before", "burst_g_after"]


def record(values, stimulus, folder, root, name, binary, seed=1):
    """Figures and g trace of a long record whose stimulus the model makes itself.

    STIMULUS holds the model's plusargs: conversions, and level or amplitude,
    cycles and points, with burst_start, burst_length and burst_level for a
    burst. The trace is written to NAME.trace in FOLDER.
    """
    folder = Path(folder)
    build.check(root, binary)
    parameters = folder / f"{name}.params"
    trace = folder / f"{name}.trace"
    fit.write_parameters(values, parameters)
    trace.unlink(missing_ok=True)

    arguments = [f"+params={parameters}", f"+trace={trace}", f"+seed={seed}"]
    arguments += [f"+{key}={value}" for key, value in stimulus.items()]
    timeout = TIMEOUT + stimulus["conversions"] / SLOWEST_RATE
    text = _run(Path(root, binary), arguments, folder, name, timeout)
    names = RECORD_FIGURES + (BURST_FIGURES if "burst_length" in stimulus else [])
    try:
        figures = deck.figures(text, names, f"model run {name}")
    except deck.DeckError as error:
        raise ModelError(str(error)) from None
    if figures["conversions"] != stimulus["conversions"]:
        raise ModelError(f"model run {name}: {figures['conversions']:.0f} conversions of {stimulus['conversions']}")
    return figures, read_trace(trace.read_text(), stimulus["conversions"], name)


def read_trace(text, count, name):
    """Conversion and g of each line of a trace, rising, ending at the last conversion."""
    try:
        table = np.array([[float(field) for field in line.split()] for line in text.splitlines() if line.strip()])
    except ValueError:
        raise ModelError(f"model run {name}: the trace holds a field that is not a number") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise ModelError(f"model run {name}: the trace is not two columns of two or more lines")
    if not np.isfinite(table).all():
        raise ModelError(f"model run {name}: the trace is not finite")
    if not (np.diff(table[:, 0]) > 0).all() or table[0, 0] != 0 or table[-1, 0] != count - 1:
        raise ModelError(f"model run {name}: the trace does not run from conversion 0 to {count - 1}")
    return table


def offset_cases(values, attenuation1):
    """The model's parameters with comp1 and the amplifier at plus and minus 3 sigma."""
    comp1 = COMP1_3SIGMA_AT_INPUTS / attenuation1
    ota = OTA_3SIGMA * 8 * values["beta"]
    cases = {}
    for comp1_sign in (1, -1):
        for ota_sign in (1, -1):
            shifted = dict(values)
            shifted["comp1_offset"] += comp1_sign * comp1
            shifted["ota_offset"] += ota_sign * ota
            cases[f"offsets_{'p' if comp1_sign > 0 else 'm'}{'p' if ota_sign > 0 else 'm'}"] = shifted
    return cases


def worst(cases):
    """Name and value of the lowest SNDR among named cases."""
    if not cases:
        raise ModelError("no case to pick the worst of")
    name = min(cases, key=lambda key: cases[key])
    if not math.isfinite(cases[name]):
        raise ModelError(f"case {name} gave {cases[name]}")
    return name, cases[name]


def fitted_table(figures):
    return [f"fit {item.name} {item.value:.6e} {item.unit or '-'} {item.source}" for item in figures]


class Tone(NamedTuple):
    values: list
    result: Spectrum
    code_result: Spectrum


def tone(values, cycles, folder, root, name, vins=None, slopes=None):
    """Spectrum of the fine codes of a sine, the converter's output with its fraction, and of d alone."""
    if vins is None:
        vins, slopes = sine(cycles=cycles)
    outputs = convert(values, vins, slopes, folder, root, name)
    fines = [fine_value(output.fine) for output in outputs]
    codes = [output.code for output in outputs]
    return Tone(fines, spectrum(fines, cycles=cycles), spectrum(codes, cycles=cycles))


def fitted(folder, root):
    """The model fitted at the run's corner, with its figures written to fit.csv beside the decks."""
    figures = fit.fit(folder, root)
    (Path(folder) / "fit.csv").write_text(
        "name,value,unit,source\n" + "".join(f"{f.name},{f.value:.9e},{f.unit},{f.source}\n" for f in figures)
    )
    return figures, fit.parameters(figures)


def sndr_bench(folder, root):
    folder = Path(folder)
    figures, values = fitted(folder, root)
    fitted_values = {figure.name: figure.value for figure in figures}

    main = tone(values, CYCLES, folder, root, "sine")
    np.savetxt(folder / "sine.codes.txt", main.values, fmt="%.3f")
    result = main.result
    high = tone(values, NYQUIST_CYCLES, folder, root, "nyquist")
    np.savetxt(folder / "nyquist.codes.txt", high.values, fmt="%.3f")
    nyquist = high.result

    # SNDR against frequency, the two tones above reused
    sweep = {CYCLES: result, NYQUIST_CYCLES: nyquist}
    for cycles in SWEEP_CYCLES:
        if cycles not in sweep:
            sweep[cycles] = tone(values, cycles, folder, root, f"sweep_{cycles}").result
    (folder / "sweep.csv").write_text(
        "cycles,frequency_hz,sndr_db,snr_db,sfdr_db\n"
        + "".join(
            f"{cycles},{cycles / POINTS * RATE:.1f},{case.sndr_db:.3f},{case.snr_db:.3f},{case.sfdr_db:.3f}\n"
            for cycles, case in sorted(sweep.items())
        )
    )

    # the offsets that the redundancy must absorb, at both signs
    vins, slopes = sine()
    cases = {}
    for name, shifted in offset_cases(values, fitted_values["attenuation1"]).items():
        cases[name] = tone(shifted, CYCLES, folder, root, name, vins, slopes).result.sndr_db
    _, lowest = worst(cases)

    lines = fitted_table(figures)
    lines += [f"case {name} sndr {value:.3f} dB" for name, value in cases.items()]
    lines += [f"sweep {cycles} {cycles / POINTS * RATE:.0f} Hz sndr {case.sndr_db:.3f} dB" for cycles, case in sorted(sweep.items())]
    lines += [
        f"sndr_db = {result.sndr_db:.3f}",
        f"snr_db = {result.snr_db:.3f}",
        f"sfdr_db = {result.sfdr_db:.3f}",
        f"enob = {result.enob:.3f}",
        f"sndr_code_db = {main.code_result.sndr_db:.3f}",
        f"sndr_offsets_db = {lowest:.3f}",
        f"sndr_nyquist_db = {nyquist.sndr_db:.3f}",
        f"snr_nyquist_db = {nyquist.snr_db:.3f}",
        f"sfdr_nyquist_db = {nyquist.sfdr_db:.3f}",
    ]
    return lines


SUMMARY_FIGURES = ["sndr_db", "snr_db", "sfdr_db", "sndr_offsets_db", "sndr_nyquist_db", "snr_nyquist_db", "sfdr_nyquist_db"]


def summary(runs, corners):
    """Fitted figures of each corner beside their deck, then the sine's figures."""
    tables = {}
    results = {}
    for corner in corners:
        folder = Path(runs, corner)
        rows = (folder / "fit.csv").read_text().splitlines()[1:]
        tables[corner] = {row.split(",")[0]: row.split(",") for row in rows}
        log = (folder / "command.log").read_text()
        results[corner] = deck.figures(log, SUMMARY_FIGURES, f"model_sndr {corner}")

    names = list(tables[corners[0]])
    lines = [f"{'figure':<14}" + "".join(f"{corner:>14}" for corner in corners) + "  unit   deck"]
    for name in names:
        _, _, unit, source = tables[corners[0]][name]
        values = "".join(f"{float(tables[corner][name][1]):>14.4e}" for corner in corners)
        lines.append(f"{name:<14}{values}  {unit or '-':<6} {source}")
    lines.append("")
    for figure in SUMMARY_FIGURES:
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
