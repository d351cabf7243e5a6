import math

import numpy as np
import pytest

from dorsap import deck, fit

# the tracking deck's three records: frequency and differential amplitude
RECORDS = ((2.5e6, 0.8), (1.25e6, 0.8), (2.5e6, 0.4))


def lag_coefficients(**given):
    coefficients = {f"track_c{order}": 0.0 for order in range(4)}
    coefficients.update({f"track_tau{order or ''}": 0.0 for order in fit.LAG_ORDERS})
    coefficients.update(given)
    return coefficients


def top(slope):
    # summing nodes 1 mV apart for each V/us
    return 1e-9 * slope


def tracking_data(folder, coefficients, top_weight=0.0):
    paths = []
    for index, (frequency, amplitude) in enumerate(RECORDS):
        time = np.arange(0, 0.51e-6 if frequency > 2e6 else 0.91e-6, 0.5e-9)
        phase = 2 * math.pi * frequency * time
        vin = amplitude * np.sin(phase)
        slope = amplitude * 2 * math.pi * frequency * np.cos(phase)
        charge = vin + fit.tracking_error(coefficients, vin, slope)
        path = folder / f"tracking{index}.dat"
        np.savetxt(path, np.column_stack([time, vin, time, charge - top_weight * top(slope), time, top(slope)]))
        paths.append(path)
    return paths


def test_tracking_fit_finds_lag_and_bow(tmp_path):
    truth = lag_coefficients(track_c2=2e-3, track_tau=1e-9)
    coefficients, rms = fit.tracking_fit(tracking_data(tmp_path, truth))
    assert coefficients["track_tau"] == pytest.approx(1e-9, rel=1e-3)
    assert coefficients["track_c2"] == pytest.approx(2e-3, rel=1e-3)
    assert abs(coefficients["track_c1"]) < 1e-6
    assert rms < 1e-7


def test_tracking_fit_level_dependent_lag_and_its_second_order_term(tmp_path):
    truth = lag_coefficients(track_tau=1.9e-9, track_tau2=-1.3e-8, track_tau4=5e-8, track_tau6=-9e-8, track_tau8=6e-8)
    coefficients, rms = fit.tracking_fit(tracking_data(tmp_path, truth))
    for name in ("track_tau", "track_tau2", "track_tau4"):
        assert coefficients[name] == pytest.approx(truth[name], rel=2e-2)
    assert rms < 5e-6


def test_tracking_fit_adds_the_summing_nodes_weight(tmp_path):
    truth = lag_coefficients(track_c1=-6e-5, track_tau=0.6e-9)
    coefficients, rms = fit.tracking_fit(tracking_data(tmp_path, truth, top_weight=0.04), 0.04)
    assert coefficients["track_tau"] == pytest.approx(0.6e-9, rel=1e-3)
    # left out, the weight reads as 0.04 x 1 ns more lag
    coefficients, _ = fit.tracking_fit(tracking_data(tmp_path, truth, top_weight=0.04))
    assert coefficients["track_tau"] == pytest.approx(0.64e-9, rel=1e-3)


def test_tracking_fit_sign_of_lag(tmp_path):
    coefficients, _ = fit.tracking_fit(tracking_data(tmp_path, lag_coefficients(track_tau=-2e-9)))
    assert coefficients["track_tau"] == pytest.approx(-2e-9, rel=1e-3)


def test_tracking_error_lags_a_rising_input():
    coefficients = lag_coefficients(track_tau=1e-9)
    assert fit.tracking_error(coefficients, 0.0, 1e7) == pytest.approx(-10e-3)
    assert fit.tracking_error(coefficients, 0.0, -1e7) == pytest.approx(10e-3)


def test_sampled_takes_the_input_when_the_plates_open():
    coefficients = lag_coefficients(track_c1=-1e-3, track_tau=1e-9, track_delay=0.2e-9)
    # u = 0.1 + 0.2 ns x 1e7 V/s = 0.102 V
    assert fit.sampled(coefficients, 0.1, 1e7) == pytest.approx(0.102 * (1 - 1e-3) - 10e-3)
    assert fit.sampled(coefficients, 0.1, 0.0) == pytest.approx(0.1 * (1 - 1e-3))


def ramp_figures(coefficients, delay, slope=12.6e6, injected=0.4e-3, weight=0.04):
    """The delay deck's figures for a model sampling DELAY after the edge, with charge injection.

    The top plates swing 0.5 ns x slope by the first reading and as far again
    by the second, and the deck's charge is short by WEIGHT times that swing.
    """
    figures = {}
    truth = dict(coefficients, track_delay=delay)
    for ramp, sign in (("rise", 1), ("fall", -1)):
        held = fit.sampled(truth, 0.0, sign * slope) + injected
        top = sign * 0.5e-9 * slope
        figures[f"delay_{ramp}_level"] = 0.0
        figures[f"delay_{ramp}_slope"] = sign * slope
        figures[f"delay_{ramp}_top"] = top
        figures[f"delay_{ramp}_top_later"] = 2 * top
        figures[f"delay_{ramp}_held"] = held - weight * top
        figures[f"delay_{ramp}_held_later"] = held - weight * 2 * top
    assert set(figures) == set(fit.DELAY_FIGURES)
    return figures


def test_top_weight_from_the_floating_charge():
    figures = ramp_figures(lag_coefficients(track_tau=0.6e-9), 0.2e-9, weight=0.041)
    assert fit.top_weight(figures) == pytest.approx(0.041, rel=1e-9)
    for ramp in fit.RAMPS:
        figures[f"delay_{ramp}_top_later"] = figures[f"delay_{ramp}_top"]
    with pytest.raises(deck.DeckError, match="summing nodes"):
        fit.top_weight(figures)


@pytest.mark.parametrize("delay", [0.23e-9, 0.0, -0.09e-9])
def test_delay_fit_known_answer(delay):
    coefficients = lag_coefficients(track_c1=-6e-5, track_tau=0.6e-9, track_tau2=0.3e-9, track_tau8=1e-10)
    figures = ramp_figures(coefficients, delay)
    assert fit.delay_fit(figures, coefficients, 0.04) == pytest.approx(delay, abs=1e-13)
    # without the top plates' weight the delay comes out 0.04 x 0.5 ns short
    assert fit.delay_fit(figures, coefficients) == pytest.approx(delay - 0.02e-9, rel=1e-3, abs=1e-13)


def test_delay_fit_is_the_lag_that_the_continuous_fit_misses():
    # 0.5 mV more lag on each ramp at 12.6 V/us is 40 ps less delay
    coefficients = lag_coefficients(track_tau=0.6e-9)
    figures = ramp_figures(coefficients, 0.2e-9)
    figures["delay_rise_held"] -= 0.5e-3
    figures["delay_fall_held"] += 0.5e-3
    assert fit.delay_fit(figures, coefficients, 0.04) == pytest.approx(0.2e-9 - 0.5e-3 / 12.6e6, rel=1e-6)


def test_delay_fit_refuses_equal_slopes_and_a_delay_past_the_reading():
    coefficients = lag_coefficients(track_tau=0.6e-9)
    figures = ramp_figures(coefficients, 0.2e-9)
    with pytest.raises(deck.DeckError, match="differ"):
        fit.delay_fit(dict(figures, delay_fall_slope=figures["delay_rise_slope"]), coefficients, 0.04)
    figures["delay_rise_held"] += 30e-3
    with pytest.raises(deck.DeckError, match="beyond"):
        fit.delay_fit(figures, coefficients, 0.04)


def test_tracking_fit_short_record_fails(tmp_path):
    path = tmp_path / "t.dat"
    np.savetxt(path, np.zeros((10, 6)))
    with pytest.raises(deck.DeckError):
        fit.tracking_fit([path])


def test_tracking_fit_missing_record_fails(tmp_path):
    paths = tracking_data(tmp_path, lag_coefficients(track_tau=1e-9))
    paths[1].unlink()
    with pytest.raises(OSError):
        fit.tracking_fit(paths)


def test_tracking_fit_refuses_nan(tmp_path):
    paths = tracking_data(tmp_path, lag_coefficients(track_tau=1e-9))
    table = np.loadtxt(paths[0])
    table[300, 3] = np.nan
    np.savetxt(paths[0], table)
    with pytest.raises(deck.DeckError):
        fit.tracking_fit(paths)


def array_figures(unit=56e-15, parasitic=61e-15, half=0.5, feedback=4, n_scale=1.0):
    """Capacitances of the model_array deck, in fF, for an array of the given shape."""
    figures = {}
    for side, scale in (("p", 1.0), ("n", n_scale)):
        counts = {"16": 16, "8": 8, "4": 4, "2": 2, "1": 1, "t": 1, "h": half}
        for plate, count in counts.items():
            figures[f"plate_{side}{plate}"] = count * unit * scale * 1e15
            figures[f"plate_cross_{side}{plate}"] = 0.0
        figures[f"feedback_{side}"] = feedback * unit * scale * 1e15
        figures[f"feedback_cross_{side}"] = 0.0
        figures[f"top_cross_{side}"] = 0.0
        figures[f"total_{side}"] = (32.5 + feedback) * unit * scale * 1e15 + parasitic * 1e15
    assert set(figures) == set(fit.ARRAY_FIGURES)
    return figures


def test_array_fit_ideal_weights():
    array = fit.array_fit(array_figures())
    for bit, weight in zip((4, 3, 2, 1, 0), (0.8, 0.4, 0.2, 0.1, 0.05)):
        assert array[f"dac1_bit{bit}"] == pytest.approx(weight, rel=1e-12)
    assert array["dac1_half"] == pytest.approx(0.025, rel=1e-12)
    node = 36.5 * 56e-15 + 61e-15 + fit.SUMMING_NODE_DEVICES_F
    assert array["attenuation1"] == pytest.approx(32 * 56e-15 / node, rel=1e-9)
    assert array["beta"] == pytest.approx(4 * 56e-15 / node, rel=1e-9)


def test_array_fit_weights_follow_each_bit():
    figures = array_figures()
    figures["plate_p16"] *= 1.02
    figures["plate_n16"] *= 1.02
    array = fit.array_fit(figures)
    sampling = 32 + 16 * 0.02
    assert array["dac1_bit4"] == pytest.approx(1.6 * 16.32 / sampling, rel=1e-9)
    assert array["dac1_bit0"] == pytest.approx(1.6 / sampling, rel=1e-9)


def test_array_fit_takes_cross_coupling_off_the_weight():
    figures = array_figures()
    for side in "pn":
        figures[f"plate_cross_{side}h"] = 0.5 * 56e-15 * 1e15 * 0.1
    assert fit.array_fit(figures)["dac1_half"] == pytest.approx(0.025 * 0.9, rel=1e-9)


def test_array_fit_averages_the_sides():
    # a uniform scale of one side leaves every ratio alone
    array = fit.array_fit(array_figures(n_scale=1.05, parasitic=0.0))
    assert array["dac1_bit4"] == pytest.approx(0.8, rel=1e-12)


def residue_figures(gain, offset, settle, tracking, weights):
    level = -0.8 + weights["dac1_bit4"] + weights["dac1_half"]
    high = 0.075 + fit.tracking_error(tracking, 0.075, 0.0)
    low = 0.025 + fit.tracking_error(tracking, 0.025, 0.0)
    settled = gain * (high - level) + offset
    return {
        "residue_settled": settled,
        "residue_zero": gain * (low - level) + offset,
        "residue_end": settled * (1 - settle),
    }


@pytest.mark.parametrize("gain, offset, settle", [(7.94, -1.7e-3, 2e-4), (8.0, 2e-3, -5e-4), (16.0, 0.0, 1e-2)])
def test_residue_fit_known_answer(gain, offset, settle):
    tracking = lag_coefficients(track_c0=1e-4, track_c1=-1e-3, track_c2=2e-3)
    weights = fit.array_fit(array_figures())
    weights["dac1_half"] = 0.0249
    result = fit.residue_fit(residue_figures(gain, offset, settle, tracking, weights), tracking, weights)
    assert result["res_gain"] == pytest.approx(gain, rel=1e-9)
    assert result["res_offset"] == pytest.approx(offset, abs=1e-12)
    assert result["settle_error"] == pytest.approx(settle, rel=1e-9)


def test_sampling_fit_finds_an_error_only_the_residue_shows():
    tracking = lag_coefficients(track_c1=-6e-5, track_c3=4e-5)
    weights = fit.array_fit(array_figures())
    sampling = lag_coefficients(track_c1=-5e-4, track_c2=1e-4, track_c3=3e-4)
    truth = {name: tracking[name] + sampling[name] for name in tracking}
    gain, offset = 7.96, 0.85e-3
    residue = residue_figures(gain, offset, 0.0, truth, weights)
    for index, (code, vin) in enumerate(fit.RESIDUE_LEVELS, start=1):
        sampled = vin + fit.tracking_error(truth, vin, 0.0)
        residue[f"residue_level_{index}"] = gain * (sampled - fit.dac_level(weights, code)) + offset
    found = lag_coefficients(**fit.sampling_fit(residue, tracking, weights))
    # the zero point takes the error at 25 mV into the offset
    for vin in (-0.7, -0.3, 0.2, 0.7):
        want = fit.tracking_error(sampling, vin, 0.0) - fit.tracking_error(sampling, 0.025, 0.0)
        assert fit.tracking_error(found, vin, 0.0) == pytest.approx(want, abs=2e-6)


def test_dac_level_of_a_code():
    weights = fit.array_fit(array_figures())
    assert fit.dac_level(weights, 16) == pytest.approx(0.025)
    assert fit.dac_level(weights, 31) == pytest.approx(0.775)
    assert fit.dac_level(weights, 1) == pytest.approx(-0.725)


def test_residue_fit_settling_error_is_positive_when_short():
    weights = fit.array_fit(array_figures())
    residue = {"residue_settled": 0.4, "residue_end": 0.399, "residue_zero": 0.0}
    assert fit.residue_fit(residue, lag_coefficients(), weights)["settle_error"] == pytest.approx(2.5e-3)


def test_parameters_leave_reported_figures_out():
    figures = [fit.Figure("track_fit_rms", 1e-4, "V", "t"), fit.Figure("attenuation1", 0.74, "V/V", "a"),
               fit.Figure("beta", 0.09, "V/V", "a")]
    values = fit.parameters(figures)
    assert "track_fit_rms" not in values and "attenuation1" not in values
    assert values["beta"] == 0.09
    assert values["ktc_noise"] == 0.0


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_write_parameters_refuses_a_non_finite_value(tmp_path, bad):
    with pytest.raises(deck.DeckError, match="res_gain"):
        fit.write_parameters({"beta": 0.09, "res_gain": bad}, tmp_path / "p")


def test_figures_read_each_name_once():
    text = "residue_end = 0.3997\nnoise here\nresidue_zero = -1e-3\n"
    assert deck.figures(text, ["residue_end", "residue_zero"], "log") == {"residue_end": 0.3997, "residue_zero": -1e-3}


@pytest.mark.parametrize(
    "text, message",
    [
        ("residue_end = 0.4\n", "no figure for residue_zero"),
        ("residue_end = 0.4\nresidue_zero = nan\n", "is nan"),
        ("residue_end = 0.4\nresidue_zero = $&res_zero\n", "not a number"),
        ("residue_end = 0.4\nresidue_end = 0.3\nresidue_zero = 0\n", "printed twice"),
    ],
)
def test_figures_refuse_missing_garbled_or_repeated(text, message):
    with pytest.raises(deck.DeckError, match=message):
        deck.figures(text, ["residue_end", "residue_zero"], "log")


# dither

DAC2 = """* stage-2 array
.subckt dac2 topp topn bp32 bp16 bp8 bp4 bp2 bp1 bpt bpc bpd2 bpd1 bpd0 bn32 bnc vss
XCp32 topp bp32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 mult=32 $ unit group
XCp1 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCpc topp bpc sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=61 mult=61
XCpd2_0 topp bpd2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCpd2_1 topp bpd2
+ sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCpd1 topp bpd1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCpd0 topp bpd0 sky130_fd_pr__cap_mim_m3_1 w=1 l=2
XCnd topn bnc sky130_fd_pr__cap_mim_m3_1 w=1 l=2
CW bpd0 vss 1f
.ends dac2
.subckt other topp bpd0
XC topp bpd0 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends other
"""


@pytest.mark.parametrize("edge", [0.15, 0.245, 0.055])
def test_dither_groups_by_count_and_area_with_the_edge_term(edge):
    groups = fit.dither_fit(DAC2, edge, 0.0125)
    assert groups["dac2_dither2"] == pytest.approx(0.0125 / 2, rel=1e-12)
    assert groups["dac2_dither1"] == pytest.approx(0.0125 / 4, rel=1e-12)
    assert groups["dac2_dither0"] == pytest.approx(0.0125 / 4 * (1 + edge) / (2 + edge), rel=1e-12)


def test_dither_group_of_one_by_two_um_at_typical():
    # 0.134 of a step, not the drawn 1/8
    assert fit.dither_fit(DAC2, 0.15, 1.0)["dac2_dither0"] == pytest.approx(0.1337, abs=1e-4)


@pytest.mark.parametrize(
    "netlist, message",
    [
        (DAC2.replace("topp bpd1", "topp bpx"), "bpd1"),
        (DAC2.replace("XCp1 topp bp1", "XCp1 topn bp1"), "bp1"),
        (DAC2.replace(".subckt dac2", ".subckt dac3"), "no subcircuit dac2"),
        (DAC2.replace("XCpd1 topp bpd1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2", "XCpd1 topp bpd1 sky130_fd_pr__cap_mim_m3_1 w=2u l=2"), "plain"),
        (DAC2.replace("w=1 l=2\nXCnd", "w=0 l=2\nXCnd"), "not positive"),
    ],
)
def test_dither_groups_refuse_a_missing_or_garbled_capacitor(netlist, message):
    with pytest.raises(deck.DeckError, match=message):
        fit.dither_fit(netlist, 0.15, 0.0125)


@pytest.mark.parametrize("text", ["dac1_dither = -3.125e-3\n", "dac1_dither = 0\n", "plate_p16 = 1\n", "dac1_dither = nan\n"])
def test_stage1_dither_must_be_printed_and_raise_the_residue(text):
    with pytest.raises(deck.DeckError):
        fit.stage1_dither(text)


def test_stage1_dither_is_read():
    assert fit.stage1_dither("dac1_dither = 3.1e-3\n") == 3.1e-3
