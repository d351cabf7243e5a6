import argparse
import math
import os
import sys
from pathlib import Path

from . import build, deck, fit, model
from .linearity import dither_free, fine_value
from .post import check_latency, report
from .record import measured, parse


LSB = 1.6 / 1024
INTERSTAGE_GAIN = 8
STAGE2_STEP = 0.0125


def rising(conversions):
    """Refuse codes that fall as the input rises, as a reversed bit order or input polarity would give."""
    ordered = sorted(conversions, key=lambda record: record.vin)
    for lower, upper in zip(ordered, ordered[1:]):
        if upper.code < lower.code:
            raise ValueError(
                f"code {upper.code} at {upper.vin:.6f} V is below code {lower.code} at {lower.vin:.6f} V"
            )


def largest(differences):
    """The largest of the absolute differences, and where it is."""
    if not differences:
        raise ValueError("no conversion to compare")
    magnitudes = [abs(value) for value in differences]
    if not all(math.isfinite(value) for value in magnitudes):
        raise ValueError("a difference is not finite")
    position = max(range(len(magnitudes)), key=magnitudes.__getitem__)
    return position, magnitudes[position]


def residue_lsb(transistor, model):
    """Model residue less the transistors', referred to the converter input, in LSB."""
    return (model - transistor) / INTERSTAGE_GAIN / LSB


def stage1_decision(value, residue):
    """Stage-1 code behind a corrected code in LSB and the dither-free residue, D = 32 D1 + D2 - 16."""
    return round((value + 16 - (residue + 0.4) / STAGE2_STEP) / 32)


def moved_residue(values, residue, decision, target):
    """The model's residue had stage 1 decided TARGET in place of DECISION."""
    gain = (1 - values["settle_error"]) * values["res_gain"]
    return residue + gain * (fit.dac_level(values, decision) - fit.dac_level(values, target))


def compare(conversions, outputs, values):
    """Lines of the fine code and residue comparison, then the two worst figures.

    Both residues carry the stage-1 dither of the same p, so they are compared
    as they are, and a conversion whose p or s differs between the two is
    refused. Next to a stage-1 threshold the transistors and the model may
    decide differently, and the redundancy gives the same code with residues
    a whole step apart. The model's residue is then moved to the transistors'
    decision.
    """
    if len(conversions) != len(outputs):
        raise ValueError(f"{len(outputs)} model conversions for {len(conversions)} measured")
    lines = []
    codes, residues = [], []
    for record, output in zip(conversions, outputs):
        if (record.p, record.s) != (output.p, output.s):
            raise ValueError(
                f"conversion {record.index}: p {record.p} and s {record.s} on transistors, "
                f"p {output.p} and s {output.s} in the model"
            )
        value, residue = fine_value(output.fine), output.residue
        decision = stage1_decision(value, dither_free(residue, output.p))
        target = stage1_decision(record.value, dither_free(record.vres, record.p))
        if not 0 <= target <= 31:
            raise ValueError(f"code {record.value:.3f} with residue {record.vres} V gives stage-1 code {target}")
        moved = moved_residue(values, residue, decision, target)
        codes.append(record.value - value)
        residues.append(residue_lsb(record.vres, moved))
        lines.append(
            f"model {record.vin:.6f} code {record.value:.3f} {value:.3f} stage1 {target} {decision} "
            f"residue {record.vres:.6f} {moved:.6f} {residues[-1]:+.3f} LSB p {record.p} s {record.s}"
        )
    _, code_difference = largest(codes)
    _, residue_difference = largest(residues)
    return lines + [f"model_diff_lsb = {code_difference:.3f}", f"model_residue_lsb = {residue_difference:.4f}"]


def replay(values, records, folder, root):
    """The model's conversion of each measured record.

    The model runs from reset through the same conversions as the deck,
    warm-ups included, so that its controller draws the same dither bits for
    each measured conversion as the transistors' controller did.
    """
    vins = [record.vin for record in records]
    outputs = model.convert(values, vins, [0.0] * len(vins), folder, root, "dc")
    return [output for record, output in zip(records, outputs) if not record.warmup]


def agreement(records, folder, root):
    """Codes and stage-1 residues of the transistors against the model fitted at this corner."""
    place = Path(folder) / "model"
    place.mkdir(exist_ok=True)
    values = fit.parameters(fit.fit(place, root, noise=False), quiet=True)
    return compare(measured(records), replay(values, records, place, root), values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dorsap.converter")
    parser.add_argument("deck", help="converter deck, its includes relative to the project's root")
    arguments = parser.parse_args(argv)
    root = Path.cwd()

    try:
        build.check(root, build.LOGIC)
        folder = deck.environment("SIGNOFF_DIR")
        text = deck.run(deck.write("run", arguments.deck, folder, root), folder, root, timeout=2700)
        check_latency(text, root)
        lines = [f"analog_mw = {deck.figures(text, ['analog_mw'], arguments.deck)['analog_mw']}"]
        lines += report(text)
        records = parse(text)
        rising(measured(records))

        # the model is fitted once, at the typical corner without mismatch
        if os.environ.get("SIGNOFF_CORNER") == "tt" and not os.environ.get("SIGNOFF_SEED"):
            lines += agreement(records, folder, root)
    except (deck.DeckError, model.ModelError, ValueError, OSError) as error:
        print(f"{arguments.deck}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
