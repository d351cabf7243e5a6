import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dorsap import build, deck, fit, model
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
        "dac1_dither": 3.125e-3,
        "dac2_dither2": 6.25e-3,
        "dac2_dither1": 3.125e-3,
        "dac2_dither0": 1.5625e-3,
    }
    values.update(given)
    return values


def expected(values, vin, slope=0.0):
    """Code and residue from the conversion equations with both dithers off, with the model's own tracking error."""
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
    outputs = model.convert(values, INPUTS, [0.0] * len(INPUTS), tmp_path, ROOT, "dc", cal_en=False)
    for vin, (code, fine, overrange, residue, p, s) in zip(INPUTS, outputs):
        want_code, want_residue = expected(values, vin)
        assert residue == pytest.approx(want_residue, abs=1e-9)
        assert code == want_code
        assert fine == 8 * code + 4
        assert overrange == 0
        assert (p, s) == (0, 0)
        assert code == pytest.approx((vin + 0.8) / LSB, abs=1.5)


def test_model_uses_the_weight_of_each_bit(binary, tmp_path):
    values = ideal(dac1_bit4=0.81, dac1_bit2=0.195, dac1_half=0.0245)
    outputs = model.convert(values, INPUTS, [0.0] * len(INPUTS), tmp_path, ROOT, "weights", cal_en=False)
    for vin, (code, _, _, residue, _, _) in zip(INPUTS, outputs):
        want_code, want_residue = expected(values, vin)
        assert residue == pytest.approx(want_residue, abs=1e-9)
        assert code == want_code


def test_model_lags_a_slope(binary, tmp_path):
    values = ideal(track_tau=1.8e-9, track_tau2=-6e-9, track_tau4=8e-9, track_c1=-1e-3)
    vins, slopes = [0.1234, -0.4321], [1.2e7, -0.9e7]
    outputs = model.convert(values, vins, slopes, tmp_path, ROOT, "slope", cal_en=False)
    for vin, slope, (code, _, _, residue, _, _) in zip(vins, slopes, outputs):
        want_code, want_residue = expected(values, vin, slope)
        assert residue == pytest.approx(want_residue, abs=1e-9)
        assert code == want_code
    # a 12 V/us slope through 1.8 ns moves the sampled input by about 14 LSB
    still = model.convert(values, vins[:1], [0.0], tmp_path, ROOT, "still", cal_en=False)
    assert outputs[0][0] - still[0][0] == pytest.approx(-1.2e7 * 1.8e-9 / LSB, abs=2)


def test_model_samples_when_the_plates_open(binary, tmp_path):
    values = ideal(track_tau=0.6e-9, track_tau2=2e-9, track_delay=0.25e-9)
    vins, slopes = [0.3111, -0.0517], [1.1e7, -1.2e7]
    outputs = model.convert(values, vins, slopes, tmp_path, ROOT, "delay", cal_en=False)
    for vin, slope, (code, _, _, residue, _, _) in zip(vins, slopes, outputs):
        want_code, want_residue = expected(values, vin, slope)
        assert residue == pytest.approx(want_residue, abs=1e-9)
        assert code == want_code
    # a delay as long as the lag leaves the sample on the input at its edge
    values = ideal(track_tau=0.6e-9, track_delay=0.6e-9)
    outputs = model.convert(values, vins, slopes, tmp_path, ROOT, "cancel", cal_en=False)
    for vin, (_, _, _, residue, _, _) in zip(vins, outputs):
        assert residue == pytest.approx(expected(ideal(), vin)[1], abs=1e-9)


def test_model_refuses_a_nan_parameter(binary, tmp_path):
    with pytest.raises(deck.DeckError, match="track_tau"):
        model.convert(ideal(track_tau=math.nan), [0.1], [0.0], tmp_path, ROOT, "nan")


def test_model_sine_near_nyquist_is_clean_when_ideal(binary, tmp_path):
    vins, slopes = model.sine(cycles=model.NYQUIST_CYCLES)
    codes = [output.code for output in model.convert(ideal(), vins, slopes, tmp_path, ROOT, "nyquist", cal_en=False)]
    assert spectrum(codes, cycles=model.NYQUIST_CYCLES).sndr_db > 60.5


@pytest.mark.parametrize(
    "text, message",
    [
        ("0 512 4100 0 0.1 1\n", "line 1"),
        ("0 512 4100 0 nan 1 0\n", "out of range"),
        ("1 512 4100 0 0.1 1 0\n", "line 1"),
        ("0 1024 8196 0 0.1 1 0\n", "out of range"),
        ("0 512 4100 0 x 1 0\n", "line 1"),
        ("0 512 4100 0 0.1 2 0\n", "out of range"),
        ("0 512 4100 0 0.1 -1 8\n", "out of range"),
        ("0 512 4095 0 0.1 1 0\n", "out of range"),
        ("0 512 4100.5 0 0.1 1 0\n", "line 1"),
        ("", "0 codes for 1 inputs"),
    ],
)
def test_read_codes_refuses_bad_lines(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_codes(text, 1, "case")


def test_read_codes_reads_the_fine_code_residue_and_dither():
    outputs = model.read_codes("0 512 4099 0 1.5e-1 1 5\n1 3 24 1 -4e-1 -1 0\n", 2, "case")
    assert outputs == [(512, 4099, 0, 0.15, 1, 5), (3, 24, 1, -0.4, -1, 0)]
    assert outputs[0].p == 1 and outputs[1].s == 0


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


# both dithers, removed by the controller

def stage1_code(values, vin):
    """D1 of the model's own stage-1 search, as in expected."""
    sampled = fit.sampled(values, vin, 0.0)
    level, coarse = -0.8, 0
    for position, bit in enumerate((4, 3, 2, 1, 0)):
        if level + values[f"dac1_bit{bit}"] <= sampled:
            level += values[f"dac1_bit{bit}"]
            coarse |= 1 << (4 - position)
    return coarse


def dithered_value(values, vin, output):
    """The corrected value in LSB for a conversion with its p and s, at g = 1.

    D2 takes the residue with the groups' true size, and the correction
    removes s in eighths and 2 p, so the value is a whole number of eighths.
    """
    step = values["dac2_step"]
    shift = sum(values[f"dac2_dither{group}"] for group in range(3) if output.s >> group & 1)
    fine = min(max(math.floor((output.residue + 0.4 + shift) / step), 0), 63)
    return 32 * stage1_code(values, vin) + fine - 32 - output.s / 8 - 2 * output.p + 16


def dithered_codes(values, vin, output):
    """Codes that the correction may give for a conversion with its p and s, at g = 1.

    A value that lands on a code's edge may fall either way, since g has
    moved by about 1e-6 from 1.
    """
    total = dithered_value(values, vin, output) + 0.5
    codes = {math.floor(total)}
    if total == math.floor(total):
        codes.add(math.floor(total) - 1)
    return {min(max(code, 0), 1023) for code in codes}


def test_dithers_are_added_and_removed(binary, tmp_path):
    values = ideal(res_gain=7.95, res_offset=1.1e-3, settle_error=4e-4, dac2_dither0=0.134 * 0.0125)
    vins = INPUTS * 6
    outputs = model.convert(values, vins, [0.0] * len(vins), tmp_path, ROOT, "dither")
    gain = (1 - values["settle_error"]) * values["res_gain"]
    for vin, output in zip(vins, outputs):
        _, plain = expected(values, vin)
        assert output.p in (1, -1)
        assert output.residue == pytest.approx(plain + output.p * gain * values["dac1_dither"], abs=1e-9)
        assert output.code in dithered_codes(values, vin, output)
        assert output.fine == 8 * dithered_value(values, vin, output) + 4
    assert {output.p for output in outputs} == {1, -1}
    assert len({output.s for output in outputs}) >= 6


def test_dither_sign_shows_in_the_code(binary, tmp_path):
    # a dither that lowers the residue leaves every code 4 LSB from its own
    values = ideal(dac1_dither=-3.125e-3)
    vins = INPUTS * 2
    outputs = model.convert(values, vins, [0.0] * len(vins), tmp_path, ROOT, "sign")
    for vin, output in zip(vins, outputs):
        want = expected(ideal(), vin)[0]
        assert output.code - want in (-4 * output.p, -4 * output.p - 1, -4 * output.p + 1)


def test_calibration_off_holds_both_dithers(binary, tmp_path):
    outputs = model.convert(ideal(), INPUTS * 3, [0.0] * 21, tmp_path, ROOT, "off", cal_en=False)
    assert {(output.p, output.s) for output in outputs} == {(0, 0)}


# long records made by the model itself

SINE = {"amplitude": f"{model.AMPLITUDE:.9e}", "cycles": model.CYCLES, "points": model.POINTS}


@pytest.fixture(scope="module")
def calibration_binary(binary):
    assert (ROOT / build.CALIBRATION).is_file()
    return build.CALIBRATION


def test_record_reads_its_figures_and_trace(calibration_binary, tmp_path):
    stimulus = {"conversions": 20000, **SINE}
    figures, trace = model.record(ideal(), stimulus, tmp_path, ROOT, "sine", calibration_binary)
    assert figures["conversions"] == 20000
    assert figures["mu_shift"] == 20
    assert trace[0, 0] == 0 and trace[-1, 0] == 19999
    assert trace[-1, 1] == pytest.approx(figures["g_final"], rel=1e-12)
    # the residue of a -1 dBFS sine spreads evenly over a stage-1 step
    assert figures["residue_rms"] == pytest.approx(32 / math.sqrt(12), rel=0.05)


@pytest.mark.parametrize("level, moved", [(0.96, False), (-0.96, False), (0.1, True)])
def test_record_counts_the_updates_of_a_burst(calibration_binary, tmp_path, level, moved):
    stimulus = {"conversions": 12000, **SINE, "burst_start": 8000, "burst_length": 3000, "burst_level": level}
    figures, _ = model.record(ideal(res_gain=8.16), stimulus, tmp_path, ROOT, "burst", calibration_binary)
    if moved:
        assert figures["burst_changes"] > 2500
        assert figures["burst_g_after"] != figures["burst_g_before"]
    else:
        assert figures["burst_changes"] == 0
        assert figures["burst_g_after"] == figures["burst_g_before"]
        assert figures["overranged"] == 3000


def test_record_refuses_a_stimulus_it_cannot_make(calibration_binary, tmp_path):
    with pytest.raises(model.ModelError, match="exited"):
        model.record(ideal(), {"conversions": 100}, tmp_path, ROOT, "none", calibration_binary)
    with pytest.raises(model.ModelError, match="exited"):
        model.record(ideal(), {"conversions": 100, "level": 0.1, **SINE}, tmp_path, ROOT, "both", calibration_binary)


@pytest.mark.parametrize(
    "text, message",
    [
        ("0 1.0\n", "two or more"),
        ("0 1.0\n50 x\n", "not a number"),
        ("0 1.0\n50 nan\n", "not finite"),
        ("0 1.0\n60 1.0\n50 1.0\n", "does not run"),
        ("0 1.0\n40 1.0\n", "does not run"),
        ("0 1.0 2\n49 1.0 2\n", "two columns"),
    ],
)
def test_read_trace_refuses_bad_traces(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_trace(text, 50, "case")
