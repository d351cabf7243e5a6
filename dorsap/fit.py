import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import deck

BOLTZMANN = 1.380649e-23

# top-plate attenuation of each comparator's input: 32 sampling units over 43.3
# units of array, Cf and summing-node parasitic in stage 1, 0.95 in stage 2
ATTENUATION1 = 32 / 43.3
ATTENUATION2 = 0.95

# plan figures that no short deck measures
BETA = 0.092
STAGE2_SAMPLING_F = 1.18e-12
TRACKING_FREQUENCY = 1e6
TRACKING_AMPLITUDE = 0.8


@dataclass(frozen=True)
class Figure:
    name: str
    value: float
    unit: str
    source: str


NOMINAL = {
    "tclk": 10e-9,
    "dac1_step": 0.05,
    "dac1_half": 0.025,
    "dac2_step": 0.0125,
    "beta": BETA,
    "ota_offset": 0.0,
}

def tracking_fit(data):
    """Least-squares tracking error over one input period.

    e = c0 + c1 v + c2 v^2 + c3 v^3 - (tau + tau2 v^2 + tau4 v^4) dv/dt: the
    gates' on-resistance, and so the lag, grows towards the ends of the range.
    """
    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[1] < 4:
        raise deck.DeckError(f"{data}: expected columns time vin time plates")
    time, vin, plates = table[:, 0], table[:, 1], table[:, 3]
    window = time >= time[-1] - 1 / TRACKING_FREQUENCY
    if window.sum() < 200:
        raise deck.DeckError(f"{data}: {window.sum()} points in the last input period")
    time, vin, plates = time[window], vin[window], plates[window]

    # the source's slope is known exactly, the bottom plates lag behind it
    phase = 2 * math.pi * TRACKING_FREQUENCY * time
    slope = TRACKING_AMPLITUDE * 2 * math.pi * TRACKING_FREQUENCY * np.cos(phase)
    error = plates - vin
    basis = np.column_stack([np.ones_like(vin), vin, vin**2, vin**3, -slope, -slope * vin**2, -slope * vin**4])
    coefficients, *_ = np.linalg.lstsq(basis, error, rcond=None)
    rms = float(np.sqrt(np.mean((basis @ coefficients - error) ** 2)))
    names = ("track_c0", "track_c1", "track_c2", "track_c3", "track_tau", "track_tau2", "track_tau4")
    return dict(zip(names, map(float, coefficients))), rms


def _run(name, body, folder, root):
    path = deck.write(name, body, folder, root)
    return deck.run(path, folder, root)


def fit(folder, root, noise=True):
    """Fitted model parameters at signoff's corner, with the deck behind each."""
    folder = Path(folder)
    jobs = {
        "tracking": "benches/model_tracking.sp",
        "residue": "benches/model_residue.sp",
        "comp_offset": "benches/comp_offset.sp",
    }
    if noise:
        jobs["noise_stages"] = "benches/model_noise_stages.sp"
        jobs["noise_comp"] = "benches/model_noise_comp.sp"

    # one after another, each in a folder of its own
    results = {}
    for name, body in jobs.items():
        place = folder / name
        place.mkdir(exist_ok=True)
        results[name] = (place, _run(name, body, place, root))

    figures = []

    def add(name, value, unit, source):
        if not math.isfinite(value):
            raise deck.DeckError(f"{source}: fitted {name} is not finite")
        figures.append(Figure(name, value, unit, source))

    # sampling switch
    place, text = results["tracking"]
    deck.figures(text, ["tracking_points"], "model_tracking")
    tracking, rms = tracking_fit(place / "tracking.dat")
    units = {
        "track_c0": "V",
        "track_c1": "V/V",
        "track_c2": "1/V",
        "track_c3": "1/V2",
        "track_tau": "s",
        "track_tau2": "s/V2",
        "track_tau4": "s/V4",
    }
    for name, value in tracking.items():
        add(name, value, units[name], "model_tracking")
    add("track_fit_rms", rms, "V", "model_tracking")

    # residue: the tracking error at each input is taken out of gain and offset
    place, text = results["residue"]
    residue = deck.figures(text, ["residue_end", "residue_settled", "residue_zero"], "model_residue")

    def tracked(vin):
        return sum(tracking[f"track_c{order}"] * vin**order for order in range(4))

    sampled_high = 0.075 + tracked(0.075)
    sampled_low = 0.025 + tracked(0.025)
    gain = (residue["residue_settled"] - residue["residue_zero"]) / (sampled_high - sampled_low)
    offset = residue["residue_zero"] - gain * (sampled_low - 0.025)
    add("res_gain", gain, "V/V", "model_residue")
    add("res_offset", offset, "V", "model_residue")
    add("settle_error", (residue["residue_settled"] - residue["residue_end"]) / residue["residue_settled"], "", "model_residue")

    # comparators: one cell in both stages, its offset at its own inputs
    place, text = results["comp_offset"]
    comparator = deck.figures(text, ["offset_mv"], "comp_offset")["offset_mv"] * 1e-3
    add("comp1_offset", comparator / ATTENUATION1, "V", "comp_offset")
    add("comp2_offset", comparator / ATTENUATION2, "V", "comp_offset")

    if noise:
        place, text = results["noise_stages"]
        spectra = deck.figures(text, ["ktc_uv", "ota_uv"], "model_noise_stages")
        add("ktc_noise", spectra["ktc_uv"] * 1e-6, "V", "model_noise_stages")
        add("res_noise", 8 * spectra["ota_uv"] * 1e-6, "V", "model_noise_stages")
        place, text = results["noise_comp"]
        spectra = deck.figures(text, ["comp1_uv", "comp_uv"], "model_noise_comp")
        add("comp1_noise", spectra["comp1_uv"] * 1e-6, "V", "model_noise_comp")
        add("comp2_noise", spectra["comp_uv"] * 1e-6 / ATTENUATION2, "V", "model_noise_comp")
        temperature = float(deck.environment("SIGNOFF_TEMP")) + 273.15
        add("ktc2_noise", math.sqrt(2 * BOLTZMANN * temperature / STAGE2_SAMPLING_F), "V", "kT/C of the stage-2 array")
    return figures


def parameters(figures, quiet=False):
    """The model's parameter set; QUIET leaves every noise source out."""
    values = dict(NOMINAL)
    for figure in figures:
        if figure.name != "track_fit_rms":
            values[figure.name] = figure.value
    for name in ("ktc_noise", "res_noise", "comp1_noise", "comp2_noise", "ktc2_noise"):
        if quiet or name not in values:
            values[name] = 0.0
    return values


def write_parameters(values, path):
    lines = [f"{name} {value:.9e}" for name, value in sorted(values.items())]
    Path(path).write_text("\n".join(lines) + "\n")
