import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import deck, fit
from .linearity import LSB


def without_slope(coefficients):
    return {name: 0.0 if name.startswith(("track_tau", "track_delay")) else value for name, value in coefficients.items()}


# 5 MS/s timing, one conversion per 20 clocks from its c0 rise
CLOCK = 10e-9
CONVERSION = 20 * CLOCK
EDGE = 100e-12
SINE_FREQUENCY = 1999 / 4096 * 5e6
AMPLITUDE = 0.8
PHASES_DEG = (0, 45, 90, 135, 180, 225, 270, 315)
WARMUP = 1
GAIN_DEGREE = 3

# the top plates are read just before c9 rise, with the msb test code held
# since c4 fall; the sar's own trials are left out
READ_TIME = 9 * CLOCK - 0.2e-9


class FrontendError(RuntimeError):
    pass


@dataclass(frozen=True)
class Conversion:
    start: float
    level: float
    amplitude: float
    phase: float
    sine: bool

    @property
    def sampling(self):
        # middle of the sh1 line's falling edge at c4 rise
        return self.start + 4 * CLOCK + EDGE / 2

    def vin(self, time):
        return self.level + self.amplitude * np.sin(2 * math.pi * SINE_FREQUENCY * time + self.phase)

    def slope(self, time):
        return self.amplitude * 2 * math.pi * SINE_FREQUENCY * np.cos(2 * math.pi * SINE_FREQUENCY * time + self.phase)


def schedule(levels, phases_deg=PHASES_DEG):
    """Warm-up, then one dc conversion for each sine phase, then the sine at those phases."""
    if len(levels) != len(phases_deg):
        raise FrontendError(f"{len(levels)} dc levels for {len(phases_deg)} phases")
    conversions = [Conversion(0.0, 0.0, 0.0, 0.0, False)]
    for level in levels:
        conversions.append(Conversion(len(conversions) * CONVERSION, level, 0.0, 0.0, False))
    for degrees in phases_deg:
        start = len(conversions) * CONVERSION
        edge = start + 4 * CLOCK + EDGE / 2
        phase = math.remainder(math.radians(degrees) - 2 * math.pi * SINE_FREQUENCY * edge, 2 * math.pi)
        conversions.append(Conversion(start, 0.0, AMPLITUDE, phase, True))
    return conversions


def predicted_levels(coefficients, phases_deg=PHASES_DEG):
    """The model's sampled value at each phase, where the dc conversions are placed."""
    levels = []
    for degrees in phases_deg:
        angle = math.radians(degrees)
        vin = AMPLITUDE * math.sin(angle)
        slope = AMPLITUDE * 2 * math.pi * SINE_FREQUENCY * math.cos(angle)
        levels.append(round(fit.sampled(coefficients, vin, slope), 5))
    return levels


def sar_code(vin):
    return min(31, max(0, math.floor((vin + 0.8) / 0.05)))


def _pwl(name, node, points):
    text = " ".join(f"{time * 1e9:.4f}n {value}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def _line(name, node, changes, initial):
    """A logic line from (time, level) changes, 100 ps edges, high at dvdd."""
    levels = ("0", "{dvdd}")
    points = [(0.0, levels[initial])]
    level = initial
    for time, new in changes:
        if new != level:
            points += [(time, levels[level]), (time + EDGE, levels[new])]
            level = new
    return _pwl(name, node, points)


def stimulus(conversions):
    """PWL sources for the logic lines and the input's steps."""
    sh1 = [(0.0, 1)]
    trk1 = []
    bits = {bit: [] for bit in range(5)}
    hb = []
    for position, conversion in enumerate(conversions):
        start = conversion.start
        if position:
            sh1.append((start + CLOCK, 1))
        sh1.append((start + 4 * CLOCK, 0))
        trk1 += [(start + CLOCK, 1), (start + 4.5 * CLOCK, 0)]
        code = sar_code(float(conversion.vin(conversion.sampling)))
        for bit in range(5):
            bits[bit] += [(start + CLOCK, 0), (start + 4.5 * CLOCK, int(bit == 4)), (start + 9.5 * CLOCK, (code >> bit) & 1)]
        hb += [(start + CLOCK, 0), (start + 9.5 * CLOCK, 1)]

    lines = [
        _line("vsh1", "sh1", sh1[1:], 1),
        _line("vtrk1", "trk1", trk1, 0),
        *(_line(f"vb{bit}", f"b{bit}", bits[bit], 0) for bit in range(4, -1, -1)),
        _line("vhb", "hb", hb, 0),
    ]

    # the input steps at c10, while every gate is open
    inputs = {"level": [], "amplitude": [], "phase": []}
    for position, conversion in enumerate(conversions):
        change = conversion.start - 10 * CLOCK if position else 0.0
        for name in inputs:
            value = getattr(conversion, name)
            if position:
                inputs[name] += [(change, inputs[name][-1][1]), (change + EDGE, f"{value:.9g}")]
            else:
                inputs[name].append((0.0, f"{value:.9g}"))
    lines += [_pwl(f"v{name}", name, points) for name, points in inputs.items()]
    stop = conversions[-1].start + 9 * CLOCK
    lines.append(f".csparam tstop = {stop:.6e}")
    return lines


def body(template, conversions):
    """The deck's text with the generated sources put in ahead of its control block."""
    lines = Path(template).read_text().splitlines()
    marks = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(marks) != 1:
        raise FrontendError(f"{template}: expected one .control line, found {len(marks)}")
    return "\n".join(lines[: marks[0]] + stimulus(conversions) + lines[marks[0] :]) + "\n"


def load(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 6:
        raise FrontendError(f"{path}: expected columns time vin time plates time top")
    if not np.all(np.isfinite(table)):
        raise FrontendError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise FrontendError(f"{path}: time does not rise")
    return time, table[:, 1], table[:, 3], table[:, 5]


@dataclass(frozen=True)
class Phase:
    phase_deg: float
    vin: float
    slope: float
    sampled: float
    predicted: float
    static: float
    top: float

    @property
    def difference_lsb(self):
        return (self.sampled - self.predicted) / LSB

    @property
    def static_lsb(self):
        return (self.sampled - self.static) / LSB


@dataclass(frozen=True)
class Result:
    phases: list
    step_lsb: float

    @property
    def error_lsb(self):
        return max(abs(phase.difference_lsb) for phase in self.phases)

    @property
    def static_error_lsb(self):
        return max(abs(phase.static_lsb) for phase in self.phases)

    def delay(self):
        """The constant lag that best explains the differences, and the largest difference it leaves."""
        slopes = np.array([phase.slope for phase in self.phases])
        differences = np.array([phase.sampled - phase.predicted for phase in self.phases])
        lag = float(-np.sum(differences * slopes) / np.sum(slopes**2))
        return lag, float(np.max(np.abs(differences + lag * slopes)) / LSB)


def analyse(conversions, time, vin, plates, top, coefficients):
    """Sampled inputs of the sine conversions against the model's vin + e(vin, slope)."""
    for name, value in coefficients.items():
        if not math.isfinite(value):
            raise FrontendError(f"fitted {name} is not finite")
    if time[0] > 0 or time[-1] < conversions[-1].start + READ_TIME:
        raise FrontendError("the record does not cover the last conversion")

    # the source is the deck's own, so a mismatch means the schedule is wrong
    for conversion in conversions:
        expected = float(conversion.vin(conversion.sampling))
        seen = float(np.interp(conversion.sampling, time, vin))
        if abs(seen - expected) > 1e-4:
            raise FrontendError(f"input at {conversion.sampling:.4e} s is {seen:.6f} V, expected {expected:.6f} V")

    # each sine conversion against the dc conversion placed at its predicted
    # value, so the top plates differ only by the model's error and the
    # array's nonlinear attenuation drops out; the local gain comes from a
    # cubic through every dc conversion
    calibration = [c for c in conversions[WARMUP:] if not c.sine]
    sines = [c for c in conversions if c.sine]
    if len(calibration) != len(sines) or len(sines) < 8:
        raise FrontendError(f"{len(calibration)} dc and {len(sines)} sine conversions, expected 8 or more of each")
    held = np.array([np.interp(c.sampling, time, plates) for c in calibration])
    read = np.array([np.interp(c.start + READ_TIME, time, top) for c in calibration])
    gain = np.polynomial.Polynomial.fit(read, held, GAIN_DEGREE).deriv()
    if np.any(gain(read) >= 0):
        raise FrontendError("the top plates do not fall as the sampled input rises")
    sine_read = np.array([np.interp(c.start + READ_TIME, time, top) for c in sines])
    sampled = held + (sine_read - read) * gain(read)
    step_lsb = np.abs(sampled - held) / LSB

    phases = []
    static = without_slope(coefficients)
    for conversion, value in zip(sines, sampled):
        level = float(conversion.vin(conversion.sampling))
        slope = float(conversion.slope(conversion.sampling))
        phase = math.degrees(2 * math.pi * SINE_FREQUENCY * conversion.sampling + conversion.phase) % 360
        phases.append(
            Phase(
                phase_deg=phase,
                vin=level,
                slope=slope,
                sampled=float(value),
                predicted=fit.sampled(coefficients, level, slope),
                static=fit.sampled(static, level, slope),
                top=float(np.interp(conversion.sampling, time, top)),
            )
        )
    return Result(phases, float(np.max(step_lsb)))


def report(result, coefficients):
    lines = [f"fit {name} {value:.6e}" for name, value in coefficients.items()]
    lines.append(
        f"{'phase':>6} {'vin (V)':>10} {'slope (V/us)':>12} {'top (mV)':>9} {'sampled (V)':>12}"
        f" {'model (V)':>12} {'diff (LSB)':>10} {'no slope (LSB)':>14}"
    )
    for phase in result.phases:
        lines.append(
            f"{phase.phase_deg:>6.1f} {phase.vin:>10.6f} {phase.slope * 1e-6:>12.3f} {phase.top * 1e3:>9.3f}"
            f" {phase.sampled:>12.6f} {phase.predicted:>12.6f} {phase.difference_lsb:>+10.3f} {phase.static_lsb:>+14.3f}"
        )
    lag, remainder = result.delay()
    lines += [
        f"largest step from a sine conversion to its dc twin {result.step_lsb:.3f} LSB",
        f"a further lag of {lag * 1e12:.1f} ps would leave {remainder:.3f} LSB",
        f"static_model_error_lsb = {result.static_error_lsb:.3f}",
        f"model_error_lsb = {result.error_lsb:.3f}",
    ]
    return lines


def _simulate(name, source, folder, root, parameters=None):
    place = Path(folder) / name
    place.mkdir(exist_ok=True)
    path = deck.write(name, source, place, root, parameters=parameters)
    return place, deck.run(path, place, root, timeout=900)


def fitted(folder, root):
    """The model's tracking error and sampling delay, from the fit's own two decks."""
    place = Path(folder) / "tracking"
    place.mkdir(exist_ok=True)
    for record in fit.TRACKING_FILES:
        (place / record).unlink(missing_ok=True)
    place, text = _simulate("delay", "benches/model_delay.sp", folder, root)
    ramps = deck.figures(text, fit.DELAY_FIGURES, "model_delay")
    weight = fit.top_weight(ramps)
    place, text = _simulate("tracking", "benches/model_tracking.sp", folder, root)
    deck.figures(text, ["tracking_points"], "model_tracking")
    coefficients, _ = fit.tracking_fit([place / name for name in fit.TRACKING_FILES], weight)
    coefficients["track_delay"] = fit.delay_fit(ramps, coefficients, weight)
    return coefficients


def bench(folder, root):
    coefficients = fitted(folder, root)

    conversions = schedule(predicted_levels(coefficients))
    source = Path(folder) / "frontend_body.sp"
    source.write_text(body(Path(root, "benches/frontend.sp"), conversions))
    place, text = _simulate("frontend", source, folder, root, {"fsine": f"{SINE_FREQUENCY:.9e}"})
    deck.figures(text, ["frontend_points"], "frontend")
    time, vin, plates, top = load(place / "frontend.dat")
    result = analyse(conversions, time, vin, plates, top, coefficients)
    return report(result, coefficients)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dorsap.frontend")
    parser.parse_args(argv)
    root = Path.cwd()
    try:
        lines = bench(deck.environment("SIGNOFF_DIR"), root)
    except (deck.DeckError, FrontendError, ValueError, OSError, KeyError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
