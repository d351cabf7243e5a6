import math
from dataclasses import dataclass

from .linearity import FINE_MAX, fine_value

CODE_MAX = 1023


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Record:
    index: int
    vin: float
    code: int | None
    fine: int | None
    valid: int
    ovr: int
    vres: float
    p: int
    s: int
    warmup: bool

    @property
    def value(self):
        """The corrected code in LSB with its fraction, from the fine code."""
        return fine_value(self.fine)


def _number(text, name, line):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"line {line}: {name} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"line {line}: {name} is {text}")
    return value


def _integer(text, name, line):
    value = _number(text, name, line)
    if not value.is_integer():
        raise RecordError(f"line {line}: {name} '{text}' is not an integer")
    return int(value)


def _flag(text, name, line):
    value = _integer(text, name, line)
    if value not in (0, 1):
        raise RecordError(f"line {line}: {name} '{text}' is neither 0 nor 1")
    return value


def _count(fields, line, previous):
    if len(fields) != 2:
        raise RecordError(f"line {line}: expected '{fields[0]} <count>'")
    value = _integer(fields[1], fields[0], line)
    if value < 0:
        raise RecordError(f"line {line}: {fields[0]} is negative")
    if previous is not None and previous != value:
        raise RecordError(f"line {line}: {fields[0]} given twice with different counts")
    return value


def parse(text, require_valid=True):
    """Records of a converter log.

    With REQUIRE_VALID, every measured conversion must be marked valid, as
    in the converter bench. The power-up bench reads codes that VALID may
    leave unmarked, and passes False.
    """
    inputs = None
    warmup = None
    rows = []

    for line, content in enumerate(text.splitlines(), start=1):
        # ngspice falls back silently to a transient operating point when the dc one fails
        if "transient op" in content.lower():
            raise RecordError(f"line {line}: the operating point fell back to a transient one")
        fields = content.split()
        if not fields:
            continue
        if fields[0] == "inputs":
            inputs = _count(fields, line, inputs)
        elif fields[0] == "warmup":
            warmup = _count(fields, line, warmup)
        elif fields[0] == "record":
            if len(fields) != 10:
                raise RecordError(f"line {line}: a record has 9 fields, found {len(fields) - 1}")
            rows.append((line, fields[1:]))

    if inputs is None:
        raise RecordError("no 'inputs' line, so the number of measured conversions is unknown")
    if warmup is None:
        raise RecordError("no 'warmup' line, so the warm-up conversions are unknown")
    if len(rows) < warmup + inputs:
        measured_count = max(0, len(rows) - warmup)
        raise RecordError(f"truncated log: {measured_count} of {inputs} measured conversions")
    if len(rows) > warmup + inputs:
        raise RecordError(f"{len(rows)} records, expected {warmup} warm-up and {inputs} measured")

    records = []
    for position, (line, fields) in enumerate(rows):
        index = _integer(fields[0], "index", line)
        if index != position:
            raise RecordError(f"line {line}: record index {index}, expected {position}")
        is_warmup = index < warmup

        # a warm-up conversion may come before the first readable code
        if is_warmup and fields[2].lower() == "nan" and fields[3].lower() == "nan":
            code = fine = None
        else:
            code = _integer(fields[2], "code", line)
            if not 0 <= code <= CODE_MAX:
                raise RecordError(f"line {line}: code {code} is outside 0..{CODE_MAX}")
            fine = _integer(fields[3], "fine code", line)
            if not 0 <= fine <= FINE_MAX:
                raise RecordError(f"line {line}: fine code {fine} is outside 0..{FINE_MAX}")
            if fine >> 3 != code:
                raise RecordError(f"line {line}: fine code {fine} does not hold code {code} in its upper bits")

        valid = _flag(fields[4], "valid", line)
        if require_valid and not is_warmup and not valid:
            raise RecordError(f"line {line}: measured conversion {index} is not valid")

        p = _integer(fields[7], "p", line)
        s = _integer(fields[8], "s", line)
        if p not in (-1, 0, 1):
            raise RecordError(f"line {line}: p '{fields[7]}' is not -1, 0 or 1")
        if not 0 <= s <= 7 or (p == 0 and s != 0):
            raise RecordError(f"line {line}: s {s} with p {p}, expected 0 to 7 with a dither and 0 without")

        records.append(
            Record(
                index=index,
                vin=_number(fields[1], "vin", line),
                code=code,
                fine=fine,
                valid=valid,
                ovr=_flag(fields[5], "ovr", line),
                vres=_number(fields[6], "vres", line),
                p=p,
                s=s,
                warmup=is_warmup,
            )
        )
    return records


def measured(records):
    return [record for record in records if not record.warmup]


def latency(text):
    """CLK cycles from each sampling edge to the code that the deck read, from its 'latency' line."""
    found = None
    for line, content in enumerate(text.splitlines(), start=1):
        fields = content.split()
        if fields and fields[0] == "latency":
            found = _count(fields, line, found)
    if found is None:
        raise RecordError("no 'latency' line, so the cycle that the codes were read at is unknown")
    return found
