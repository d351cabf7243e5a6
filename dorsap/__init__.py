from .linearity import Linearity, fit_line, ideal_code, linearity, overrange
from .record import Record, RecordError, measured, parse

__all__ = [
    "Linearity",
    "Record",
    "RecordError",
    "fit_line",
    "ideal_code",
    "linearity",
    "measured",
    "overrange",
    "parse",
]
