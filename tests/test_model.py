import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dorsap import deck, fit, model
from dorsap.spectrum import spectrum

ROOT = Path(__file__).parent.parent
LSB = 1.6 / 1024


@pytest.fixture(scope="module")
def binary():
    # built here when missing, since make test runs pytest first; a failed build fails the tests
    result = subprocess.run(["make", "-s", "model-binary"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (ROOT / model.BINARY).is_file()
    return ROOT / model.BINARY


def ideal(**given):
    values = {
        "tclk": 10e-9,
        "track_c0": 0.0,
        "track_c1": 0.0,
        "track_c2": 0.0,
        "track_c3": 0.0,
        "track_tau": 0.0,
        "track_tau2": 0.0,
        "track_tau4": 0.0,
        "track_tau6": 0.0,
        "track_tau8": 0.0,
        "track_delay": 0.0,
        "ktc_noise": 0.0,
        "dac1_bit4": 0.8,
        "dac1_bit3": 0.4,
        "dac1_bit2": 0.2,
        "dac1_bit1": 0.1,
        "dac1_bit0": 0.05,
        "dac1_half": 0.025,
        "comp1_offset": 0.0,
        "comp1_noise": 0.0,
        "res_gain": 8.0,
        "settle_error": 0.0,
        "res_offset": 0.0,
        "ota_offset": 0.0,
        "beta": 0.092,
        "res_noise": 0.0,
        "ktc2_noise": 0.0,
        "comp2_offset": 0.0,
        "comp2_noise": 0.0,
        "dac2_step": 0.0125,
    }
    values.update(given)
    return values


def expected(values, vin, slope=0.0):
    """Code and residue from the conversion equations, with the model's own tracking error."""
    sampled = fit.sampled(values, vin, slope)
    weights = [values[f"dac1_bit{bit}"] for bit in (4, 3, 2, 1, 0)]
    level, coarse = -0.8, 0
    for position, weight in enumerate(weights):
        if level + weight <= sampled:
            level += weight
            coarse |= 1 << (4 - position)
    level += values["dac1_half"]
    residue = (1 - values["settle_error"]) * values["res_gain"] * (sampled - level) + values["res_offset"]
    fine = min(max(math.floor((residue + 0.4) / 0.0125), 0), 63)
    return min(max(32 * coarse + fine - 16, 0), 1023), residue


# inputs away from code centres and stage-1 thresholds
INPUTS = [-0.6123, -0.30071, -0.0317, 0.00911, 0.2577, 0.46333, 0.7021]


def test_model_follows_the_conversion_equations(binary, tmp_path):
    values = ideal(res_gain=7.95, res_offset=1.1e-3, settle_error=4e-4)
    outputs = model.convert(values, INPUTS, [0.0] * len(INPUTS), tmp_path, ROOT, "dc")
    for vin, (code, overrange, residue) in zip(INPUTS, outputs):
        want_code, want_residue = expected(values, vin)
        assert residue == pytest.approx(want_residue, abs=1e-9)
        assert code == want_code
        assert overrange == 0
        assert code == pytest.approx((vin + 0.8) / LSB, abs=1.5)


def test_model_uses_the_weight_of_each_bit(binary, tmp_path):
    values = ideal(dac1_bit4=0.81, dac1_bit2=0.195, dac1_half=0.0245)
    outputs = model.convert(values, INPUTS, [0.0] * len(INPUTS), tmp_path, ROOT, "weights")
    for vin, (code, _, residue) in zip(INPUTS, outputs):
        want_code, want_residue = expected(values, vin)
        assert residue == pytest.approx(want_residue, abs=1e-9)
        assert code == want_code


def test_model_lags_a_slope(binary, tmp_path):
    values = ideal(track_tau=1.8e-9, track_tau2=-6e-9, track_tau4=8e-9, track_c1=-1e-3)
    vins, slopes = [0.1234, -0.4321], [1.2e7, -0.9e7]
    outputs = model.convert(values, vins, slopes, tmp_path, ROOT, "slope")
    for vin, slope, (code, _, residue) in zip(vins, slopes, outputs):
        want_code, want_residue = expected(values, vin, slope)
        assert residue == pytest.approx(want_residue, abs=1e-9)
        assert code == want_code
    # a 12 V/us slope through 1.8 ns moves the sampled input by about 14 LSB
    still = model.convert(values, vins[:1], [0.0], tmp_path, ROOT, "still")
    assert outputs[0][0] - still[0][0] == pytest.approx(-1.2e7 * 1.8e-9 / LSB, abs=2)


def test_model_samples_when_the_plates_open(binary, tmp_path):
    values = ideal(track_tau=0.6e-9, track_tau2=2e-9, track_delay=0.25e-9)
    vins, slopes = [0.3111, -0.0517], [1.1e7, -1.2e7]
    outputs = model.convert(values, vins, slopes, tmp_path, ROOT, "delay")
    for vin, slope, (code, _, residue) in zip(vins, slopes, outputs):
        want_code, want_residue = expected(values, vin, slope)
        assert residue == pytest.approx(want_residue, abs=1e-9)
        assert code == want_code
    # a delay as long as the lag leaves the sample on the input at its edge
    values = ideal(track_tau=0.6e-9, track_delay=0.6e-9)
    outputs = model.convert(values, vins, slopes, tmp_path, ROOT, "cancel")
    for vin, (_, _, residue) in zip(vins, outputs):
        assert residue == pytest.approx(expected(ideal(), vin)[1], abs=1e-9)


def test_model_refuses_a_nan_parameter(binary, tmp_path):
    with pytest.raises(deck.DeckError, match="track_tau"):
        model.convert(ideal(track_tau=math.nan), [0.1], [0.0], tmp_path, ROOT, "nan")


def test_model_sine_near_nyquist_is_clean_when_ideal(binary, tmp_path):
    vins, slopes = model.sine(cycles=model.NYQUIST_CYCLES)
    codes = [code for code, _, _ in model.convert(ideal(), vins, slopes, tmp_path, ROOT, "nyquist")]
    assert spectrum(codes, cycles=model.NYQUIST_CYCLES).sndr_db > 60.5


@pytest.mark.parametrize(
    "text, message",
    [
        ("0 512 0\n", "line 1"),
        ("0 512 0 nan\n", "out of range"),
        ("1 512 0 0.1\n", "line 1"),
        ("0 1024 0 0.1\n", "out of range"),
        ("0 512 0 x\n", "line 1"),
        ("", "0 codes for 1 inputs"),
    ],
)
def test_read_codes_refuses_bad_lines(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_codes(text, 1, "case")


def test_read_codes_reads_the_residue():
    assert model.read_codes("0 512 0 1.5e-1\n1 3 1 -4e-1\n", 2, "case") == [(512, 0, 0.15), (3, 1, -0.4)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_is_the_lowest_in_either_order(order):
    cases = dict(list({"offsets_pp": 61.2, "offsets_mm": 55.4, "offsets_pm": 60.0}.items())[::order])
    assert model.worst(cases) == ("offsets_mm", 55.4)


def test_worst_case_refuses_nan_and_nothing():
    with pytest.raises(model.ModelError):
        model.worst({"offsets_pp": math.nan, "offsets_mm": 55.0})
    with pytest.raises(model.ModelError):
        model.worst({})


def test_offset_cases_cover_both_signs():
    cases = model.offset_cases(ideal(comp1_offset=1e-3, beta=0.09), attenuation1=0.75)
    comp1 = sorted(case["comp1_offset"] for case in cases.values())
    ota = sorted(case["ota_offset"] for case in cases.values())
    assert comp1 == pytest.approx([1e-3 - 14e-3] * 2 + [1e-3 + 14e-3] * 2)
    assert ota == pytest.approx([-7e-3 * 8 * 0.09] * 2 + [7e-3 * 8 * 0.09] * 2)


def test_sine_slope_is_the_derivative():
    vins, slopes = model.sine(cycles=1999)
    step = 1 / model.RATE
    assert np.max(np.abs(slopes)) == pytest.approx(model.AMPLITUDE * 2 * math.pi * 1999 / 4096 * model.RATE)
    assert slopes[0] * step > 0 and vins[1] > vins[0]
