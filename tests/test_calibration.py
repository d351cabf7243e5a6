import math
import subprocess
import sys
from pathlib import Path

import pytest

from dorsap import build, calibration, model

from test_model import ideal

ROOT = Path(__file__).parent.parent
LSB = 1.6 / 1024


# the true scale

def test_true_scale_of_an_ideal_converter_is_one():
    assert calibration.true_scale(ideal()) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("error", [0.02, -0.02, 0.005])
def test_true_scale_undoes_a_gain_error(error):
    values = calibration.with_gain_error(ideal(), error)
    assert values["res_gain"] == pytest.approx(8 * (1 + error))
    assert calibration.true_scale(values) == pytest.approx(1 / (1 + error), rel=1e-12)


def test_true_scale_takes_the_settling_error_and_the_mean_step():
    values = ideal(settle_error=1e-3, dac1_bit4=0.81, dac1_bit0=0.049)
    step = (0.81 + 0.4 + 0.2 + 0.1 + 0.049) / 31
    assert calibration.true_scale(values) == pytest.approx(32 * 0.0125 / (8 * 0.999 * step), rel=1e-12)


def test_true_scale_refuses_nan():
    with pytest.raises(model.ModelError):
        calibration.true_scale(ideal(res_gain=math.nan))


def test_gain_error_changes_nothing_else():
    values = ideal(settle_error=2e-4)
    changed = calibration.with_gain_error(values, -0.02)
    assert {name for name in values if values[name] != changed[name]} == {"res_gain"}


@pytest.fixture(scope="module")
def binary():
    result = subprocess.run(["make", "-s", "model-binary"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / build.MODEL


@pytest.mark.parametrize("error", [0.02, -0.02])
def test_true_scale_makes_the_models_own_steps_seamless(binary, tmp_path, error):
    # each stage-1 threshold is crossed from 0.1 LSB below to 0.1 LSB above,
    # and the residue's jump is the step in stage-2 codes that g must scale to 32
    values = calibration.with_gain_error(ideal(dac1_bit4=0.806, dac1_bit2=0.197, dac1_bit0=0.0503), error)
    levels = [-0.8]
    for code in range(1, 32):
        levels.append(-0.8 + sum(values[f"dac1_bit{bit}"] for bit in range(5) if code >> bit & 1))
    vins = [vin for level in levels[1:] for vin in (level - 0.1 * LSB, level + 0.1 * LSB)]
    outputs = model.convert(values, vins, [0.0] * len(vins), tmp_path, ROOT, "steps", cal_en=False)
    gain = (1 - values["settle_error"]) * values["res_gain"]
    jumps = []
    for below, above in zip(outputs[::2], outputs[1::2]):
        jumps.append((below.residue - above.residue + gain * 0.2 * LSB) / values["dac2_step"])
    assert calibration.true_scale(values) * sum(jumps) / len(jumps) == pytest.approx(32, rel=1e-9)


# worst cases and noise

@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_either_order(order):
    results = dict(list({"dc_0.1_high": 0.03, "dc_0.4_low": 0.08, "dc_0.8_high": 0.05}.items())[::order])
    assert calibration.largest(results) == ("dc_0.4_low", 0.08)


def test_largest_refuses_nan_and_nothing():
    with pytest.raises(model.ModelError):
        calibration.largest({"sine_high": 0.02, "sine_low": math.nan})
    with pytest.raises(model.ModelError):
        calibration.largest({})


def test_noise_of_the_end_of_a_record():
    # mu r^2 / 4 for a small step
    figures = {"mu_shift": 20, "residue_rms": 0.5, "conversions": 2**21}
    assert calibration.dc_noise(figures) == pytest.approx(32 * 0.5 * 2**-10 / 2, rel=1e-5)


def test_noise_of_a_long_mean_tends_to_the_estimators_own():
    figures = {"mu_shift": 20, "residue_rms": 9.2, "conversions": 4 * 10**9}
    assert calibration.sine_noise(figures) == pytest.approx(32 * 9.2 / (2 * math.sqrt(10**9)), rel=1e-3)


def test_noise_of_a_short_mean_is_that_of_g_itself():
    # a window far shorter than the time constant averages nothing
    figures = {"mu_shift": 24, "residue_rms": 9.2, "conversions": 400}
    assert calibration.sine_noise(figures) == pytest.approx(calibration.dc_noise(figures), rel=1e-3)


# cases and their figures

def test_cases_cover_both_signs_three_dc_points_a_sine_and_a_burst():
    found = calibration.cases(calibration.RECORDS["ci"])
    assert sorted({case.gain_error for case in found}) == [-0.02, 0.02]
    for error in (0.02, -0.02):
        mine = [case for case in found if case.gain_error == error]
        levels = [float(case.stimulus["level"]) for case in mine if case.kind == "dc"]
        fractions = sorted(round((level + 0.8) / LSB - calibration.DC_CODE, 6) for level in levels)
        assert fractions == [0.1, 0.4, 0.8]
        assert [case.kind for case in mine].count("sine") == 1
        burst = next(case for case in mine if case.kind == "burst")
        assert float(burst.stimulus["burst_level"]) == pytest.approx(math.copysign(0.96, error))
        assert burst.stimulus["burst_start"] + burst.stimulus["burst_length"] == burst.stimulus["conversions"]


FIGURES = {"mu_shift": 20, "conversions": 2**21, "residue_rms": 0.6, "g_final": 0.985, "g_mean": 0.9775}


@pytest.mark.parametrize("kind, wanted", [("dc", 32 * 0.005), ("sine", 32 * 0.0025)])
def test_case_figure_is_the_distance_from_the_true_scale(kind, wanted):
    # the DC figure takes g at the end, the sine's the mean, on either side of 0.98
    case = calibration.Case("case", kind, 0.02, {"conversions": 2**21})
    value, noise, line = calibration.case_figures(case, FIGURES, 0.98)
    assert value == pytest.approx(wanted, rel=1e-9)
    assert noise > 0 and "LSB" in line


def test_burst_figure_counts_the_conversions_that_moved_g():
    case = calibration.Case("burst", "burst", -0.02, {"conversions": 10, "burst_length": 4, "burst_level": "-0.96"})
    figures = dict(FIGURES, burst_changes=3, burst_g_before=1.0, burst_g_after=1.0001, overranged=4)
    value, noise, line = calibration.case_figures(case, figures, 1.02)
    assert (value, noise) == (3, 0.0)
    assert "3 conversions moved g" in line


def test_unknown_record_is_refused(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), calibration.RECORD_VARIABLE: "half"}
    result = subprocess.run(
        [sys.executable, "-m", "dorsap.calibration"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60
    )
    assert result.returncode != 0
    assert "half" in result.stderr
