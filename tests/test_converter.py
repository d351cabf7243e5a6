import dataclasses
from pathlib import Path

import pytest

from dorsap import converter, fit
from dorsap.model import Output
from dorsap.record import measured, parse

CASES = Path(__file__).parent / "cases"
LSB = 1.6 / 1024


def conversions():
    return measured(parse((CASES / "converter_ideal.log").read_text()))


def reversed_bits(code):
    return int(f"{code:010b}"[::-1], 2)


def test_codes_rise_with_the_input():
    converter.rising(conversions())


@pytest.mark.parametrize("mistake", [reversed_bits, lambda code: 1023 - code])
def test_reversed_bit_order_or_input_polarity_is_refused(mistake):
    wrong = [dataclasses.replace(record, code=mistake(record.code)) for record in conversions()]
    with pytest.raises(ValueError, match="is below code"):
        converter.rising(wrong)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_either_order(order):
    position, value = converter.largest([0.1, -0.3, 0.2][::order])
    assert value == pytest.approx(0.3)
    assert position == 1


def test_largest_difference_refuses_nan_and_nothing():
    with pytest.raises(ValueError):
        converter.largest([0.1, float("nan")])
    with pytest.raises(ValueError):
        converter.largest([])


def test_residue_is_referred_to_the_input():
    assert converter.residue_lsb(0.1, 0.1 + 8 * LSB) == pytest.approx(1.0)
    assert converter.residue_lsb(0.1 + 8 * LSB, 0.1) == pytest.approx(-1.0)


IDEAL = {
    "dac1_bit4": 0.8,
    "dac1_bit3": 0.4,
    "dac1_bit2": 0.2,
    "dac1_bit1": 0.1,
    "dac1_bit0": 0.05,
    "dac1_half": 0.025,
    "res_gain": 8.0,
    "settle_error": 0.0,
}


@pytest.mark.parametrize("decision", [0, 1, 6, 16, 19, 31])
@pytest.mark.parametrize("residue", [-0.21, -0.05, 0.0, 0.11, 0.2])
def test_stage1_decision_from_code_and_residue(decision, residue):
    fine = int((residue + 0.4) // 0.0125)
    assert converter.stage1_decision(32 * decision + fine - 16, residue) == decision


def test_dac_level_takes_each_bit_with_its_own_weight():
    values = dict(IDEAL, dac1_bit4=0.81, dac1_bit0=0.049)
    assert fit.dac_level(values, 0) == pytest.approx(-0.775)
    assert fit.dac_level(values, 17) == pytest.approx(-0.8 + 0.81 + 0.049 + 0.025)
    assert fit.dac_level(values, 6) == pytest.approx(-0.8 + 0.3 + 0.025)


def test_residue_moved_by_one_stage1_step():
    assert converter.moved_residue(IDEAL, -0.19, 19, 20) == pytest.approx(-0.19 - 0.4)
    assert converter.moved_residue(IDEAL, 0.21, 0, 1) == pytest.approx(0.21 - 0.4)
    assert converter.moved_residue(IDEAL, 0.21, 1, 0) == pytest.approx(0.21 + 0.4)
    assert converter.moved_residue(IDEAL, 0.1, 7, 7) == 0.1


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def same(record, **changes):
    """The model's output for a measured record, as the transistors gave it."""
    return Output(record.code, record.fine, record.ovr, record.vres, record.p, record.s)._replace(**changes)


def test_identical_model_scores_zero():
    records = conversions()
    result = figures(converter.compare(records, [same(record) for record in records], IDEAL))
    assert result["model_diff_lsb"] == 0
    assert result["model_residue_lsb"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_unequal_model_shows_its_worst_difference(sign):
    records = conversions()
    shifts = [0.05, -0.1, 0.3 * sign, 0.0, 0.12, -0.2, 0.0, 0.01]
    fractions = [0, 3, 0, 0, 16, -5, 0, 0]
    outputs = [
        same(record, code=(record.fine + fraction) >> 3, fine=record.fine + fraction, residue=record.vres + shift * 8 * LSB)
        for record, shift, fraction in zip(records, shifts, fractions)
    ]
    result = figures(converter.compare(records, outputs, IDEAL))
    assert result["model_diff_lsb"] == 2
    assert result["model_residue_lsb"] == pytest.approx(0.3, abs=1e-4)


def test_fine_codes_are_compared_in_lsb():
    records = conversions()
    outputs = [same(record) for record in records]
    outputs[5] = same(records[5], fine=records[5].fine - 5)
    assert figures(converter.compare(records, outputs, IDEAL))["model_diff_lsb"] == 0.625


def test_other_stage1_decision_is_compared_at_the_transistors_decision():
    records = conversions()
    outputs = [same(record) for record in records]
    # the model took one step more at the first input, so its residue is a step lower
    outputs[0] = same(records[0], residue=records[0].vres - 0.4 + 0.2 * 8 * LSB)
    result = figures(converter.compare(records, outputs, IDEAL))
    assert result["model_residue_lsb"] == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("change", [{"p": -1}, {"s": 5}])
def test_compare_refuses_a_conversion_with_other_dither_bits(change):
    records = conversions()
    outputs = [same(record) for record in records]
    outputs[2] = same(records[2], **change)
    with pytest.raises(ValueError, match="in the model"):
        converter.compare(records, outputs, IDEAL)


def test_compare_refuses_a_short_model_run():
    records = conversions()
    with pytest.raises(ValueError, match="7 model conversions"):
        converter.compare(records, [same(record) for record in records[:7]], IDEAL)
