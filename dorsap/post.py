import argparse
import os
import sys
from pathlib import Path

from . import build, package
from .linearity import ideal_code, ideal_value, linearity, overrange, residue_code
from .record import latency, measured, parse


def _figure(value, places):
    # adding zero turns a rounded -0.0 into 0.0
    return f"{round(value, places) + 0.0:.{places}f}"


def check_latency(text, root):
    """Refuse a log whose codes were read at another latency than the controller's."""
    deck_latency = latency(text)
    logic_latency = package.latency(root)
    if deck_latency != logic_latency:
        raise ValueError(f"the deck read each code {deck_latency} cycles after its sampling edge, "
                         f"the controller registers it after {logic_latency}")


def report(text):
    """Figures of the measured conversions.

    The corrected codes are the fine codes, the output with its three
    fraction bits. They sit at mid-code inputs, and with the stage-2 dither
    a single conversion still resolves only about one LSB, so the offset,
    the gain error and a second line distance are taken from the residue
    codes. These resolve about 0.01 LSB but leave out stage 2's own offset
    and steps.
    """
    conversions = measured(parse(text))
    vins = [record.vin for record in conversions]
    values = [record.value for record in conversions]
    residues = [residue_code(record.vin, record.vres, record.p) for record in conversions]
    corrected = linearity(vins, values)
    amplified = linearity(vins, residues)
    count = overrange([record.vres for record in conversions])

    lines = [
        f"code {record.vin:.6f} {record.code} {record.value:.3f} {ideal_code(record.vin)} {residue:.3f} p {record.p} s {record.s}"
        for record, residue in zip(conversions, residues)
    ]
    lines += [
        f"inl_lsb = {_figure(corrected.inl_lsb, 2)}",
        f"residue_inl_lsb = {_figure(amplified.inl_lsb, 2)}",
        f"overrange = {count}",
        f"offset_lsb = {_figure(amplified.offset_lsb, 2)}",
        f"gain_error_pct = {_figure(amplified.gain_error_pct, 3)}",
    ]
    return lines


def powerup(text):
    """Largest distance of the codes that VALID marks from their code centres.

    A run in which VALID marks none of its conversions has nothing to judge,
    so it is refused rather than scored zero.
    """
    conversions = measured(parse(text, require_valid=False))
    marked = [record for record in conversions if record.valid]
    if not marked:
        raise ValueError(f"VALID marks none of the {len(conversions)} conversions")
    error = max(abs(record.value - ideal_value(record.vin)) for record in marked)

    lines = [
        f"code {record.index} {record.vin:.6f} {record.code} {record.value:.3f} {ideal_value(record.vin):.3f} "
        f"{'marked' if record.valid else 'unmarked'}"
        for record in conversions
    ]
    lines.append(f"code_error_lsb = {_figure(error, 3)}")
    return lines


def table(text):
    conversions = measured(parse(text))
    lines = [f"{'input (V)':>10}  {'code':>5}  {'fine':>8}  {'ideal':>5}  {'difference':>10}"]
    for record in conversions:
        ideal = ideal_code(record.vin)
        lines.append(
            f"{record.vin:>10.6f}  {record.code:>5}  {record.value:>8.3f}  {ideal:>5}  {record.code - ideal:>+10d}"
        )
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dorsap.post")
    parser.add_argument("deck", nargs="?", default="dorsap.post", help="deck that wrote the log, named in errors")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--table", action="store_true", help="print the codes against their ideal values instead of the figures")
    mode.add_argument("--powerup", action="store_true", help="judge the codes that VALID marks against their code centres")
    parser.add_argument("--logic", action="store_true", help="refuse a logic library older than the RTL that the deck ran")
    arguments = parser.parse_args(argv)
    deck = arguments.deck

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{deck}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"

    # every figure is computed before any is printed, so a bad log prints none
    try:
        if arguments.logic:
            build.check(Path.cwd(), build.LOGIC)
        text = log.read_text(errors="replace")
        check_latency(text, Path.cwd())
        if arguments.table:
            lines = table(text)
        elif arguments.powerup:
            lines = powerup(text)
        else:
            lines = report(text)
    except (OSError, ValueError) as error:
        print(f"{deck}: {log}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
