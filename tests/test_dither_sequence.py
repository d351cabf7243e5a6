import re
import subprocess
from pathlib import Path

import pytest

from dorsap import converter
from dorsap.record import Record

from test_model import ideal

ROOT = Path(__file__).parent.parent
CONVERTER = ROOT / "benches/converter.inc"

# the converter deck's own lines for the clock, reset and calibration enable
TIMING = re.compile(r"^\s*(\.param\s+(t0|tconv)\b|\.csparam\s+(tclk|t0|tconv)\b|[vrc](clk|rstn|cal)\s)", re.IGNORECASE)
CALIBRATION_ON = "vcal cals 0 {dvdd}\nrcal cals cal_en 1k\nccal cal_en 0 20f\n"


def converter_sequence():
    """Timing lines, warm-up count and inputs of the converter deck, in the order it converts them."""
    text = CONVERTER.read_text()
    lines = [line for line in text.splitlines() if TIMING.match(line)]
    warmup = int(re.search(r"^\.param warmup = (\d+)$", text, re.MULTILINE).group(1))
    inputs = int(re.search(r"^\.param inputs = (\d+)$", text, re.MULTILINE).group(1))
    levels = {int(index): float(value) for index, value in re.findall(r"^\.param v(\d+) = (\S+)$", text, re.MULTILINE)}
    assert sorted(levels) == list(range(warmup + inputs))
    return lines, warmup, [levels[index] for index in range(warmup + inputs)]


@pytest.fixture(scope="module")
def builds():
    result = subprocess.run(["make", "-s", "logic", "model-binary"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr


def transistor_controller(tmp_path, lines, conversions):
    """p and s of each conversion as the controller gives them in ngspice through d_cosim."""
    setup = [".param tclk = 10n", ".param dvdd = 1.8", *lines]
    if not any(line.lower().startswith("vcal") for line in lines):
        setup.append(CALIBRATION_ON)
    setup += [
        f'.model sequence_logic d_cosim(simulation = "{ROOT / "build/logic/dorsap_cosim.so"}" delay = 10p)',
        f".csparam conversions = {conversions}",
    ]
    (tmp_path / "setup.inc").write_text("\n".join(setup) + "\n")
    (tmp_path / "sequence.sp").write_text((ROOT / "tests/cases/dither_sequence.sp").read_text())
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "sequence.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["dither"]:
            plus, minus, high, middle, low = (float(field) > 0.9 for field in fields[2:])
            found[int(fields[1])] = (int(plus) - int(minus), 4 * high + 2 * middle + low)
    assert sorted(found) == list(range(conversions)), result.stdout[-2000:]
    return [found[index] for index in range(conversions)]


def test_model_replays_the_converters_dither_bits(builds, tmp_path):
    lines, warmup, vins = converter_sequence()
    records = [
        Record(index=index, vin=vin, code=None, fine=None, valid=0, ovr=0, vres=0.0, p=0, s=0, warmup=index < warmup)
        for index, vin in enumerate(vins)
    ]
    model_bits = [(output.p, output.s) for output in converter.replay(ideal(), records, tmp_path, ROOT)]
    logic_bits = transistor_controller(tmp_path, lines, len(vins))[warmup:]
    assert model_bits == logic_bits
    assert {p for p, _ in logic_bits} == {1, -1}
