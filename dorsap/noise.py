import argparse
import sys
from pathlib import Path

from . import deck

# the noise bench's two halves, the same decks that the model fit runs
DECKS = {
    "stages": ("benches/model_noise_stages.sp", ("ktc_uv", "ota_uv")),
    "comparator": ("benches/model_noise_comp.sp", ("comp1_uv", "comp2_uv", "comp_uv")),
}


def noise_bench(folder, root):
    """Input-referred .noise estimates of the sampling network, the amplifier and both comparators."""
    figures = {}
    for name, (body, names) in DECKS.items():
        place = Path(folder, name)
        place.mkdir(exist_ok=True)
        text = deck.run(deck.write(name, body, place, root), place, root)
        figures.update(deck.figures(text, names, body))
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m dorsap.noise").parse_args(argv)
    try:
        lines = noise_bench(deck.environment("SIGNOFF_DIR"), Path.cwd())
    except (deck.DeckError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
