import os
import subprocess
import sys
from pathlib import Path

import pytest

from dorsap import package
from dorsap.linearity import linearity
from dorsap.record import RecordError, latency, measured, parse

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def case(name, cycles=None):
    """A converter log, with the latency line that the deck echoes first."""
    cycles = package.latency(ROOT) if cycles is None else cycles
    return f"latency {cycles}\n" + (CASES / name).read_text()


def post(environment):
    return subprocess.run(
        [sys.executable, "-m", "dorsap.post", "benches/converter.sp"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def run_post(tmp_path, name):
    (tmp_path / "run.log").write_text(case(name))
    return post(dict(os.environ, SIGNOFF_DIR=str(tmp_path)))


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


# parsing

def test_ideal_log_parses():
    records = parse(case("converter_ideal.log"))
    assert len(records) == 10
    assert [record.warmup for record in records] == [True] * 2 + [False] * 8
    assert records[0].code is None and records[0].fine is None
    assert [record.code for record in measured(records)] == [64, 216, 328, 464, 607, 708, 852, 972]
    assert [record.value for record in measured(records)] == [64, 216, 328, 464, 607, 708, 852, 972]
    assert [record.p for record in records] == [1, -1] * 5
    assert {record.s for record in records} == {0}
    assert all(record.valid == 1 for record in measured(records))


def test_fine_code_gives_the_fraction():
    text = case("converter_ideal.log").replace(" 328 2628 ", " 328 2631 ").replace(" 464 3716 ", " 464 3715 ")
    values = [record.value for record in measured(parse(text))]
    assert values[2] == 328.375
    assert values[3] == 463.875


@pytest.mark.parametrize(
    "name, message",
    [
        ("converter_truncated.log", "7 of 8"),
        ("converter_nan.log", "nan"),
        ("converter_no_inputs.log", "inputs"),
        ("converter_invalid.log", "not valid"),
        ("converter_garbled.log", "9 fields"),
    ],
)
def test_bad_log_raises(name, message):
    with pytest.raises(RecordError, match=message):
        parse(case(name))


def test_record_error_is_value_error():
    assert issubclass(RecordError, ValueError)


@pytest.mark.parametrize(
    "old, new",
    [
        ("record 4 -2.867187e-01 328", "record 4 -2.867187e-01 1024"),
        ("record 4 -2.867187e-01 328", "record 4 -2.867187e-01 -1"),
        ("record 4 -2.867187e-01 328", "record 4 -2.867187e-01 328.5"),
        ("record 4 -2.867187e-01", "record 4 nan"),
        ("record 4 -2.867187e-01", "record 4 x"),
        (" 328 2628 ", " 328 8192 "),
        (" 328 2628 ", " 328 2636 "),
        (" 328 2628 ", " 328 2623 "),
        (" 328 2628 ", " 328 nan "),
        ("0 -6.875000e-02", "0 nan"),
        ("0 -6.875000e-02", "0 inf"),
        ("-6.875000e-02 1 0", "-6.875000e-02 2 0"),
        ("-6.875000e-02 1 0", "-6.875000e-02 0.5 0"),
        ("-6.875000e-02 1 0", "-6.875000e-02 1 8"),
        ("-6.875000e-02 1 0", "-6.875000e-02 0 3"),
        ("record 4 ", "record 5 "),
        ("warmup 2", ""),
    ],
)
def test_bad_field_raises(old, new):
    text = case("converter_ideal.log")
    assert old in text
    with pytest.raises(RecordError):
        parse(text.replace(old, new, 1))


def test_extra_record_raises():
    text = case("converter_ideal.log") + "record 10 0.0 512 4100 1 0 0.0 1 0\n"
    with pytest.raises(RecordError):
        parse(text)


def test_warmup_may_be_invalid():
    records = parse(case("converter_ideal.log"))
    assert records[0].warmup and records[0].valid == 0


# post-processing

def test_post_prints_figures(tmp_path):
    result = run_post(tmp_path, "converter_ideal.log")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"inl_lsb", "residue_inl_lsb", "overrange", "offset_lsb", "gain_error_pct"}
    assert values == {"inl_lsb": 0, "residue_inl_lsb": 0, "overrange": 0, "offset_lsb": 0, "gain_error_pct": 0}

    codes = [line.split() for line in result.stdout.splitlines() if line.startswith("code ")]
    assert len(codes) == 8
    assert all(len(fields) == 10 and fields[2] == fields[4] for fields in codes)
    assert all(float(fields[3]) == float(fields[4]) for fields in codes)
    assert all(float(fields[5]) == pytest.approx(float(fields[4]), abs=1e-3) for fields in codes)


def test_post_takes_the_fine_code_as_the_corrected_code(tmp_path):
    # d alone is unchanged, the fraction moves two points off the line
    (tmp_path / "run.log").write_text(
        case("converter_ideal.log").replace(" 328 2628 ", " 328 2631 ").replace(" 607 4860 ", " 607 4857 ")
    )
    result = post(dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    values = [64, 216, 328.375, 464, 606.625, 708, 852, 972]
    vins = [record.vin for record in measured(parse(case("converter_ideal.log")))]
    expected = linearity(vins, values).inl_lsb
    assert expected > 0.2
    assert figures(result.stdout)["inl_lsb"] == pytest.approx(expected, abs=0.005)
    assert figures(result.stdout)["residue_inl_lsb"] == 0


def test_post_takes_the_stage1_dither_off_the_residues(tmp_path):
    # the log's residues carry p x 25 mV, so with each p turned over the
    # residue codes are 4 LSB off, alternately up and down
    lines = []
    for line in case("converter_ideal.log").splitlines():
        fields = line.split()
        if fields[:1] == ["record"]:
            fields[8] = str(-int(fields[8]))
        lines.append(" ".join(fields))
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    result = post(dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["inl_lsb"] == 0
    assert values["residue_inl_lsb"] > 3


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_post_takes_offset_from_residues(tmp_path, shift):
    # a residue 8 x 0.3 LSB higher at every input leaves the codes alone
    lines = []
    for line in case("converter_ideal.log").splitlines():
        fields = line.split()
        if fields[:1] == ["record"]:
            fields[7] = f"{float(fields[7]) + 8 * shift * 1.5625e-3:.7e}"
        lines.append(" ".join(fields))
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    result = post(dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["offset_lsb"] == pytest.approx(shift, abs=0.006)
    assert values["inl_lsb"] == 0
    assert values["residue_inl_lsb"] < 0.01


def test_post_counts_overrange(tmp_path):
    result = run_post(tmp_path, "converter_overrange.log")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["overrange"] == 1


@pytest.mark.parametrize(
    "name",
    [
        "converter_garbled.log",
        "converter_truncated.log",
        "converter_nan.log",
        "converter_no_inputs.log",
        "converter_invalid.log",
    ],
)
def test_post_fails_on_bad_log(tmp_path, name):
    result = run_post(tmp_path, name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_post_fails_without_log(tmp_path):
    result = post(dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "run.log" in result.stderr


def test_post_fails_without_signoff_dir():
    result = post({key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_transient_operating_point_fails():
    with pytest.raises(RecordError, match="transient"):
        parse(case("converter_transient_op.log"))


def table(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run(
        [sys.executable, "-m", "dorsap.post", "--table"],
        cwd=ROOT,
        env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_table_labels_each_column_and_signs_the_difference(tmp_path):
    text = case("converter_ideal.log").replace(" 464 3716 ", " 466 3732 ").replace(" 607 4860 ", " 605 4845 ")
    result = table(tmp_path, text)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["input", "(V)", "code", "fine", "ideal", "difference"]
    assert len(lines) == 9
    assert [line.split()[2] for line in lines[1:]][3:5] == ["466.000", "605.125"]
    differences = [line.split()[4] for line in lines[1:]]
    assert differences == ["+0", "+0", "+0", "+2", "-2", "+0", "+0", "+0"]


def test_table_of_a_truncated_log_fails(tmp_path):
    result = table(tmp_path, case("converter_truncated.log"))
    assert result.returncode != 0
    assert "truncated" in result.stderr


# latency

def test_latency_is_read_from_its_line():
    assert latency("inputs 8\nlatency 26\n") == 26


@pytest.mark.parametrize("text", ["inputs 8\n", "latency\n", "latency 2.5\n", "latency 26\nlatency 23\n"])
def test_latency_missing_garbled_or_twice_fails(text):
    with pytest.raises(RecordError):
        latency(text)


@pytest.mark.parametrize("shift", [-3, 1])
def test_post_refuses_codes_read_at_another_latency(tmp_path, shift):
    (tmp_path / "run.log").write_text(case("converter_ideal.log", package.latency(ROOT) + shift))
    result = post(dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "registers it after" in result.stderr


def test_post_refuses_a_log_without_latency(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "converter_ideal.log").read_text())
    result = post(dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert "latency" in result.stderr
