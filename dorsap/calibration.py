import argparse
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import build, deck, model

LSB = 1.6 / 1024
STEP_CODES = 32
FULL_SCALE = 0.8

GAIN_ERRORS = (0.02, -0.02)

# DC inputs at three points within code 592, the middle of stage-1 step 18,
# so that the residue which p multiplies in the update stays within a code
DC_CODE = 592
DC_FRACTIONS = (0.1, 0.4, 0.8)

# the overload holds the input at 1.2 times full scale, at the gain error's sign
BURST_SCALE = 1.2

# the record that CI runs and the one that make calibration runs
RECORD_VARIABLE = "DORSAP_CALIBRATION_RECORD"


@dataclass(frozen=True)
class Record:
    binary: str
    dc: int
    sine: int
    lead: int
    burst: int
    jobs: int


# CI runs one model at a time beside signoff's other benches; the full
# record runs two, since its cases take an hour of CPU
RECORDS = {
    "ci": Record(build.CALIBRATION, dc=2**21, sine=40_000_000, lead=2**19, burst=2**17, jobs=1),
    "full": Record(build.MODEL, dc=2**25, sine=64_000_000, lead=2**23, burst=2**17, jobs=2),
}


@dataclass(frozen=True)
class Case:
    name: str
    kind: str
    gain_error: float
    stimulus: dict


def cases(record):
    found = []
    for error in GAIN_ERRORS:
        side = "high" if error > 0 else "low"
        for fraction in DC_FRACTIONS:
            level = -FULL_SCALE + (DC_CODE + fraction) * LSB
            found.append(Case(f"dc_{fraction}_{side}", "dc", error, {"conversions": record.dc, "level": f"{level:.9e}"}))
        sine = {"amplitude": f"{model.AMPLITUDE:.9e}", "cycles": model.CYCLES, "points": model.POINTS}
        found.append(Case(f"sine_{side}", "sine", error, {"conversions": record.sine, **sine}))
        burst = {
            "conversions": record.lead + record.burst,
            **sine,
            "burst_start": record.lead,
            "burst_length": record.burst,
            "burst_level": f"{math.copysign(BURST_SCALE * FULL_SCALE, error):.9e}",
        }
        found.append(Case(f"burst_{side}", "burst", error, burst))
    return found


def with_gain_error(values, error):
    """The model's parameters with the residue gain scaled by 1 + ERROR."""
    changed = dict(values)
    changed["res_gain"] = values["res_gain"] * (1 + error)
    return changed


def true_scale(values):
    """g_true = 32 dac2_step / (G w), with G = (1 - settle_error) res_gain and w the mean stage-1 step.

    A stage-1 step w moves the residue by G w, which is G w / dac2_step
    stage-2 codes. Scaled by g_true it is 32 codes on average over the 31
    transitions, whose steps are the differences of the bits' weights.
    """
    gain = (1 - values["settle_error"]) * values["res_gain"]
    step = sum(values[f"dac1_bit{bit}"] for bit in range(5)) / 31
    scale = STEP_CODES * values["dac2_step"] / (gain * step)
    if not (math.isfinite(scale) and scale > 0):
        raise model.ModelError(f"the true scale {scale} is not a positive number")
    return scale


def largest(results):
    """Name and value of the largest of named figures."""
    if not results:
        raise model.ModelError("no case to pick the largest of")
    for name, value in results.items():
        if not math.isfinite(value):
            raise model.ModelError(f"case {name} gave {value}")
    name = max(results, key=lambda key: results[key])
    return name, results[name]


def spread(figures):
    """Variance of g about its settled value, and g's decay a conversion.

    The update moves g by mu p r, whose spread is the rms residue r, and the
    dither's 2 LSB pull g back by 2 mu a conversion.
    """
    mu = 2.0 ** -figures["mu_shift"]
    decay = 1 - 2 * mu
    return mu**2 * figures["residue_rms"] ** 2 / (1 - decay**2), decay


def dc_noise(figures):
    """Spread of g at the end of a record, in LSB."""
    variance, _ = spread(figures)
    return STEP_CODES * math.sqrt(variance)


def sine_noise(figures):
    """Spread of g's mean over the last quarter of a record, in LSB.

    g wanders as a first-order process, so the mean of N values has the
    variance of one times ((1 + a) / (1 - a) - 2 a (1 - a^N) / (N (1 - a)^2)) / N
    for the decay a. It tends to r / (2 sqrt(N)) once N is many time constants.
    """
    variance, decay = spread(figures)
    window = figures["conversions"] // 4
    remaining = math.exp(window * math.log(decay))
    ratio = (1 + decay) / (1 - decay) - 2 * decay * (1 - remaining) / (window * (1 - decay) ** 2)
    return STEP_CODES * math.sqrt(variance * ratio / window)


def case_figures(case, figures, scale):
    """The case's figure, its noise and the line that reports it."""
    if case.kind == "dc":
        error, noise = abs(figures["g_final"] - scale), dc_noise(figures)
        words = f"g at the end {figures['g_final']:.6f}"
    elif case.kind == "sine":
        error, noise = abs(figures["g_mean"] - scale), sine_noise(figures)
        words = f"mean g over the last quarter {figures['g_mean']:.6f}"
    else:
        changes = figures["burst_changes"]
        moved = abs(figures["burst_g_after"] - figures["burst_g_before"])
        line = (
            f"case {case.name} gain {case.gain_error:+.0%} g_true {scale:.6f} burst of "
            f"{case.stimulus['burst_length']} at {float(case.stimulus['burst_level']):+.3f} V: "
            f"{changes:.0f} conversions moved g, by {moved:.3e} in all; overranged {figures['overranged']:.0f}"
        )
        return changes, 0.0, line
    line = (
        f"case {case.name} gain {case.gain_error:+.0%} g_true {scale:.6f} {words} "
        f"error {error:.3e} ({STEP_CODES * error:.4f} LSB), noise {noise:.4f} LSB, residue rms {figures['residue_rms']:.3f} LSB"
    )
    return STEP_CODES * error, noise, line


def calibration_bench(folder, root, record):
    folder = Path(folder)
    figures, values = model.fitted(folder, root)
    lines = model.fitted_table(figures)

    def run(case):
        shifted = with_gain_error(values, case.gain_error)
        scale = true_scale(shifted)
        measured, _ = model.record(shifted, case.stimulus, folder, root, case.name, record.binary)
        return case, scale, measured

    results = {"dc": {}, "sine": {}, "burst": {}}
    noises = {"dc": {}, "sine": {}}
    table = ["name,kind,gain_error,g_true,figure,noise"]
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wall = time.monotonic()
    conversions = 0
    with ThreadPoolExecutor(max_workers=record.jobs) as pool:
        for case, scale, measured in pool.map(run, cases(record)):
            value, noise, line = case_figures(case, measured, scale)
            results[case.kind][case.name] = value
            if case.kind in noises:
                noises[case.kind][case.name] = noise
            table.append(f"{case.name},{case.kind},{case.gain_error},{scale:.9e},{value:.6e},{noise:.6e}")
            lines.append(line)
            conversions += case.stimulus["conversions"]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    (folder / "cases.csv").write_text("\n".join(table) + "\n")

    _, dc_error = largest(results["dc"])
    _, sine_error = largest(results["sine"])
    _, updates = largest(results["burst"])
    lines += [
        f"model runs: {conversions} conversions in {cpu:.0f} CPU s ({time.monotonic() - wall:.0f} s), "
        f"{conversions / cpu:.0f} conversions a CPU second",
        f"dc_error_lsb = {dc_error:.4f}",
        f"dc_noise_lsb = {largest(noises['dc'])[1]:.4f}",
        f"sine_error_lsb = {sine_error:.4f}",
        f"sine_noise_lsb = {largest(noises['sine'])[1]:.4f}",
        f"burst_updates = {updates:.0f}",
        f"model_cpu_s = {cpu:.1f}",
    ]
    return lines


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m dorsap.calibration").parse_args(argv)
    choice = os.environ.get(RECORD_VARIABLE, "ci")
    try:
        if choice not in RECORDS:
            raise ValueError(f"{RECORD_VARIABLE}={choice} is none of {', '.join(RECORDS)}")
        lines = [f"record {choice}"]
        lines += calibration_bench(deck.environment("SIGNOFF_DIR"), Path.cwd(), RECORDS[choice])
    except (deck.DeckError, model.ModelError, ValueError, OSError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
