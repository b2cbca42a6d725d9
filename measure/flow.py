"""Figures of the routed sequencer from the reports of the stock OpenROAD flow.

Slack comes from the corner report that flow/final_report.tcl writes after the flow's own final
report, on the extracted parasitics: for each corner and check, one table of the worst slack of
each path group. The routing figure is the detailed router's DRC count, from its report, plus
the nets that its antenna check still finds, from its metrics. Power is the total of the flow's
own power report at one corner.
"""

import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
POWER_CORNER = "fast"
SUBFOLDER = os.path.join("sky130hd", "sequencer", "base")


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: not a number: {text}") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: not finite: {text}")
    return value


def corner_slacks(path):
    """{corner: {"setup": ns, "hold": ns}}, the least slack over the path groups."""
    slacks = {}
    section = None
    for count, line in enumerate(read(path).splitlines(), 1):
        words = line.split()
        where = f"{path}:{count}"
        if not words or set(line.strip()) == {"-"}:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in ("setup", "hold"):
                raise FlowError(f"{where}: expected 'corner NAME setup|hold': {line.strip()}")
            if words[2] in slacks.get(words[1], {}):
                raise FlowError(f"{where}: {words[1]} {words[2]} given twice")
            section = (words[1], words[2])
            slacks.setdefault(section[0], {})
            continue
        if words[:2] == ["Group", "Slack"]:
            continue
        if section is None:
            raise FlowError(f"{where}: a line before the first corner: {line.strip()}")
        if words[-1] in ("(MET)", "(VIOLATED)"):
            words = words[:-1]
        if len(words) < 2:
            raise FlowError(f"{where}: expected 'GROUP SLACK': {line.strip()}")
        value = number(words[-1], where)
        corner, check = section
        slacks[corner][check] = min(value, slacks[corner].get(check, math.inf))
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if check not in slacks.get(corner, {}):
                raise FlowError(f"{path}: no {check} slack at the {corner} corner")
    return slacks


def worst_slacks(slacks):
    """(setup, hold): the least of each over the slow and fast corners."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no slack at the {' and '.join(missing)} corner")
    return tuple(min(slacks[corner][check] for corner in CORNERS) for check in ("setup", "hold"))


def drc_count(path):
    """Markers in the detailed router's DRC report; an empty report is a clean route."""
    text = read(path)
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE | re.IGNORECASE))
    if text.strip() and not count:
        raise FlowError(f"{path}: text but no 'violation type' entry")
    return count


def metrics(path):
    try:
        found = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON: {error}") from None
    if not isinstance(found, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return found


def metric(table, key, path):
    if key not in table:
        raise FlowError(f"{path}: no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is not a number: {value!r}")
    return value


def route_violations(drc_report, route_metrics):
    """Detailed route DRC markers plus nets that break the antenna rule after routing."""
    markers = drc_count(drc_report)
    table = metrics(route_metrics)
    counted = metric(table, "detailedroute__route__drc_errors", route_metrics)
    if counted != markers:
        raise FlowError(f"{drc_report} holds {markers} markers, {route_metrics} says {counted:g}")
    antenna = metric(table, "detailedroute__antenna__violating__nets", route_metrics)
    if antenna < 0 or antenna != int(antenna):
        raise FlowError(f"{route_metrics}: antenna count {antenna!r}")
    return markers + int(antenna)


def total_power(path, corner):
    """Total power in W at one corner, from the report_power section of the final report."""
    text = read(path)
    # timing paths above the power section carry their own 'Corner:' lines
    headings = list(re.finditer(r"^\S.*\breport_power\s*$", text, re.MULTILINE))
    if not headings:
        raise FlowError(f"{path}: no report_power section")
    section = text[headings[-1].end():].split("=" * 20)[0]
    totals = []
    for part in re.split(r"^Corner:\s*", section, flags=re.MULTILINE)[1:]:
        name, _, body = part.partition("\n")
        if name.strip() != corner:
            continue
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["Total"]:
                if len(words) < 5:
                    raise FlowError(f"{path}: short Total line at {corner}: {line.strip()}")
                totals.append(number(words[4], f"{path}, total power at {corner}"))
                break
    if len(totals) != 1:
        raise FlowError(f"{path}: {len(totals)} power totals at the {corner} corner, expected 1")
    if totals[0] <= 0:
        raise FlowError(f"{path}: total power {totals[0]} W at {corner}")
    return totals[0]


def figures(work):
    reports = os.path.join(work, "reports", SUBFOLDER)
    logs = os.path.join(work, "logs", SUBFOLDER)
    setup, hold = worst_slacks(corner_slacks(os.path.join(reports, "6_corners.rpt")))
    violations = route_violations(os.path.join(reports, "5_route_drc.rpt"),
                                  os.path.join(logs, "5_2_route.json"))
    power = total_power(os.path.join(reports, "6_finish.rpt"), POWER_CORNER)
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": violations,
        "power_uw": power * 1e6,
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.flow WORK", file=sys.stderr)
        return 2
    try:
        found = figures(arguments[0])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    print(f"power_uw = {found['power_uw']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
