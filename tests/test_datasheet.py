import pytest

from dorsap.datasheet import DatasheetError, margin, read_table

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
