import pytest

from dorsap.datasheet import DatasheetError, margin, read_cases, read_sweep, read_table

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain | at least 66 | 70.2 | dB | ss_hot | 70.2 | 76.2 | met |
| Error | at most 0.1 | 0.0183 | % | ss_hot | 0.0001 | 0.0183 | met |
"""


def test_table_rows_by_header(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = read_table(path)
    assert [row["Worst"] for row in rows] == ["70.2", "0.0183"]
    assert rows[1]["Where"] == "ss_hot"


def test_table_with_a_short_row_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + "| Broken | at most 1 |\n")
    with pytest.raises(DatasheetError, match="cells"):
        read_table(path)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("no table here\n")
    with pytest.raises(DatasheetError):
        read_table(path)


@pytest.mark.parametrize(
    "spec, worst, expected",
    [
        ({"min": 66}, "70.2", "+4.2"),
        ({"min": 66}, "64", "-2"),
        ({"max": 0.1}, "0.0183", "+0.0817"),
        ({"max": 0.1}, "0.15", "-0.05"),
        ({}, "1.3", ""),
        ({"max": 1}, "", ""),
    ],
)
def test_margin_is_positive_when_met(spec, worst, expected):
    assert margin(spec, worst) == expected


SWEEP = """cycles,frequency_hz,sndr_db,snr_db,sfdr_db
1999,2440185.5,58.1,60.2,63.0
211,257568.4,60.6,60.7,78.1
"""


def test_sweep_in_rising_frequency(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(SWEEP)
    rows = read_sweep(path)
    assert [row["cycles"] for row in rows] == [211, 1999]
    assert rows[1]["sndr_db"] == 58.1


def test_sweep_with_other_columns_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(SWEEP.replace("sfdr_db", "thd_db"))
    with pytest.raises(DatasheetError, match="columns"):
        read_sweep(path)


def test_sweep_with_nan_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(SWEEP.replace("58.1", "nan"))
    with pytest.raises(DatasheetError, match="finite"):
        read_sweep(path)


def test_sweep_of_one_tone_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(SWEEP.splitlines()[:2]) + "\n")
    with pytest.raises(DatasheetError, match="two or more"):
        read_sweep(path)


CASES = "name,kind,gain_error,g_true,figure,noise\ndc_0.1_high,dc,0.02,0.98,0.01,0.005\nsine_low,sine,-0.02,1.02,0.03,0.04\n"


def calibration_run(tmp_path, cases=CASES, trace="0 1.0\n4095 0.981\n"):
    (tmp_path / "cases.csv").write_text(cases)
    for name in ("dc_0.1_high", "sine_low"):
        (tmp_path / f"{name}.trace").write_text(trace)
    return tmp_path


def test_calibration_cases_with_their_traces(tmp_path):
    cases = read_cases(calibration_run(tmp_path))
    assert [(name, kind, error, scale) for name, kind, error, scale, _ in cases] == [
        ("dc_0.1_high", "dc", 0.02, 0.98),
        ("sine_low", "sine", -0.02, 1.02),
    ]
    assert cases[0][4][-1].tolist() == [4095, 0.981]


@pytest.mark.parametrize(
    "cases, trace",
    [
        (CASES.replace("g_true", "scale"), "0 1.0\n4095 0.981\n"),
        (CASES.replace("0.98,", "nan,"), "0 1.0\n4095 0.981\n"),
        ("name,kind,gain_error,g_true,figure,noise\n", "0 1.0\n4095 0.981\n"),
        (CASES, "0 1.0\n"),
        (CASES, "0 1.0\n4095 nan\n"),
    ],
)
def test_calibration_cases_refuse_garbled_input(tmp_path, cases, trace):
    with pytest.raises((DatasheetError, ValueError)):
        read_cases(calibration_run(tmp_path, cases, trace))


def test_calibration_case_without_its_trace_fails(tmp_path):
    run = calibration_run(tmp_path)
    (run / "sine_low.trace").unlink()
    with pytest.raises(OSError):
        read_cases(run)
