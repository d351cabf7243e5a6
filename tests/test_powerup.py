import os
import subprocess
import sys
from pathlib import Path

import pytest

from dorsap import package
from dorsap.post import powerup

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def case():
    """The power-up log with every code at its centre, and the latency line that the deck echoes first."""
    return f"latency {package.latency(ROOT)}\n" + (CASES / "powerup_ideal.log").read_text()


def change(text, index, fine=None, valid=None):
    """TEXT with record INDEX given another fine code (and its code) or VALID flag."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == ["record", str(index)]:
            if fine is not None:
                fields[3], fields[4] = str(fine >> 3), str(fine)
            if valid is not None:
                fields[5] = str(valid)
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def figure(lines):
    values = [line.partition(" = ")[2] for line in lines if line.startswith("code_error_lsb = ")]
    assert len(values) == 1
    return float(values[0])


def test_codes_at_their_centres_score_zero():
    lines = powerup(case())
    assert figure(lines) == 0
    assert sum(1 for line in lines if line.endswith(" marked")) == 8


def test_a_wrong_first_code_shows_in_lsb():
    # 185.5 LSB against a centre of 32, as the first code after power-up gave
    # with stage 1 tracking through reset
    text = change(case(), 0, fine=8 * 185 + 4 + 4)
    assert figure(powerup(text)) == pytest.approx(153.5, abs=1e-3)


def test_fraction_bits_count():
    assert figure(powerup(change(case(), 3, fine=3204 + 3))) == pytest.approx(0.375, abs=1e-3)


@pytest.mark.parametrize("small, large", [(2, 6), (6, 2)])
def test_largest_error_in_either_order(small, large):
    centres = {2: 2884, 6: 6564}
    text = change(case(), small, fine=centres[small] + 6)
    text = change(text, large, fine=centres[large] - 20)
    assert figure(powerup(text)) == pytest.approx(2.5, abs=1e-3)


def test_an_unmarked_code_is_not_judged():
    text = change(change(case(), 0, fine=1484, valid=0), 1, valid=0)
    lines = powerup(text)
    assert figure(lines) == 0
    assert sum(1 for line in lines if line.endswith(" unmarked")) == 2


def test_a_marked_code_after_an_unmarked_one_is_judged():
    text = change(change(case(), 0, valid=0), 1, fine=1732 + 16)
    assert figure(powerup(text)) == pytest.approx(2, abs=1e-3)


def test_no_marked_code_fails():
    text = case()
    for index in range(8):
        text = change(text, index, valid=0)
    with pytest.raises(ValueError, match="VALID marks none"):
        powerup(text)


@pytest.mark.parametrize(
    "old, new",
    [
        ("record 7 ", ""),
        ("warmup 0", ""),
        ("-1.742188e-01 400", "nan 400"),
        (" 400 3204 ", " 400 3212 "),
        ("record 4 1.992188e-01 639 5116 1 0", "record 4 1.992188e-01 639 5116 1"),
    ],
)
def test_truncated_or_garbled_log_fails(old, new):
    text = case()
    assert old in text
    with pytest.raises(ValueError):
        powerup(text.replace(old, new, 1))


def post(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run(
        [sys.executable, "-m", "dorsap.post", "benches/powerup.sp", "--powerup"],
        cwd=ROOT,
        env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_post_prints_the_figure(tmp_path):
    result = post(tmp_path, change(case(), 0, fine=8 * 185 + 8))
    assert result.returncode == 0, result.stderr
    assert "code_error_lsb = 153.500" in result.stdout.splitlines()


def test_post_prints_nothing_for_a_run_without_marked_codes(tmp_path):
    text = case()
    for index in range(8):
        text = change(text, index, valid=0)
    result = post(tmp_path, text)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "VALID" in result.stderr


def test_post_refuses_codes_read_at_another_latency(tmp_path):
    text = case().replace(f"latency {package.latency(ROOT)}", f"latency {package.latency(ROOT) + 1}")
    result = post(tmp_path, text)
    assert result.returncode != 0
    assert result.stdout == ""
