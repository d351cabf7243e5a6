import math

import numpy as np
import pytest

from dorsap import deck, fit


def tracking_data(path, c2=0.0, tau=0.0):
    time = np.arange(0, 1.5e-6, 0.5e-9)
    phase = 2 * math.pi * fit.TRACKING_FREQUENCY * time
    vin = fit.TRACKING_AMPLITUDE * np.sin(phase)
    slope = fit.TRACKING_AMPLITUDE * 2 * math.pi * fit.TRACKING_FREQUENCY * np.cos(phase)
    plates = vin + c2 * vin**2 - tau * slope
    np.savetxt(path, np.column_stack([time, vin, time, plates]))
    return path


def test_tracking_fit_finds_lag_and_bow(tmp_path):
    coefficients, rms = fit.tracking_fit(tracking_data(tmp_path / "t.dat", c2=2e-3, tau=1e-9))
    assert coefficients["track_tau"] == pytest.approx(1e-9, rel=1e-3)
    assert coefficients["track_c2"] == pytest.approx(2e-3, rel=1e-3)
    assert abs(coefficients["track_c1"]) < 1e-6
    assert rms < 1e-9


def test_tracking_fit_sign_of_lag(tmp_path):
    coefficients, _ = fit.tracking_fit(tracking_data(tmp_path / "t.dat", tau=-2e-9))
    assert coefficients["track_tau"] == pytest.approx(-2e-9, rel=1e-3)


def test_tracking_fit_short_record_fails(tmp_path):
    path = tmp_path / "t.dat"
    np.savetxt(path, np.zeros((10, 4)))
    with pytest.raises(deck.DeckError):
        fit.tracking_fit(path)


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
