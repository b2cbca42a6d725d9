import csv
import math
import os
import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# the table keeps six digits, the log six as well
AGREEMENT = 2e-6


class SweepError(ValueError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise SweepError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_where(text):
    """'ss_cold iph=100n' as ('ss_cold', {'iph': '100n'})."""
    words = text.split()
    if not words or "=" in words[0]:
        raise SweepError(f"where '{text}' names no corner")
    at = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value or name in at:
            raise SweepError(f"where '{text}' not understood")
        at[name] = value
    return words[0], at


def read_values(path, row):
    """Points of one row in a run's spec/values.csv, as (corner, at, value)."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no such file")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        fields = set(reader.fieldnames or [])
        table = list(reader)
    if not {"row", "where", "value"} <= fields:
        raise SweepError(f"{path}: header lacks row, where or value")
    points = []
    seen = set()
    for line in table:
        if line["row"] != row:
            continue
        corner, at = parse_where(line["where"] or "")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise SweepError(f"{path}: value '{line['value']}' at {line['where']} not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}: value {value} at {line['where']}")
        if line["where"] in seen:
            raise SweepError(f"{path}: {line['where']} twice")
        seen.add(line["where"])
        points.append((corner, at, value))
    if not points:
        raise SweepError(f"{path}: no row {row}")
    return points


def read_log(path, name):
    """A figure that ngspice printed once in a run's log."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no such file")
    found = []
    with open(path, errors="replace") as stream:
        for line in stream:
            words = line.split()
            if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
                found.append(words[2])
    if len(found) != 1:
        raise SweepError(f"{path}: {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise SweepError(f"{path}: {name} = {found[0]}") from None
    if not math.isfinite(value):
        raise SweepError(f"{path}: {name} = {value}")
    return value


def run_folder(run, bench, corner, at):
    name = "_".join([corner] + [f"{key}_{value}" for key, value in at.items()])
    return os.path.join(run, "spec", bench, name)


def figure(run, row, bench, name, sweep):
    """Each corner's (x, value) points, x the swept parameter, from the table and the run logs.

    Every point in spec/values.csv must match its run's log, and every corner must hold the
    same values of the swept parameter.
    """
    series = {}
    for corner, at, value in read_values(os.path.join(run, "spec", "values.csv"), row):
        if set(at) != {sweep}:
            raise SweepError(f"{corner} {at}: swept over {sorted(at)}, not {sweep} alone")
        logged = read_log(os.path.join(run_folder(run, bench, corner, at), "run.log"), name)
        if abs(logged - value) > AGREEMENT:
            raise SweepError(f"{corner} {sweep}={at[sweep]}: table {value}, log {logged}")
        series.setdefault(corner, []).append((spice_number(at[sweep]), value))
    for corner in series:
        series[corner].sort()
    grids = {tuple(x for x, _ in points) for points in series.values()}
    if len(grids) != 1:
        raise SweepError(f"corners hold different {sweep} values: " +
                         "; ".join(f"{corner} {len(points)}" for corner, points in series.items()))
    return series


def view(run, cell):
    """'extracted' when the run simulated the cell from its layout, else 'schematic'."""
    path = os.path.join(run, "netlists", f"{cell}.spice")
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no such file")
    with open(path) as stream:
        first = stream.readline()
    return "extracted" if "extracted" in first.lower() else "schematic"
