import math

import numpy as np
import pytest

from dorsap.linearity import ideal_code
from dorsap.spectrum import spectrum

INDEX = np.arange(4096)


def tone(amplitude, cycles=211):
    return amplitude * np.sin(2 * np.pi * cycles * INDEX / 4096)


def test_ideal_full_scale_sine():
    codes = [ideal_code(value) for value in tone(0.8)]
    assert spectrum(codes).sndr_db == pytest.approx(61.96, abs=0.2)


def test_known_noise_gives_its_snr():
    noise = np.random.default_rng(7).normal(0.0, 0.01, INDEX.size)
    result = spectrum(tone(1.0) + noise)
    assert result.snr_db == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=0.3)


def test_harmonic_sets_sfdr_and_leaves_snr():
    third = 10 ** (-46 / 20) * np.sin(2 * np.pi * 3 * 211 * INDEX / 4096)
    noise = np.random.default_rng(3).normal(0.0, 1e-3, INDEX.size)
    result = spectrum(tone(1.0) + third + noise)
    assert result.sfdr_db == pytest.approx(46.0, abs=0.1)
    assert result.snr_db > result.sndr_db + 5


@pytest.mark.parametrize("order", [(5, 9), (9, 5)])
def test_largest_spur_is_found_in_either_bin(order):
    large, small = order
    record = tone(1.0) + 1e-2 * np.sin(2 * np.pi * large * INDEX / 4096) + 1e-3 * np.sin(2 * np.pi * small * INDEX / 4096)
    assert spectrum(record).sfdr_db == pytest.approx(40.0, abs=0.05)


def test_wrong_length_fails():
    with pytest.raises(ValueError, match="4095 samples"):
        spectrum(tone(1.0)[:-1])


def test_cycles_sharing_a_factor_fail():
    with pytest.raises(ValueError, match="coherent"):
        spectrum(tone(1.0, cycles=212), cycles=212)


def test_tone_off_its_bin_fails():
    with pytest.raises(ValueError, match="signal bin"):
        spectrum(tone(1.0, cycles=213))


def test_nan_fails():
    record = tone(1.0)
    record[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        spectrum(record)
