import math
from dataclasses import dataclass

import numpy as np

POINTS = 4096
CYCLES = 211
HARMONICS = 5


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    snr_db: float
    sfdr_db: float
    enob: float
    power: np.ndarray


def _bin(cycles, points):
    # harmonics fold back into the first Nyquist zone
    position = cycles % points
    return min(position, points - position)


def spectrum(codes, cycles=CYCLES, points=POINTS):
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size != points:
        raise ValueError(f"record of {record.size} samples, expected {points}")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a NaN or infinite sample")
    if not 0 < cycles < points // 2 or math.gcd(cycles, points) != 1:
        raise ValueError(f"{cycles} cycles in {points} points is not coherent: they must be coprime")

    # rectangular window: a coherent tone falls in one bin
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power[0] = 0.0
    peak = int(np.argmax(power))
    if peak != cycles:
        raise ValueError(f"the largest tone is in bin {peak}, not in the signal bin {cycles}")

    signal = power[cycles]
    rest = power.copy()
    rest[cycles] = 0.0
    total = rest.sum()
    if total <= 0:
        raise ValueError("the record has no noise or distortion, so its SNDR is undefined")

    harmonics = {_bin(order * cycles, points) for order in range(2, HARMONICS + 1)} - {0, cycles}
    noise = total - sum(rest[index] for index in harmonics)

    sndr = 10 * math.log10(signal / total)
    return Spectrum(
        sndr_db=sndr,
        snr_db=10 * math.log10(signal / noise),
        sfdr_db=10 * math.log10(signal / rest.max()),
        enob=(sndr - 1.76) / 6.02,
        power=power,
    )
