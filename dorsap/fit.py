import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import deck

BOLTZMANN = 1.380649e-23

# comp2's top-plate attenuation and the stage-2 array stay plan figures, and
# so does the capacitance that the amplifier's input pair and comp1 add to
# each summing node (0.25 pF of gates and 55 fF of resamp's extracted wiring)
ATTENUATION2 = 0.95
STAGE2_SAMPLING_F = 1.18e-12
SUMMING_NODE_DEVICES_F = 0.305e-12
REFERENCE = 0.8

TRACKING_FILES = ("tracking0.dat", "tracking1.dat", "tracking2.dat")
TRACKING_SETTLE = 0.1e-6
LAG_ORDERS = (0, 2, 4, 6, 8)
LAG_ITERATIONS = 30


@dataclass(frozen=True)
class Figure:
    name: str
    value: float
    unit: str
    source: str


NOMINAL = {
    "tclk": 10e-9,
    "dac2_step": 0.0125,
    "ota_offset": 0.0,
}

# figures that the fit reports but the model binary does not take
REPORTED_ONLY = ("track_fit_rms", "top_units", "attenuation1", "sample_c0", "sample_c1", "sample_c2", "sample_c3")


def lag(coefficients, vin):
    """Tracking time constant at each level and its derivative against the level."""
    tau = sum(coefficients[f"track_tau{order or ''}"] * vin**order for order in LAG_ORDERS)
    derivative = sum(order * coefficients[f"track_tau{order}"] * vin ** (order - 1) for order in LAG_ORDERS if order)
    return tau, derivative


def tracking_error(coefficients, vin, slope):
    """e = c0 + c1 v + c2 v^2 + c3 v^3 - tau(v) dv/dt + tau(v) tau'(v) (dv/dt)^2"""
    static = sum(coefficients[f"track_c{order}"] * vin**order for order in range(4))
    tau, derivative = lag(coefficients, vin)
    return static - tau * slope + tau * derivative * slope**2


def sampled(coefficients, vin, slope):
    """vs = u + e(u, dv/dt), with u = vin + delay dv/dt the input when the top plates open"""
    opening = vin + coefficients["track_delay"] * slope
    return opening + tracking_error(coefficients, opening, slope)


def tracking_samples(paths, top_weight=0.0):
    """Level, slope and tracking error of the array's charge after each record's first 100 ns.

    TOP_WEIGHT is what the deck's charge leaves out for each volt across the
    summing nodes (see top_weight).
    """
    levels, slopes, errors = [], [], []
    for path in paths:
        table = np.loadtxt(path)
        if table.ndim != 2 or table.shape[1] < 6:
            raise deck.DeckError(f"{path}: expected columns time vin time charge time top")
        time, vin = table[:, 0], table[:, 1]
        charge = table[:, 3] + top_weight * table[:, 5]
        window = time >= time[0] + TRACKING_SETTLE
        if window.sum() < 200:
            raise deck.DeckError(f"{path}: {window.sum()} points after the array settles")
        slope = np.gradient(vin, time, edge_order=2)
        levels.append(vin[window])
        slopes.append(slope[window])
        errors.append((charge - vin)[window])
    return np.concatenate(levels), np.concatenate(slopes), np.concatenate(errors)


def tracking_fit(paths, top_weight=0.0):
    """Least-squares tracking error over the sine records of the tracking deck.

    The gates' on-resistance, and so the lag, moves with the input level.
    The second-order term of a level-dependent lag is not linear in the
    coefficients, so it is taken from the previous pass until the lag stops
    moving.
    """
    vin, slope, error = tracking_samples(paths, top_weight)
    names = [f"track_c{order}" for order in range(4)] + [f"track_tau{order or ''}" for order in LAG_ORDERS]
    basis = np.column_stack([vin**order for order in range(4)] + [-slope * vin**order for order in LAG_ORDERS])

    # columns scaled to one, since the slope is near 1e7 V/s
    scale = np.abs(basis).max(axis=0)
    second = np.zeros_like(vin)
    for _ in range(LAG_ITERATIONS):
        solution, *_ = np.linalg.lstsq(basis / scale, error - second, rcond=None)
        coefficients = dict(zip(names, map(float, solution / scale)))
        tau, derivative = lag(coefficients, vin)
        previous, second = second, tau * derivative * slope**2
        if np.max(np.abs(second - previous)) < 1e-7:
            break
    else:
        raise deck.DeckError("the tracking fit's second-order lag did not converge")
    if not all(math.isfinite(value) for value in coefficients.values()):
        raise deck.DeckError("the tracking fit is not finite")
    rms = float(np.sqrt(np.mean((tracking_error(coefficients, vin, slope) - error) ** 2)))
    return coefficients, rms


RAMPS = ("rise", "fall")
DELAY_FIGURES = [
    f"delay_{ramp}_{name}" for ramp in RAMPS for name in ("level", "slope", "held", "held_later", "top", "top_later")
]
# the decks weigh the summing nodes with 43.3 of the 32 sampling units
TOP_UNITS = 43.3
DELAY_ITERATIONS = 20
DELAY_LIMIT = 1e-9


def top_weight(ramps):
    """Charge for each volt across the summing nodes that the decks' weight leaves out, over the sampling units.

    The decks' weight for the summing nodes is an estimate. Once the top
    plates float their charge is fixed, so the charge that the delay deck
    reads moves between its two readings only by this error times the
    summing nodes' swing.
    """
    moved = np.array([ramps[f"delay_{ramp}_held_later"] - ramps[f"delay_{ramp}_held"] for ramp in RAMPS])
    swing = np.array([ramps[f"delay_{ramp}_top_later"] - ramps[f"delay_{ramp}_top"] for ramp in RAMPS])
    if not np.min(np.abs(swing)) > 1e-4:
        raise deck.DeckError(f"model_delay: the summing nodes moved {np.min(np.abs(swing)) * 1e3:.4f} mV once the plates floated")
    return float(-np.sum(moved * swing) / np.sum(swing**2))


def delay_fit(ramps, coefficients, weight=0.0):
    """Delay from the sh1 edge to the top plates opening, from a rising and a falling ramp.

    The charge that each ramp leaves on the floating top plates is compared
    with the continuous fit at the ramp's level and slope. The two ramps
    cross the same level at the edge, so the charge injected as the plates
    open drops out of their difference.
    """
    def held(ramp):
        return ramps[f"delay_{ramp}_held"] + weight * ramps[f"delay_{ramp}_top"]

    def model(ramp, delay):
        level, slope = ramps[f"delay_{ramp}_level"], ramps[f"delay_{ramp}_slope"]
        return sampled(dict(coefficients, track_delay=delay), level, slope)

    span = ramps["delay_rise_slope"] - ramps["delay_fall_slope"]
    if not span > 1e6:
        raise deck.DeckError(
            f"model_delay: the ramps' slopes {ramps['delay_rise_slope']:.4g} and {ramps['delay_fall_slope']:.4g} V/s do not differ"
        )
    delay = 0.0
    for _ in range(DELAY_ITERATIONS):
        miss = (held("rise") - held("fall")) - (model("rise", delay) - model("fall", delay))
        delay += miss / span
        if abs(miss) < 1e-8:
            break
    else:
        raise deck.DeckError("model_delay: the sampling delay did not converge")
    if not abs(delay) < DELAY_LIMIT:
        raise deck.DeckError(f"model_delay: a sampling delay of {delay * 1e9:.3f} ns lies beyond the charge's first reading")
    return delay


def array_fit(capacitances):
    """DAC weights, comp1 attenuation and feedback factor of the stage-1 array.

    Each plate's own-side capacitance is taken less its coupling to the twin
    plate of the other side, which moves the other way. The residue is
    C_S / Cf (vin - vdac) with vdac = -0.8 V plus the weight of each set bit,
    2 x 0.8 V x C_bit / C_S, where C_S holds the five bits and the termination.
    """
    results = {}
    for side in ("p", "n"):
        def plate(name):
            return capacitances[f"plate_{side}{name}"] - capacitances[f"plate_cross_{side}{name}"]

        bits = [plate(weight) for weight in ("16", "8", "4", "2", "1")]
        sampling = sum(bits) + plate("t")
        feedback = capacitances[f"feedback_{side}"] - capacitances[f"feedback_cross_{side}"]
        node = capacitances[f"total_{side}"] + capacitances[f"top_cross_{side}"] + SUMMING_NODE_DEVICES_F * 1e15
        results[side] = {
            **{f"dac1_bit{4 - index}": 2 * REFERENCE * bit / sampling for index, bit in enumerate(bits)},
            "dac1_half": 2 * REFERENCE * plate("h") / sampling,
            "attenuation1": sampling / node,
            "beta": feedback / node,
        }
    return {name: (results["p"][name] + results["n"][name]) / 2 for name in results["p"]}


# stage-1 code and input of the residue deck's further levels, at their step's centre
RESIDUE_LEVELS = ((2, -0.675), (9, -0.325), (23, 0.375), (30, 0.725))
RESIDUE_FIGURES = ["residue_end", "residue_settled", "residue_zero"] + [
    f"residue_level_{index}" for index in range(1, len(RESIDUE_LEVELS) + 1)
]

ARRAY_FIGURES = [
    f"{kind}_{side}{plate}"
    for side in ("p", "n")
    for kind in ("plate", "plate_cross")
    for plate in ("16", "8", "4", "2", "1", "t", "h")
] + [f"{kind}_{side}" for side in ("p", "n") for kind in ("total", "feedback", "feedback_cross", "top_cross")]


def residue_fit(residue, tracking, weights):
    """Residue gain, offset and settling error from the residue deck's three figures.

    The deck samples through the input gates, so the tracking error at each
    of its inputs is taken out before the model adds it back at sampling.
    Both inputs sit on d1 = 16 with the half unit flipped.
    """
    sampled_high = 0.075 + tracking_error(tracking, 0.075, 0.0)
    sampled_low = 0.025 + tracking_error(tracking, 0.025, 0.0)
    level = -REFERENCE + weights["dac1_bit4"] + weights["dac1_half"]
    gain = (residue["residue_settled"] - residue["residue_zero"]) / (sampled_high - sampled_low)
    offset = residue["residue_zero"] - gain * (sampled_low - level)
    settle = (residue["residue_settled"] - residue["residue_end"]) / residue["residue_settled"]
    return {"res_gain": gain, "res_offset": offset, "settle_error": settle}


def dac_level(weights, code):
    level = -REFERENCE + weights["dac1_half"]
    for bit in range(5):
        if code >> bit & 1:
            level += weights[f"dac1_bit{bit}"]
    return level


def sampling_fit(residue, tracking, weights):
    """Static sampling error that the tracking deck cannot see, as a cubic in the input.

    The tracking deck never opens the top-plate switch, so an error made at
    the sampling edge shows only in the residue. The residue deck's levels
    across the range give it, against the zero point where the offset is fitted.
    """
    amplifier = residue_fit(residue, tracking, weights)
    gain = (1 - amplifier["settle_error"]) * amplifier["res_gain"]
    levels = [(16, 0.025, residue["residue_zero"])]
    levels += [(code, vin, residue[f"residue_level_{index}"]) for index, (code, vin) in enumerate(RESIDUE_LEVELS, 1)]
    inputs, errors = [], []
    for code, vin, value in levels:
        sampled = (value - amplifier["res_offset"]) / gain + dac_level(weights, code)
        inputs.append(vin)
        errors.append(sampled - vin - tracking_error(tracking, vin, 0.0))
    polynomial = np.polyfit(inputs, errors, 3)[::-1]
    return {f"track_c{order}": float(value) for order, value in enumerate(polynomial)}


# stage-2 dither groups on dac2's P side, by bottom plate, and their size in
# stage-2 steps when the group is that many units: a unit moves 0.4 V one-sided
# where a step moves 0.8 V on both sides
DITHER_GROUPS = {"dac2_dither2": "bpd2", "dac2_dither1": "bpd1", "dac2_dither0": "bpd0"}
STAGE2_UNIT_PLATE = "bp1"
UNITS_PER_STEP = 4
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def subcircuit(text, name):
    """Instance lines of one subcircuit in a netlist, continuations joined and comments dropped."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        fields = line.split()
        if not fields or line.lstrip().startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside, found = True, True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif inside:
            lines.append(line.strip())
    if not found:
        raise deck.DeckError(f"no subcircuit {name} in the netlist")
    return lines


def mim_plates(lines, top, edge):
    """Capacitance of each bottom plate's MIM on one top plate, in um2 with the kit's edge term.

    The kit draws a MIM as ca (w + dw) (l + dw), so the groups' ratios need
    the area with the edge term dw (um) and not the drawn area.
    """
    plates = {}
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        names = [field for field in fields[1:] if "=" not in field]
        if not names or names[-1] != MIM_MODEL:
            continue
        if len(names) != 3:
            raise deck.DeckError(f"MIM line '{line}' has {len(names) - 1} nodes")
        if names[0] != top:
            continue
        try:
            width, length, count = (float(values.get(key, default)) for key, default in (("w", None), ("l", None), ("m", 1)))
        except (TypeError, ValueError):
            raise deck.DeckError(f"MIM line '{line}' has no plain w, l and m") from None
        if not (width > 0 and length > 0 and count > 0):
            raise deck.DeckError(f"MIM line '{line}' has a size that is not positive")
        plates[names[1]] = plates.get(names[1], 0.0) + count * (width + edge) * (length + edge)
    return plates


def stage1_dither(text):
    """Weight of the stage-1 dither at the converter input for p = +1, from the array deck."""
    dither = deck.figures(text, ["dac1_dither"], "model_array")["dac1_dither"]
    if not dither > 0:
        raise deck.DeckError(f"model_array: dac1_dither {dither} V must be positive, since p = +1 raises the residue")
    return dither


def dither_fit(netlist, edge, step):
    """Stage-2 dither of each group at the stage-2 input, from dac2's capacitors by count and area."""
    plates = mim_plates(subcircuit(netlist, "dac2"), "topp", edge)
    missing = [plate for plate in [STAGE2_UNIT_PLATE, *DITHER_GROUPS.values()] if plate not in plates]
    if missing:
        raise deck.DeckError(f"dac2 has no MIM from topp to {', '.join(missing)}")
    unit = plates[STAGE2_UNIT_PLATE]
    return {name: step * plates[plate] / (UNITS_PER_STEP * unit) for name, plate in DITHER_GROUPS.items()}


def _run(name, body, folder, root):
    path = deck.write(name, body, folder, root)
    return deck.run(path, folder, root)


def fit(folder, root, noise=True):
    """Fitted model parameters at signoff's corner, with the deck behind each."""
    folder = Path(folder)
    jobs = {
        "array": "benches/model_array.sp",
        "tracking": "benches/model_tracking.sp",
        "delay": "benches/model_delay.sp",
        "residue": "benches/model_residue.sp",
        "comp_offset": "benches/comp_offset.sp",
        "mim_edge": "model/mim_edge.sp",
    }
    if noise:
        jobs["noise_stages"] = "benches/model_noise_stages.sp"
        jobs["noise_comp"] = "benches/model_noise_comp.sp"

    # one after another, each in a folder of its own
    # ngspice goes on when wrdata fails, so no record of an earlier run may stay
    results = {}
    for name, body in jobs.items():
        place = folder / name
        place.mkdir(exist_ok=True)
        for record in TRACKING_FILES:
            (place / record).unlink(missing_ok=True)
        results[name] = (place, _run(name, body, place, root))

    figures = []

    def add(name, value, unit, source):
        if not math.isfinite(value):
            raise deck.DeckError(f"{source}: fitted {name} is not finite")
        figures.append(Figure(name, value, unit, source))

    # stage-1 array
    place, text = results["array"]
    array = array_fit(deck.figures(text, ARRAY_FIGURES, "model_array"))
    for name, value in array.items():
        add(name, value, "V" if name.startswith("dac1") else "V/V", "model_array")
    add("dac1_dither", stage1_dither(text), "V", "model_array")

    # stage-2 dither groups
    place, text = results["mim_edge"]
    edge = deck.figures(text, ["mim_dw"], "mim_edge")["mim_dw"] * 1e6
    netlist = Path(deck.environment("SIGNOFF_NETLIST")).read_text()
    for name, value in dither_fit(netlist, edge, NOMINAL["dac2_step"]).items():
        add(name, value, "V", "dac2 netlist+mim_edge")

    # sampling switch
    place, text = results["delay"]
    ramps = deck.figures(text, DELAY_FIGURES, "model_delay")
    weight = top_weight(ramps)
    add("top_units", TOP_UNITS - 32 * weight, "", "model_delay")
    place, text = results["tracking"]
    deck.figures(text, ["tracking_points"], "model_tracking")
    tracking, rms = tracking_fit([place / name for name in TRACKING_FILES], weight)
    units = {"track_c0": "V", "track_c1": "V/V", "track_c2": "1/V", "track_c3": "1/V2", "track_tau": "s"}
    for name, value in tracking.items():
        if name.startswith("track_tau"):
            add(name, value, units.get(name, f"s/V{name.removeprefix('track_tau')}"), "model_tracking")
    add("track_fit_rms", rms, "V", "model_tracking")
    add("track_delay", delay_fit(ramps, tracking, weight), "s", "model_delay+model_tracking")

    # residue amplifier, after the sampling error that only the residue shows
    place, text = results["residue"]
    residue = deck.figures(text, RESIDUE_FIGURES, "model_residue")
    sampling = sampling_fit(residue, tracking, array)
    for name, value in sampling.items():
        add(name.replace("track", "sample"), value, units[name], "model_residue")
        tracking[name] += value
        add(name, tracking[name], units[name], "model_tracking+model_residue")
    for name, value in residue_fit(residue, tracking, array).items():
        add(name, value, "V" if name == "res_offset" else "V/V" if name == "res_gain" else "", "model_residue")

    # comparators: one cell in both stages, its offset at its own inputs
    place, text = results["comp_offset"]
    comparator = deck.figures(text, ["offset_mv"], "comp_offset")["offset_mv"] * 1e-3
    add("comp1_offset", comparator / array["attenuation1"], "V", "comp_offset")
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
        if figure.name not in REPORTED_ONLY:
            values[figure.name] = figure.value
    for name in ("ktc_noise", "res_noise", "comp1_noise", "comp2_noise", "ktc2_noise"):
        if quiet or name not in values:
            values[name] = 0.0
    return values


def write_parameters(values, path):
    for name, value in values.items():
        if not math.isfinite(value):
            raise deck.DeckError(f"model parameter {name} is {value}")
    lines = [f"{name} {value:.9e}" for name, value in sorted(values.items())]
    Path(path).write_text("\n".join(lines) + "\n")
