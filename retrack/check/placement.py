# ----------------------------------------------------------------------------
# placement.py   placement report check
# ----------------------------------------------------------------------------
import json
import math
from pathlib import Path

REQUIRED  = ["pattern_asked", "pattern_drawn", "rejected", "groups", "reasons"]
COMPOSITE = ["parts", "rejected", "reasons"]

# float noise allowed on the centroid tolerance
SLACK_UM = 1e-9


def check_placement(path):
    """Failures of the placement check on one report, empty when it passes."""
    try:
        return _check(Path(path))
    except Exception as error:
        return [f"check crashed: {type(error).__name__}: {error}"]


def _check(path):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        return [f"cannot read the file: {getattr(error, 'strerror', None) or error}"]
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        return [f"not a valid report: {error.msg} (line {error.lineno}, column {error.colno})"]
    if not isinstance(report, dict):
        return ["not a valid report: the top level is not an object"]
    return judge(report)


def judge(report):
    if "parts" in report:
        return _judge_composite(report)
    return _judge_leaf(report)


# -------------------------------------------------------------- composite ---

def _judge_composite(report):
    missing = [key for key in COMPOSITE if key not in report]
    if missing:
        return [f"missing key '{key}'" for key in missing]
    parts = report["parts"]
    if not isinstance(parts, list) or not parts:
        return ["composite report holds no parts"]

    # every part as a leaf or composite of its own
    failures = []
    rejected = []
    for number, part in enumerate(parts, start=1):
        if not isinstance(part, dict) or not isinstance(part.get("report"), dict):
            failures.append(f"part {number} holds no report")
            continue
        instance = part.get("instance") or f"number {number}"
        found = judge(part["report"])
        failures += [f"part {instance}: {text}" for text in found]
        if part["report"].get("rejected") is not False:
            rejected.append(instance)

    # verdict of the composite against its parts
    if report["rejected"] not in (True, False):
        failures.append(f"'rejected' is {report['rejected']!r}, not true or false")
    elif report["rejected"] is False and rejected:
        failures.append(f"'rejected' is false although part {', '.join(rejected)} is rejected")
    elif report["rejected"] is True and not failures:
        reasons = report["reasons"] if isinstance(report["reasons"], list) else []
        failures += [f"rejected: {reason}" for reason in reasons] or ["rejected, no reason given"]
    return failures


# ------------------------------------------------------------------- leaf ---

def _judge_leaf(report):
    missing = [key for key in REQUIRED if key not in report]
    if missing:
        return [f"missing key '{key}'" for key in missing]

    # verdict of the report
    failures = []
    reasons = report["reasons"]
    if not isinstance(reasons, list):
        failures.append("'reasons' is not a list")
        reasons = []
    if report["rejected"] is not False:
        if report["rejected"] is not True:
            failures.append(f"'rejected' is {report['rejected']!r}, not true or false")
        failures += [f"rejected: {reason}" for reason in reasons] or ["rejected, no reason given"]

    # verdict checked again from the figures
    found = []
    asked, drawn = report["pattern_asked"], report["pattern_drawn"]
    if drawn != asked:
        found.append(f"drawn pattern {drawn} differs from {asked}")
    if report.get("centroid_required", True):
        found += _centroid_errors(report)
    shown = reasons if report["rejected"] is True else []
    failures += [text for text in found if text not in shown]
    return failures


def _centroid_errors(report):
    tolerance = report.get("tolerance_um")
    if not _number(tolerance):
        return [f"tolerance_um is {tolerance!r}, so the centroid errors cannot be checked"]
    groups = report["groups"]
    if not isinstance(groups, dict) or not groups:
        return ["'groups' holds no groups"]

    errors = []
    for group, entry in sorted(groups.items()):
        if not isinstance(entry, dict):
            errors.append(f"group {group} is not an object")
            continue
        entries = [(f"group {group}", entry)]
        entries += [(f"group {group} row {row.get('row')}", row)
                    for row in entry.get("rows") or [] if isinstance(row, dict)]
        for name, item in entries:
            error = item.get("error_um")
            if not _number(error):
                errors.append(f"{name} error_um is {error!r}, not a number")
            elif error > tolerance + SLACK_UM:
                errors.append(f"{name} error {error:g} um exceeds {tolerance:g} um")
    return errors


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
