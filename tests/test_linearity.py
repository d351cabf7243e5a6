import math

import pytest

from dorsap.linearity import LSB, fine_value, fit_line, ideal_code, linearity, overrange, residue_code

STEPS = [1, 6, 11, 12, 19, 20, 25, 30]
POSITIONS = [0.5, 24.5, 8.5, 16.5, 31.5, 4.5, 20.5, 12.5]
VINS = [-0.8 + step * 0.05 + position * LSB for step, position in zip(STEPS, POSITIONS)]
IDEAL = [32, 216, 360, 400, 639, 644, 820, 972]

BENCH_VINS = [-0.7 + 0.2 * k + position * LSB for k, position in enumerate(POSITIONS)]
BENCH_IDEAL = [64, 216, 328, 464, 607, 708, 852, 972]


def convert(vin, gain=8.0, offset=0.0, scale=1.0, decision=0):
    sampled = scale * vin + offset
    coarse = math.floor((sampled + 0.8) / 0.05) + decision
    residue = gain * (sampled + 0.8 - coarse * 0.05 - 0.025)
    fine = min(63, max(0, math.floor((residue + 0.4) / 0.0125)))
    return min(1023, max(0, 32 * coarse + fine - 16)), residue


def reversed_bits(code):
    return int(f"{code:010b}"[::-1], 2)


# ideal codes

def test_ideal_code():
    assert [ideal_code(vin) for vin in VINS] == IDEAL
    assert [ideal_code(vin) for vin in BENCH_VINS] == BENCH_IDEAL
    assert ideal_code(-0.9) == 0
    assert ideal_code(0.0) == 512
    assert ideal_code(0.9) == 1023


def test_conversion_equations_give_ideal_codes():
    assert [convert(vin)[0] for vin in VINS] == IDEAL
    assert [convert(vin)[0] for vin in BENCH_VINS] == BENCH_IDEAL


def test_ideal_codes_are_linear():
    # mid-step inputs put the ideal codes exactly on a line
    result = linearity(VINS, IDEAL)
    assert result.inl_lsb < 1e-6
    assert abs(result.offset_lsb) < 1e-6
    assert abs(result.gain_error_pct) < 1e-6
    assert overrange([convert(vin)[1] for vin in VINS]) == 0


def test_quantisation_alone_stays_below_limit():
    positions = [0.1, 24.9, 8.3, 16.7, 31.2, 4.8, 20.4, 12.6]
    vins = [-0.8 + step * 0.05 + position * LSB for step, position in zip(STEPS, positions)]
    result = linearity(vins, [ideal_code(vin) for vin in vins])
    assert 0.1 < result.inl_lsb < 0.6


def test_offset_and_gain_definitions():
    shifted = [code + 3 for code in IDEAL]
    assert linearity(VINS, shifted).offset_lsb == pytest.approx(3.0, abs=1e-6)

    centres = [(vin + 0.8) / LSB - 0.5 for vin in VINS]
    steeper = [511.5 + 1.01 * (centre - 511.5) for centre in centres]
    result = linearity(VINS, steeper)
    assert result.gain_error_pct == pytest.approx(1.0, abs=1e-6)
    assert result.offset_lsb == pytest.approx(0.0, abs=1e-6)


# codes from the residue

def residue_figures(vins, **fault):
    codes = [convert(vin, **fault)[0] for vin in vins]
    fines = [residue_code(vin, convert(vin, **fault)[1]) for vin in vins]
    return linearity(vins, codes), linearity(vins, fines)


@pytest.mark.parametrize("vins", [VINS, BENCH_VINS])
def test_residue_codes_of_ideal_conversions_lie_on_code_centres(vins):
    centres = [(vin + 0.8) / LSB - 0.5 for vin in vins]
    fines = [residue_code(vin, convert(vin)[1]) for vin in vins]
    assert fines == pytest.approx(centres, abs=1e-9)
    assert fines == pytest.approx(BENCH_IDEAL if vins is BENCH_VINS else IDEAL, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_below_a_code_shows_in_residue_codes_only(sign):
    coarse, fine = residue_figures(BENCH_VINS, offset=sign * 0.3 * LSB)
    assert coarse.offset_lsb == pytest.approx(0.0, abs=1e-9)
    assert fine.offset_lsb == pytest.approx(sign * 0.3, abs=1e-6)
    assert fine.inl_lsb < 1e-6


@pytest.mark.parametrize("error", [0.001, -0.002])
def test_gain_error_below_a_code_shows_in_residue_codes(error):
    _, fine = residue_figures(BENCH_VINS, scale=1 + error)
    assert fine.gain_error_pct == pytest.approx(100 * error, rel=1e-6)
    assert fine.offset_lsb == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("vin, decision", [(-0.3 + 0.001, -1), (-0.3 - 0.001, 1), (0.45 + 0.004, -1)])
def test_stage1_decision_error_is_undone(vin, decision):
    # comp1 one step off near a threshold: the residue carries the step
    _, residue = convert(vin, decision=decision)
    assert 0.1 < abs(residue) <= 0.4
    assert residue_code(vin, residue) == pytest.approx((vin + 0.8) / LSB - 0.5, abs=1e-9)


def test_low_interstage_gain_shows_in_residue_codes():
    _, fine = residue_figures(BENCH_VINS, gain=6.4)
    assert fine.inl_lsb > 3.0


def test_residue_code_refuses_nan():
    with pytest.raises(ValueError):
        residue_code(0.1, float("nan"))
    with pytest.raises(ValueError):
        residue_code(float("inf"), 0.1)


@pytest.mark.parametrize("p", [1, -1])
def test_stage1_dither_is_taken_off_the_residue(p):
    # the dither raises the amplifier's output by p x 25 mV, 2 p LSB at the input
    for vin in BENCH_VINS:
        _, residue = convert(vin)
        assert residue_code(vin, residue + p * 0.025, p) == pytest.approx(residue_code(vin, residue), abs=1e-9)
        assert residue_code(vin, residue + p * 0.025) - residue_code(vin, residue) == pytest.approx(2 * p, abs=1e-9)


def test_residue_code_refuses_a_dither_sign_of_two():
    with pytest.raises(ValueError):
        residue_code(0.1, 0.05, 2)


@pytest.mark.parametrize("fine, value", [(0, -0.5), (4, 0.0), (4724, 590.0), (4728, 590.5), (4731, 590.875), (8191, 1023.375)])
def test_fine_value(fine, value):
    assert fine_value(fine) == value


# faults

def test_double_gain_shows():
    codes = [math.floor(512 + 2 * vin / LSB) for vin in VINS]
    result = linearity(VINS, codes)
    assert result.gain_error_pct == pytest.approx(100.0, abs=2.0)

    clipped = [min(1023, max(0, code)) for code in codes]
    result = linearity(VINS, clipped)
    assert result.gain_error_pct > 10.0
    assert result.inl_lsb > 1.5


@pytest.mark.parametrize("vins", [VINS, BENCH_VINS])
def test_low_interstage_gain_shows(vins):
    codes = [convert(vin, gain=6.4)[0] for vin in vins]
    assert linearity(vins, codes).inl_lsb > 3.0


def test_reversed_bit_order_shows():
    codes = [reversed_bits(code) for code in IDEAL]
    assert linearity(VINS, codes).inl_lsb > 100.0


def test_reversed_polarity_shows():
    codes = [1023 - code for code in IDEAL]
    assert linearity(VINS, codes).gain_error_pct == pytest.approx(-200.0, abs=1.0)


# worst point

@pytest.mark.parametrize(
    "errors, worst",
    [
        ({2: 3, 6: -5}, 6),
        ({2: -5, 6: 3}, 2),
        ({2: 5, 6: -3}, 2),
        ({2: -3, 6: 5}, 6),
    ],
)
def test_worst_point_in_either_order(errors, worst):
    codes = list(IDEAL)
    for index, error in errors.items():
        codes[index] += error
    result = linearity(VINS, codes)
    assert result.worst_index == worst
    assert result.inl_lsb > 3.0

    backwards = linearity(VINS[::-1], codes[::-1])
    assert backwards.worst_index == len(codes) - 1 - worst
    assert backwards.inl_lsb == pytest.approx(result.inl_lsb)


# overrange

def test_overrange_counts_residue_beyond_range():
    assert overrange([0.1, -0.39, 0.4]) == 0
    assert overrange([0.41, -0.5, 0.2]) == 2


def test_overrange_rejects_nan():
    with pytest.raises(ValueError):
        overrange([0.1, float("nan")])


# bad input

def test_fit_needs_distinct_inputs():
    with pytest.raises(ValueError):
        fit_line([0.1, 0.1], [10, 11])
    with pytest.raises(ValueError):
        fit_line([0.1], [10])
    with pytest.raises(ValueError):
        fit_line([0.1, 0.2], [10])
