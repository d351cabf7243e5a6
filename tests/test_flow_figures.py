import json

import pytest

from flow import figures

PATH_TEXT = """\
Startpoint: comp1 (input port clocked by clk)
Corner: fast
Total                  9.99e-01   9.99e-01   9.99e-01   9.99e-01 100.0%
"""

POWER_TEXT = """\
==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.54e-04   4.47e-06   7.00e-11   1.58e-04  41.8%
Total                  2.94e-04   8.45e-05   2.80e-10   3.78e-04 100.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
----------------------------------------------------------------
Total                  4.38e-04   1.26e-04   2.64e-09   5.64e-04 100.0%
                          77.7%      22.3%       0.0%

==========================================================================
finish report_design_area
"""


def timing_text(period, corners, slow_delays=(1.8, 2.1), fast_delays=(0.6, 0.7)):
    lines = [f"period {period}"]
    delays = {"slow": slow_delays, "fast": fast_delays, "typical": (0.9, 1.0)}
    setups = {"slow": 0.585, "fast": 1.946, "typical": -0.5}
    holds = {"slow": 0.716, "fast": 0.212, "typical": 0.3}
    for corner in corners:
        lines.append(f"slack {corner} setup {setups[corner]} hold {holds[corner]}")
        for port in figures.USER_PORTS:
            low, high = delays[corner]
            lines.append(f"output {corner} {port} min {low} max {high}")
    lines += [f"load {port} 20.0" for port in figures.USER_PORTS]
    return "\n".join(lines) + "\n"


def write_run(folder, setup=0.585, hold=0.212, typical_period=5.0, corners_text=None):
    logs = folder / "logs"
    reports = folder / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup,
        "finish__timing__hold__ws": hold,
        "finish__design__core__area": 5675.44,
    }))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    (reports / "6_finish.rpt").write_text(PATH_TEXT + POWER_TEXT)
    (reports / "timing_corners.rpt").write_text(corners_text or timing_text(10.0, ["slow", "fast"]))
    (reports / "timing_typical.rpt").write_text(timing_text(typical_period, ["typical"]))
    return str(logs), str(reports)


def test_power_is_read_from_the_named_corner_of_the_power_section():
    text = PATH_TEXT + POWER_TEXT
    assert figures.power_watts(text, "fast", "test") == pytest.approx(5.64e-4)
    assert figures.power_watts(text, "slow", "test") == pytest.approx(3.78e-4)


def test_power_of_a_missing_corner_fails():
    with pytest.raises(figures.ReportError):
        figures.power_watts(POWER_TEXT, "typical", "test")


def test_figures_of_a_complete_run(tmp_path):
    values, slack, _, loads = figures.figures(*write_run(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(0.585)
    assert values["hold_slack_ns"] == pytest.approx(0.212)
    assert values["drc_violations"] == 0
    assert values["core_area_um2"] == pytest.approx(5675.44)
    assert values["power_uw"] == pytest.approx(564.0)
    assert values["typ_setup_slack_5ns_ns"] == pytest.approx(-0.5)
    assert values["output_delay_min_ns"] == pytest.approx(0.6)
    assert values["output_delay_max_ns"] == pytest.approx(2.1)
    assert sorted(slack) == ["fast", "slow"]
    assert set(loads.values()) == {20.0}


@pytest.mark.parametrize("slow, fast", [((0.5, 2.4), (0.7, 0.9)), ((0.7, 0.9), (0.5, 2.4))])
def test_output_delays_are_the_extremes_whichever_corner_holds_them(tmp_path, slow, fast):
    text = timing_text(10.0, ["slow", "fast"], slow, fast)
    values = figures.figures(*write_run(tmp_path, corners_text=text))[0]
    assert values["output_delay_min_ns"] == pytest.approx(0.5)
    assert values["output_delay_max_ns"] == pytest.approx(2.4)


def test_a_disagreement_with_the_flow_fails(tmp_path):
    with pytest.raises(figures.ReportError, match="setup slack"):
        figures.figures(*write_run(tmp_path, setup=0.4))


def test_a_typical_run_at_the_wrong_period_fails(tmp_path):
    with pytest.raises(figures.ReportError, match="not 5.0 ns"):
        figures.figures(*write_run(tmp_path, typical_period=10.0))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("max 2.1", "max nan", 1),
    lambda text: text.replace("max 2.1", "max 2.1x", 1),
    lambda text: "\n".join(line for line in text.splitlines() if "ovr" not in line),
    lambda text: text + "slack slow\n",
])
def test_a_garbled_timing_report_fails(tmp_path, change):
    text = change(timing_text(10.0, ["slow", "fast"]))
    with pytest.raises(figures.ReportError):
        figures.figures(*write_run(tmp_path, corners_text=text))


def test_a_missing_report_stops_the_printout(tmp_path, capsys):
    logs, reports = write_run(tmp_path)
    (tmp_path / "reports" / "timing_typical.rpt").unlink()
    assert figures.main([logs, reports]) == 1
    assert "=" not in capsys.readouterr().out


def test_the_printout_names_every_figure_once(tmp_path, capsys):
    assert figures.main(list(write_run(tmp_path))) == 0
    printed = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert printed == ["setup_slack_ns", "hold_slack_ns", "drc_violations", "core_area_um2", "power_uw",
                       "typ_setup_slack_5ns_ns", "output_delay_min_ns", "output_delay_max_ns"]


@pytest.mark.parametrize("text", [
    '{"finish__timing__setup__ws": 0.5, "finish__timing__setup__ws": 0.7}',
    '{"finish__timing__setup__ws": "0.5"}',
    '{"finish__timing__setup__ws": NaN}',
    '{}',
    'finish__timing__setup__ws 0.5',
])
def test_a_metric_that_is_not_one_number_fails(text):
    with pytest.raises(figures.ReportError):
        figures.metric(text, "finish__timing__setup__ws", "test")


def test_a_corner_listed_twice_fails(tmp_path):
    text = timing_text(10.0, ["slow", "fast"]) + "slack slow setup 9.0 hold 9.0\n"
    with pytest.raises(figures.ReportError, match="twice"):
        figures.figures(*write_run(tmp_path, corners_text=text))
