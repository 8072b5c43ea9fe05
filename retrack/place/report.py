# ----------------------------------------------------------------------------
# report.py   centroid arithmetic and placement report
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass
from itertools import groupby
from pathlib import Path

from .pattern import DUMMY, Pattern, PatternError

Point = tuple[float, float]


@dataclass
class Placed:
    group:  str
    x:      float
    y:      float
    row:    int
    weight: float = 1.0


# ---------------------------------------------------------- drawn pattern ---

def drawn_pattern(placed: list[Placed], shares: dict[str, int]) -> str:
    if not placed:
        raise PatternError("no fingers were placed")

    by_row: dict[int, list[Placed]] = {}
    for finger in placed:
        by_row.setdefault(finger.row, []).append(finger)

    rows = []
    for row in sorted(by_row):
        order = sorted(by_row[row], key=lambda finger: finger.x)
        letters = []
        for group, run in groupby(finger.group for finger in order):
            length = len(list(run))
            share = 1 if group == DUMMY else shares.get(group)
            if share is None:
                raise PatternError(f"row {row} holds group {group!r}, which has no finger share")
            if length % share:
                raise PatternError(
                    f"row {row} has a run of {length} {group} fingers, "
                    f"not a multiple of the share {share}")
            letters.append(group * (length // share))
        rows.append("".join(letters))
    return "/".join(rows)


# -------------------------------------------------------------- centroids ---

def _centroid(fingers: list[Placed]) -> Point:
    total = sum(finger.weight for finger in fingers)
    x = sum(finger.weight * finger.x for finger in fingers) / total
    y = sum(finger.weight * finger.y for finger in fingers) / total
    return x, y


def _group_errors(fingers: list[Placed]) -> dict[str, tuple[Point, float]]:
    # Each group is measured against the centroid of every other group together,
    # because that separation is what a linear gradient turns into mismatch.
    result = {}
    for group in sorted({finger.group for finger in fingers}):
        own = [finger for finger in fingers if finger.group == group]
        others = [finger for finger in fingers if finger.group != group]
        centre = _centroid(own)
        error = math.dist(centre, _centroid(others)) if others else 0.0
        result[group] = (centre, error)
    return result


def _round(value: float) -> float:
    value = round(value, 6)
    return 0.0 if value == 0 else value


def _point(point: Point) -> list[float]:
    return [_round(point[0]), _round(point[1])]


def _check_placed(asked: Pattern, placed: list[Placed]) -> None:
    if not placed:
        raise PatternError("no fingers were placed")

    for finger in placed:
        where = f"finger of group {finger.group!r} in row {finger.row}"
        if finger.group != DUMMY and finger.group not in asked.shares:
            raise PatternError(f"{where} is not a device of pattern {asked.text}")
        if isinstance(finger.row, bool) or not isinstance(finger.row, int):
            raise PatternError(f"{where} has a row index that is not an integer")
        if not (math.isfinite(finger.x) and math.isfinite(finger.y)):
            raise PatternError(f"{where} has a coordinate that is not finite")
        if not (math.isfinite(finger.weight) and finger.weight > 0):
            raise PatternError(f"{where} has weight {finger.weight}, which must be positive")

    if all(finger.group == DUMMY for finger in placed):
        raise PatternError("only dummies were placed")


# ----------------------------------------------------------------- report ---

def centroid_report(asked: Pattern, placed: list[Placed], centroid: bool = True,
                    grid_um: float = 0.005) -> dict:
    _check_placed(asked, placed)
    if not (math.isfinite(grid_um) and grid_um > 0):
        raise PatternError(f"grid {grid_um} um must be positive")

    tolerance = grid_um / 2
    drawn = drawn_pattern(placed, asked.shares)
    devices = [finger for finger in placed if finger.group != DUMMY]
    row_numbers = sorted({finger.row for finger in devices})

    # array and row centroids
    array = _group_errors(devices)
    by_row = {row: _group_errors([finger for finger in devices if finger.row == row])
              for row in row_numbers}

    groups = {}
    for group, (centre, error) in array.items():
        rows = []
        for row in row_numbers:
            if group in by_row[row]:
                row_centre, row_error = by_row[row][group]
                rows.append({"row":         row,
                             "centroid_um": _point(row_centre),
                             "error_um":    _round(row_error)})
        groups[group] = {"fingers":     sum(1 for finger in devices if finger.group == group),
                         "centroid_um": _point(centre),
                         "error_um":    _round(error),
                         "rows":        rows}

    common_rows = [{"row": row,
                    "common_centroid_um": _point(_centroid([finger for finger in devices
                                                            if finger.row == row]))}
                   for row in row_numbers]

    # rejection
    reasons = []
    if centroid:
        for group, entry in groups.items():
            if entry["error_um"] > tolerance:
                reasons.append(
                    f"group {group} error {entry['error_um']:g} um exceeds {tolerance:g} um")
            for row_entry in entry["rows"]:
                if row_entry["error_um"] > tolerance:
                    reasons.append(
                        f"group {group} row {row_entry['row']} error "
                        f"{row_entry['error_um']:g} um exceeds {tolerance:g} um")
    if drawn != asked.text:
        reasons.append(f"drawn pattern {drawn} differs from {asked.text}")

    return {"pattern_asked":      asked.text,
            "pattern_drawn":      drawn,
            "centroid_required":  bool(centroid),
            "grid_um":            _round(grid_um),
            "tolerance_um":       _round(tolerance),
            "common_centroid_um": _point(_centroid(devices)),
            "groups":             groups,
            "rows":               common_rows,
            "rejected":           bool(reasons),
            "reasons":            reasons}


# -------------------------------------------------------------- composite ---

def shift_box(box, dx: float, dy: float) -> list[float]:
    x0, y0, x1, y1 = box
    return [_round(x0 + dx), _round(y0 + dy), _round(x1 + dx), _round(y1 + dy)]


def compose(name: str, parts: list) -> dict:
    """Report of a cell built from primitives, each given as (instance, report, (dx, dy))."""
    if not parts:
        raise ValueError(f"composite {name} has no parts")

    entries, reasons = [], []
    asked = {"rings": [], "dummies": 0, "shields": []}
    for instance, report, (dx, dy) in parts:
        if any(entry["instance"] == instance for entry in entries):
            raise ValueError(f"instance {instance} is placed twice in {name}")
        if "asked" not in report:
            raise ValueError(f"the report of instance {instance} has no 'asked'")
        if not all(isinstance(value, (int, float)) and math.isfinite(value)
                   for value in (dx, dy)):
            raise ValueError(f"instance {instance} has an offset that is not finite")

        # what the part asked for, moved into the composite
        part = report["asked"]
        for ring in part["rings"]:
            asked["rings"].append({**ring, "box_um": shift_box(ring["box_um"], dx, dy)})
        asked["dummies"] += part["dummies"]
        for shield in part["shields"]:
            asked["shields"].append({**shield, "box_um": shift_box(shield["box_um"], dx, dy)})

        entries.append({"instance": instance, "offset_um": [_round(dx), _round(dy)],
                        "report": report})
        reasons += [f"{instance}: {reason}" for reason in report.get("reasons", [])]

    return {"cell":     name,
            "parts":    entries,
            "asked":    asked,
            "rejected": any(entry["report"].get("rejected") is not False for entry in entries),
            "reasons":  reasons}


def write_report(report: dict, path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=2, sort_keys=True, allow_nan=False) + "\n")
    return path
