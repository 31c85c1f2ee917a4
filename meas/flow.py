#------------------------------------------------------------------------------
# flow.py  Violations and slack of the routed trim logic
#------------------------------------------------------------------------------
"""Usage: python3 -m meas.flow RUN. RUN is the folder that flow/run.sh made."""

import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

STAGE = os.path.join("ihp-sg13g2", "trim_ctrl", "base")
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# A slack this large means that no path was timed.
LARGEST_SLACK_NS = 1.0e5


class BadData(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise BadData(f"{path} is missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


# ---- detailed routing

def route_markers(run):
    """Violations left by the detailed router, from its report and its metrics."""
    text = read(os.path.join(run, "reports", STAGE, "5_route_drc.rpt"))
    kinds = len(re.findall(r"^violation type:", text, re.MULTILINE))
    boxes = len(re.findall(r"^\s*bbox = ", text, re.MULTILINE))
    if kinds != boxes or (text.strip() and kinds == 0):
        raise BadData("5_route_drc.rpt is not a list of violations")

    path = os.path.join(run, "logs", STAGE, "5_2_route.json")
    try:
        metrics = json.loads(read(path))
    except ValueError:
        raise BadData(f"{path} is not JSON")
    counts = {}
    for key in ("detailedroute__route__drc_errors",
                "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise BadData(f"5_2_route.json has no count {key}")
        counts[key] = value
    if counts["detailedroute__route__drc_errors"] != kinds:
        raise BadData("the router's report and metrics disagree on its violations")
    return kinds, counts["detailedroute__antenna__violating__nets"]


# ---- layout rules

def drc_markers(run):
    """Markers in the KLayout report database, with the number of rules run."""
    path = os.path.join(run, "drc.lyrdb")
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError:
        raise BadData(f"{path} is not a report database")
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise BadData(f"{path} is not a report database")
    rules = len(categories.findall("category"))
    if rules == 0:
        raise BadData(f"{path} lists no rule")
    return len(items.findall("item")), rules


# ---- timing

def corner_slack(run, corner):
    """Worst setup and hold slack in ns that sta.tcl printed at one corner."""
    text = read(os.path.join(run, f"sta_{corner}.log"))
    slack = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise BadData(f"sta_{corner}.log has no single value of {name}")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise BadData(f"sta_{corner}.log: {name} {found[0]} is no timed path")
        slack[name] = value
    return slack


def worst_slack(run):
    per_corner = {corner: corner_slack(run, corner) for corner in CORNERS}
    worst = {name: min(per_corner[corner][name] for corner in CORNERS)
             for name in ("setup_slack_ns", "hold_slack_ns")}
    return worst, per_corner


# ---- figures

def figures(run):
    routing, antenna = route_markers(run)
    markers, rules = drc_markers(run)
    worst, per_corner = worst_slack(run)
    notes = [f"router {routing}, antenna nets {antenna}, "
             f"KLayout markers {markers} over {rules} rules"]
    for corner in CORNERS:
        notes.append(f"{corner}: setup {per_corner[corner]['setup_slack_ns']:.4f} ns, "
                     f"hold {per_corner[corner]['hold_slack_ns']:.4f} ns")
    values = {"violations": routing + antenna + markers}
    values.update(worst)
    return values, notes


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        values, notes = figures(argv[1])
    except BadData as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for line in notes:
        print(f"note: {line}")
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
