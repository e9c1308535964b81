# ============================================================================
# flow_report.py  slack and routing faults of the sequencer flow
# ============================================================================
import json
import re
import sys
from pathlib import Path

from .sdata import MeasurementError, print_figure

CORNERS = ("slow", "fast")
DESIGN_PATH = Path("sky130hd") / "wake_seq" / "base"

HEADER = re.compile(r"^corner\s+(\S+)\s+(max|min)$")
GROUP_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


def read_corner_slack(path, corners=CORNERS):
    """Worst slack of every path group, per corner and delay, from corner_slack.tcl's report."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no corner slack report")

    tables = {}
    current = None
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        header = HEADER.match(line)
        if header:
            current = (header.group(1), header.group(2))
            if current in tables:
                raise MeasurementError(f"{path}:{number}: {line!r} given twice")
            tables[current] = []
            continue
        if not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        row = GROUP_ROW.match(line)
        if current is None or not row:
            raise MeasurementError(f"{path}:{number}: unreadable line {line!r}")
        tables[current].append(float(row.group(2)))

    slack = {}
    for corner in corners:
        for delay in ("max", "min"):
            values = tables.get((corner, delay))
            if not values:
                raise MeasurementError(f"{path}: no {delay} paths at corner {corner}")
            slack[(corner, delay)] = min(values)
    extra = sorted(set(name for name, _ in tables) - set(corners))
    if extra:
        raise MeasurementError(f"{path}: corners {extra} not expected")
    return slack


def worst_slack(slack):
    """Worst setup and hold slack over the corners."""
    setup = min(value for (_, delay), value in slack.items() if delay == "max")
    hold = min(value for (_, delay), value in slack.items() if delay == "min")
    return setup, hold


def read_metrics(path, keys):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no metrics file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from error
    values = {}
    for key in keys:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise MeasurementError(f"{path}: no count {key}")
        values[key] = value
    return values


def count_drc_report(path):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no detailed route DRC report")
    return sum(1 for line in path.read_text().splitlines()
               if line.strip().startswith("violation type:"))


def route_violations(route_metrics, drc_report):
    """Detailed-route DRC violations plus nets that break the antenna rule.

    The metrics file gives the antenna count of the last check_antennas,
    which runs after every repair, so an earlier count that was repaired
    does not add up.
    """
    metrics = read_metrics(route_metrics, ("detailedroute__route__drc_errors",
                                           "detailedroute__antenna__violating__nets"))
    drc = max(metrics["detailedroute__route__drc_errors"], count_drc_report(drc_report))
    return drc + metrics["detailedroute__antenna__violating__nets"]


def figures(work):
    work = Path(work)
    reports = work / "reports" / DESIGN_PATH
    logs = work / "logs" / DESIGN_PATH
    setup, hold = worst_slack(read_corner_slack(reports / "6_corner_slack.rpt"))
    violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    return setup, hold, violations


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m indigo_vane.flow_report FLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        setup, hold, violations = figures(argv[1])
        print_figure("setup_slack_ns", setup)
        print_figure("hold_slack_ns", hold)
    except MeasurementError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
