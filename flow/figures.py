import argparse
import json
import math
import sys
from pathlib import Path

USER_PORTS = [f"d[{bit}]" for bit in range(10)] + [f"df[{bit}]" for bit in range(3)] + ["valid", "ovr"]
# the fast corner (1.95 V) gives the higher power of the two
POWER_CORNER = "fast"
FLOW_PERIOD_NS = 10.0
TYPICAL_PERIOD_NS = 5.0

# the flow's final slack and the one from timing.tcl must agree this closely
AGREEMENT_NS = 0.005


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def metric(text, key, where):
    # the flow's metrics files can repeat a key, so a key must appear once
    try:
        pairs = json.loads(text, object_pairs_hook=list)
    except ValueError:
        raise ReportError(f"{where}: not JSON") from None
    values = [value for name, value in pairs if name == key] if isinstance(pairs, list) else []
    if len(values) != 1:
        raise ReportError(f"{where}: {key} appears {len(values)} times")
    value = values[0]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{where}: {key} is not a number")
    return number(str(value), where)


def power_watts(text, corner, where):
    # the report_power section holds one table after each "Corner: NAME" line
    lines = text.splitlines()
    section = [index for index, line in enumerate(lines) if line.endswith(" report_power")]
    if len(section) != 1:
        raise ReportError(f"{where}: {len(section)} report_power sections")
    in_corner = False
    for line in lines[section[0] + 1:]:
        if line.startswith("===="):
            break
        if line.startswith("Corner:"):
            in_corner = line == f"Corner: {corner}"
            continue
        fields = line.split()
        if in_corner and fields[:1] == ["Total"]:
            if len(fields) < 5:
                raise ReportError(f"{where}: short Total line '{line}'")
            return number(fields[4], where)
    raise ReportError(f"{where}: no total power for corner {corner}")


def store(mapping, key, value, where):
    if key in mapping:
        raise ReportError(f"{where}: {key} is listed twice")
    mapping[key] = value


def timing(text, where):
    period = None
    slack = {}
    outputs = {}
    loads = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "period" and len(fields) == 2 and period is None:
            period = number(fields[1], where)
        elif fields[0] == "slack" and len(fields) == 6 and fields[2::2] == ["setup", "hold"]:
            store(slack, fields[1], (number(fields[3], where), number(fields[5], where)), where)
        elif fields[0] == "output" and len(fields) == 7 and fields[3::2] == ["min", "max"]:
            store(outputs, (fields[1], fields[2]), (number(fields[4], where), number(fields[6], where)), where)
        elif fields[0] == "load" and len(fields) == 3:
            store(loads, fields[1], number(fields[2], where), where)
        else:
            raise ReportError(f"{where}: unexpected line '{line}'")
    if period is None or not slack:
        raise ReportError(f"{where}: no period or no slack")
    for corner in slack:
        missing = [port for port in USER_PORTS if (corner, port) not in outputs]
        if missing:
            raise ReportError(f"{where}: no output timing for {', '.join(missing)} at {corner}")
    if sorted(loads) != sorted(USER_PORTS):
        raise ReportError(f"{where}: loads are not listed for exactly the user ports")
    return period, slack, outputs, loads


def check_period(period, expected, where):
    if abs(period - expected) > 1e-6:
        raise ReportError(f"{where}: timed at {period} ns, not {expected} ns")


def figures(logs, reports):
    final = Path(logs) / "6_report.json"
    route = Path(logs) / "5_2_route.json"
    finish = Path(reports) / "6_finish.rpt"
    corners_report = Path(reports) / "timing_corners.rpt"
    typical_report = Path(reports) / "timing_typical.rpt"

    final_text = read(final)
    setup = metric(final_text, "finish__timing__setup__ws", final)
    hold = metric(final_text, "finish__timing__hold__ws", final)
    # the core box that holds the rows, not the die nor the placed cells
    core_area = metric(final_text, "finish__design__core__area", final)
    violations = metric(read(route), "detailedroute__route__drc_errors", route)
    if violations != int(violations) or violations < 0:
        raise ReportError(f"{route}: {violations} is not a count")
    power = power_watts(read(finish), POWER_CORNER, finish)

    period, slack, outputs, loads = timing(read(corners_report), corners_report)
    check_period(period, FLOW_PERIOD_NS, corners_report)
    if sorted(slack) != ["fast", "slow"]:
        raise ReportError(f"{corners_report}: corners {sorted(slack)}, not fast and slow")
    for name, flow_value, own_value in (
        ("setup", setup, min(value[0] for value in slack.values())),
        ("hold", hold, min(value[1] for value in slack.values())),
    ):
        if abs(flow_value - own_value) > AGREEMENT_NS:
            raise ReportError(f"{name} slack {flow_value} ns in {final} but {own_value} ns in {corners_report}")

    typical_period, typical_slack, _, _ = timing(read(typical_report), typical_report)
    check_period(typical_period, TYPICAL_PERIOD_NS, typical_report)
    if list(typical_slack) != ["typical"]:
        raise ReportError(f"{typical_report}: corners {list(typical_slack)}, not typical")

    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "drc_violations": int(violations),
        "core_area_um2": core_area,
        "power_uw": power * 1e6,
        "typ_setup_slack_5ns_ns": typical_slack["typical"][0],
        "output_delay_min_ns": min(value[0] for value in outputs.values()),
        "output_delay_max_ns": max(value[1] for value in outputs.values()),
    }, slack, outputs, loads


def formatted(value):
    if isinstance(value, int):
        return str(value)
    # adding zero turns a rounded -0.0 into 0.0
    return f"{round(value, 4) + 0.0:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of the controller's flow run.")
    parser.add_argument("logs", help="the flow's LOG_DIR")
    parser.add_argument("reports", help="the flow's REPORTS_DIR")
    arguments = parser.parse_args(argv)
    try:
        values, slack, outputs, loads = figures(arguments.logs, arguments.reports)
    except ReportError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    for corner in sorted(slack):
        delays = [value for (name, _), value in outputs.items() if name == corner]
        print(f"# {corner}: setup slack {slack[corner][0]:.3f} ns, hold slack {slack[corner][1]:.3f} ns, "
              f"clock to output {min(low for low, _ in delays):.3f} to {max(high for _, high in delays):.3f} ns")
    load = f"{min(loads.values()):g}" if len(set(loads.values())) == 1 else \
        f"{min(loads.values()):g} to {max(loads.values()):g}"
    print(f"# output timing from CLK rise at the pin with {load} fF on d, df, valid and ovr, "
          f"power at the {POWER_CORNER} corner")
    for name, value in values.items():
        print(f"{name} = {formatted(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
