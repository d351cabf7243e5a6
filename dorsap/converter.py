import argparse
import os
import sys
from pathlib import Path

from . import deck, fit, model
from .post import report
from .record import measured, parse


def agreement(conversions, folder, root):
    """Largest code difference between the transistors and the model fitted at this corner."""
    place = Path(folder) / "model"
    place.mkdir(exist_ok=True)
    values = fit.parameters(fit.fit(place, root, noise=False), quiet=True)
    vins = [record.vin for record in conversions]
    codes = model.convert(values, vins, [0.0] * len(vins), place, root, "dc")
    lines = [f"model {record.vin:.6f} {record.code} {code}" for record, (code, _) in zip(conversions, codes)]
    difference = max(abs(record.code - code) for record, (code, _) in zip(conversions, codes))
    return lines + [f"model_diff_lsb = {difference}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dorsap.converter")
    parser.add_argument("deck", help="converter deck, its includes relative to the project's root")
    arguments = parser.parse_args(argv)
    root = Path.cwd()

    try:
        folder = deck.environment("SIGNOFF_DIR")
        text = deck.run(deck.write("run", arguments.deck, folder, root), folder, root, timeout=2700)
        lines = [f"analog_mw = {deck.figures(text, ['analog_mw'], arguments.deck)['analog_mw']}"]
        lines += report(text)

        # the model is fitted once, at the typical corner without mismatch
        if os.environ.get("SIGNOFF_CORNER") == "tt" and not os.environ.get("SIGNOFF_SEED"):
            lines += agreement(measured(parse(text)), folder, root)
    except (deck.DeckError, model.ModelError, ValueError, OSError) as error:
        print(f"{arguments.deck}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
