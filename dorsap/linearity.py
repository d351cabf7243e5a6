import math
from dataclasses import dataclass

LSB = 1.5625e-3
FULL_SCALE = 0.8
CODE_MAX = 1023
MID_CODE = 511.5
RESIDUE_RANGE = 0.4
DAC1_STEP = 0.05
DAC2_STEP = 0.0125
RESIDUE_GAIN = 8
STAGE1_DITHER = 0.025
FINE_MAX = 8191
FINE_OFFSET = 4


@dataclass(frozen=True)
class Linearity:
    slope: float
    intercept: float
    inl_lsb: float
    worst_index: int
    offset_lsb: float
    gain_error_pct: float


def ideal_code(vin):
    code = math.floor((vin + FULL_SCALE) / LSB)
    return min(CODE_MAX, max(0, code))


def ideal_value(vin):
    """Code centre of VIN in LSB, on the scale of fine_value, clipped to the code range."""
    if not math.isfinite(vin):
        raise ValueError("the input is not finite")
    return min(CODE_MAX, max(0.0, (vin + FULL_SCALE) / LSB - 0.5))


def fine_value(fine):
    """Value in LSB of a fine code {d, df}, on the same scale as the codes."""
    return (fine - FINE_OFFSET) / 8


def dither_free(vres, p):
    """Residue at the amplifier output without the stage-1 dither of sign P."""
    return vres - p * STAGE1_DITHER


def residue_code(vin, vres, p=0):
    """The output code before stage 2 quantises the residue, on the same scale as the codes.

    VRES is the amplifier's output as measured, with the stage-1 dither of
    sign P, which is taken off at its nominal 25 mV. Stage 1's decision is
    the only step that keeps the residue within range, since any other lies
    50 mV (0.4 V of residue) away, so it is taken from the input and the
    residue and stays right when stage 2 overranges.
    """
    if not (math.isfinite(vin) and math.isfinite(vres)):
        raise ValueError("an input or residue is not finite")
    if p not in (-1, 0, 1):
        raise ValueError(f"dither sign {p} is not -1, 0 or 1")
    residue = dither_free(vres, p)
    decision = round((vin + FULL_SCALE - DAC1_STEP / 2 - residue / RESIDUE_GAIN) / DAC1_STEP)
    return 32 * decision + (residue + RESIDUE_RANGE) / DAC2_STEP - 16.5


def fit_line(vins, codes):
    if len(vins) != len(codes):
        raise ValueError(f"{len(vins)} inputs against {len(codes)} codes")
    if len(vins) < 2:
        raise ValueError("a straight line needs two points or more")
    if not all(math.isfinite(value) for value in [*vins, *codes]):
        raise ValueError("an input or code is not finite")

    count = len(vins)
    vin_mean = sum(vins) / count
    code_mean = sum(codes) / count
    spread = sum((vin - vin_mean) ** 2 for vin in vins)
    if spread == 0:
        raise ValueError("every input is the same, so the slope is undefined")
    covariance = sum((vin - vin_mean) * (code - code_mean) for vin, code in zip(vins, codes))
    slope = covariance / spread
    return slope, code_mean - slope * vin_mean


def linearity(vins, codes):
    slope, intercept = fit_line(vins, codes)

    worst_index = 0
    inl = -1.0
    for index, (vin, code) in enumerate(zip(vins, codes)):
        distance = abs(code - (slope * vin + intercept))
        if distance > inl:
            worst_index, inl = index, distance

    # ideal code centres lie on (vin + 0.8 V) / LSB - 0.5, which is 511.5 at vin = 0
    return Linearity(
        slope=slope,
        intercept=intercept,
        inl_lsb=inl,
        worst_index=worst_index,
        offset_lsb=intercept - MID_CODE,
        gain_error_pct=(slope * LSB - 1) * 100,
    )


def overrange(residues):
    if not all(math.isfinite(value) for value in residues):
        raise ValueError("a residue is not finite")
    return sum(1 for value in residues if abs(value) > RESIDUE_RANGE)
