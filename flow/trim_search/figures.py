import json
import re
import sys
from pathlib import Path

DESIGN = "ihp-sg13g2/trim_search/base"
CORNERS = ("slow", "fast")
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")
LARGEST_SLACK_NS = 100.0


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def drc_markers(text):
    """Markers in the detailed router's DRC report, which is empty when the route is clean."""
    markers = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and markers == 0:
        raise FlowError("DRC report is not empty but holds no marker")
    return markers


def antenna_violations(text):
    metrics = json.loads(text)
    try:
        return int(metrics["detailedroute__antenna__violating__nets"]) + \
            int(metrics["detailedroute__antenna__violating__pins"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"antenna metrics unreadable ({error})") from None


def timing(text, corner):
    """Slack and electrical counts from one corner's report, every line 'name value'."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise FlowError(f"unparsed timing line at {corner}: {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise FlowError(f"unparsed timing value at {corner}: {line!r}") from None
    names = [f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns"]
    names += [f"{check}_violations_{corner}" for check in ELECTRICAL]
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"timing at {corner} lacks {', '.join(missing)}")

    # An unconstrained design reports an infinite slack, which must not read as a pass.
    for name in names[:2]:
        if not abs(values[name]) < LARGEST_SLACK_NS:
            raise FlowError(f"{name} is {values[name]}: no timed path")
    return values


def figures(work):
    work = Path(work)
    drc = drc_markers(read(work / "reports" / DESIGN / "5_route_drc.rpt"))
    antenna = antenna_violations(read(work / "logs" / DESIGN / "5_2_route.json"))
    result = {"drc_markers": drc, "antenna_violations": antenna}
    electrical = 0
    for corner in CORNERS:
        values = timing(read(work / f"timing_{corner}.rpt"), corner)
        electrical += sum(int(values[f"{check}_violations_{corner}"]) for check in ELECTRICAL)
        result[f"setup_slack_{corner}_ns"] = values[f"setup_slack_{corner}_ns"]
        result[f"hold_slack_{corner}_ns"] = values[f"hold_slack_{corner}_ns"]
    result["electrical_violations"] = electrical
    result["violations"] = drc + antenna + electrical
    return result


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: figures.py WORK_FOLDER")
    try:
        result = figures(argv[1])
    except (FlowError, json.JSONDecodeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"routing: {result['drc_markers']} DRC markers, {result['antenna_violations']} antenna violations; "
          f"{result['electrical_violations']} slew, capacitance or fanout violations at both corners")
    print(f"violations = {result['violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {result[f'setup_slack_{corner}_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {result[f'hold_slack_{corner}_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
