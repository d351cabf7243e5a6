import math

import numpy as np
import pytest

from dorsap import deck, fit, frontend
from dorsap.linearity import LSB

# a lag that grows towards the ends of the range, as the transmission gates give
TRUE = {
    "track_c0": 1e-5,
    "track_c1": -1e-4,
    "track_c2": 2e-4,
    "track_c3": 1e-4,
    "track_tau": 1.2e-9,
    "track_tau2": 0.8e-9,
    "track_tau4": 0.5e-9,
    "track_tau6": 0.0,
    "track_tau8": 0.0,
    "track_delay": 0.15e-9,
}


def attenuation(sampled):
    # the array's top plates after the code: nonlinear, falling
    return -0.72 * sampled - 0.03 * sampled**3 + 0.001


def record(conversions, coefficients=TRUE, extra=None):
    """Time, input, plates and top plates of an ideal run, with EXTRA volts on chosen sine samples."""
    extra = extra or {}
    time = np.arange(0.0, conversions[-1].start + frontend.CONVERSION, 0.1e-9)
    index = np.clip(((time + 10 * frontend.CLOCK) // frontend.CONVERSION).astype(int), 0, len(conversions) - 1)
    vin = np.empty_like(time)
    plates = np.empty_like(time)
    top = np.empty_like(time)
    sines = [position for position, conversion in enumerate(conversions) if conversion.sine]
    for position, conversion in enumerate(conversions):
        window = index == position
        level = conversion.vin(time[window])
        slope = conversion.slope(time[window])
        vin[window] = level
        plates[window] = fit.sampled(coefficients, level, slope)
        edge = conversion.sampling
        sampled = float(fit.sampled(coefficients, conversion.vin(edge), conversion.slope(edge)))
        if conversion.sine:
            sampled += extra.get(sines.index(position), 0.0)
        top[window] = attenuation(sampled)
    return time, vin, plates, top


def run(extra=None, model=TRUE, truth=TRUE):
    conversions = frontend.schedule(frontend.predicted_levels(model))
    return frontend.analyse(conversions, *record(conversions, truth, extra), model)


def test_schedule_puts_each_sine_at_its_phase():
    conversions = frontend.schedule([0.0] * 8)
    sines = [conversion for conversion in conversions if conversion.sine]
    assert len(conversions) == 17 and len(sines) == 8
    for conversion, degrees in zip(sines, frontend.PHASES_DEG):
        angle = math.radians(degrees)
        assert conversion.vin(conversion.sampling) == pytest.approx(0.8 * math.sin(angle), abs=1e-9)
        assert conversion.slope(conversion.sampling) == pytest.approx(
            0.8 * 2 * math.pi * frontend.SINE_FREQUENCY * math.cos(angle), rel=1e-9, abs=1e-3
        )


def test_predicted_levels_follow_the_model():
    levels = frontend.predicted_levels(TRUE)
    slope = 0.8 * 2 * math.pi * frontend.SINE_FREQUENCY
    # at the zero crossings the input has moved on by the delay when the plates open
    opening = 0.15e-9 * slope
    lag = 1.2e-9 + 0.8e-9 * opening**2 + 0.5e-9 * opening**4
    assert levels[0] == pytest.approx(opening + 1e-5 - 1e-4 * opening - lag * slope, abs=1e-5)
    assert levels[4] == pytest.approx(-opening + 1e-5 + 1e-4 * opening + lag * slope, abs=1e-5)
    assert levels[2] == pytest.approx(0.8 + 1e-5 - 0.8e-4 + 1.28e-4 + 0.512e-4, abs=1e-5)


def test_right_model_agrees():
    result = run()
    assert result.error_lsb < 0.01
    assert len(result.phases) == 8


def test_model_without_slope_terms_fails():
    result = run(model=frontend.without_slope(TRUE))
    slope = 0.8 * 2 * math.pi * frontend.SINE_FREQUENCY
    assert result.error_lsb == pytest.approx((1.2e-9 - 0.15e-9) * slope / LSB, rel=0.02)
    assert result.error_lsb > 5


def test_model_without_its_delay_misses_by_the_delay():
    result = run(model=dict(TRUE, track_delay=0.0))
    lag, remainder = result.delay()
    assert lag == pytest.approx(-0.15e-9, rel=0.03)
    assert remainder < 0.05


def test_known_error_on_one_phase():
    result = run(extra={3: 1.5 * LSB})
    assert result.error_lsb == pytest.approx(1.5, abs=0.01)
    assert result.phases[3].difference_lsb == pytest.approx(1.5, abs=0.01)
    assert abs(result.phases[2].difference_lsb) < 0.01


@pytest.mark.parametrize("first, second, worst", [(0.4, -0.9, 0.9), (-0.9, 0.4, 0.9), (0.9, -0.4, 0.9), (-0.4, 0.9, 0.9)])
def test_worst_phase_in_either_order(first, second, worst):
    result = run(extra={1: first * LSB, 6: second * LSB})
    assert result.error_lsb == pytest.approx(worst, abs=0.01)


def test_lag_of_the_sign_that_the_model_misses():
    # a real lag longer than the model's shows as the sampled value falling behind
    slower = dict(TRUE, track_tau=TRUE["track_tau"] + 0.2e-9)
    result = run(truth=slower)
    lag, remainder = result.delay()
    assert lag == pytest.approx(0.2e-9, rel=0.02)
    assert remainder < 0.02
    assert result.phases[0].difference_lsb < -1


def test_nan_coefficient_fails():
    with pytest.raises(frontend.FrontendError, match="track_tau2"):
        run(model=dict(TRUE, track_tau2=float("nan")))


def test_missing_coefficient_fails():
    model = dict(TRUE)
    del model["track_tau4"]
    with pytest.raises(KeyError):
        run(model=model)


def test_short_record_fails():
    conversions = frontend.schedule(frontend.predicted_levels(TRUE))
    time, vin, plates, top = record(conversions)
    keep = time < conversions[-1].start
    with pytest.raises(frontend.FrontendError, match="cover"):
        frontend.analyse(conversions, time[keep], vin[keep], plates[keep], top[keep], TRUE)


def test_wrong_input_fails():
    conversions = frontend.schedule(frontend.predicted_levels(TRUE))
    time, vin, plates, top = record(conversions)
    with pytest.raises(frontend.FrontendError, match="input"):
        frontend.analyse(conversions, time, -vin, plates, top, TRUE)


def test_load_refuses_nan_and_garbled(tmp_path):
    path = tmp_path / "frontend.dat"
    table = np.column_stack([np.arange(4.0), np.zeros(4), np.arange(4.0), np.zeros(4), np.arange(4.0), np.zeros(4)])
    np.savetxt(path, table)
    assert len(frontend.load(path)[0]) == 4
    table[2, 3] = np.nan
    np.savetxt(path, table)
    with pytest.raises(frontend.FrontendError, match="finite"):
        frontend.load(path)
    np.savetxt(path, table[:, :4])
    with pytest.raises(frontend.FrontendError, match="columns"):
        frontend.load(path)
    with pytest.raises(OSError):
        frontend.load(tmp_path / "missing.dat")


def test_body_puts_sources_ahead_of_control(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\nx1 a b c\n.control\ntran 1n 1u\n.endc\n.end\n")
    text = frontend.body(template, frontend.schedule([0.0] * 8))
    lines = text.splitlines()
    control = lines.index(".control")
    assert all(line.startswith(("v", ".csparam")) for line in lines[2:control])
    assert sum(line.startswith("vsh1 ") for line in lines) == 1
    template.write_text("title\n.end\n")
    with pytest.raises(frontend.FrontendError):
        frontend.body(template, frontend.schedule([0.0] * 8))


def test_logic_lines_follow_the_timing():
    lines = frontend.stimulus(frontend.schedule([0.0] * 8))
    trk1 = next(line for line in lines if line.startswith("vtrk1 "))
    sh1 = next(line for line in lines if line.startswith("vsh1 "))
    # hold first, tracking from c1 rise to c4 fall, top plates free from c4 rise
    assert trk1.split("pwl(")[1].startswith("0.0000n 0 10.0000n 0 10.1000n {dvdd} 45.0000n {dvdd} 45.1000n 0")
    assert sh1.split("pwl(")[1].startswith("0.0000n {dvdd} 40.0000n {dvdd} 40.1000n 0 210.0000n 0 210.1000n {dvdd}")
    assert frontend.sar_code(-0.8) == 0 and frontend.sar_code(0.8) == 31 and frontend.sar_code(0.001) == 16


def test_run_without_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert frontend.main([]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert frontend.main([]) == 1
