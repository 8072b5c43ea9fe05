# ----------------------------------------------------------------------------
# test_check.py   marker and placement checks on good and planted cells
# ----------------------------------------------------------------------------

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cases import markers as planted
from retrack.blocks import build
from retrack.check import check_markers, check_placement

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = ["fe_caps", "fe_input_pair", "fe_load_pair"]

PLACE = re.compile(r"at \((-?\d+\.\d+), (-?\d+\.\d+)\)")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    paths = {}
    for name in CELLS:
        gds, report = folder / f"{name}.gds", folder / f"{name}.placement.json"
        build(name).write(gds=gds, report=report)
        paths[name] = (gds, report)
    return paths


@pytest.fixture
def report(built):
    return json.loads(built["fe_input_pair"][1].read_text())


def near(failure, place, tolerance=0.01):
    found = PLACE.search(failure)
    return found is not None and all(abs(float(found.group(axis + 1)) - place[axis]) <= tolerance
                                     for axis in (0, 1))


def run_check(*args):
    return subprocess.run([sys.executable, "-m", "retrack.check", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------ built cells ---

@pytest.mark.parametrize("name", CELLS)
def test_built_cell_passes_markers(built, name):
    assert check_markers(built[name][0]) == []


@pytest.mark.parametrize("name", CELLS)
def test_built_cell_passes_placement(built, name):
    assert check_placement(built[name][1]) == []


# ---------------------------------------------------------- planted cases ---

FAULTS = [
    # case                 expected failure                              placed
    ("ring_tap_gap",       "tap missing under the marker",               True),
    ("ring_open",          "not a closed loop",                          True),
    ("ring_marker_gap",    "not a closed loop",                          True),
    ("ring_m1_side",       "m1 missing under the marker",                True),
    ("ring_top_no_mcon",   "no mcon on this side of the ring",           True),
    ("dummy_floating",     "dummy gate is floating",                     True),
    ("dummy_mim_floating", "dummy bottom plate is floating",             True),
    ("dummy_mim_signal",   "dummy bottom plate is floating",             True),
    ("shield_hole",        "m2 missing under the marker",                True),
    ("shield_unlabelled",  "shield m2 is not tied to a rail",            True),
    ("ring_empty",         "nothing under the marker",                   True),
    ("dummy_empty",        "nothing under the marker",                   True),
    ("shield_empty",       "nothing under the marker",                   True),
    ("missing",            "no such file",                               False),
    ("garbage",            "cannot read the file",                       False),
    ("no_top_cell",        "no top cell",                                False),
    ("two_tops",           "2 top cells",                                False),
    ("no_markers",         "no markers found",                           False),
]


@pytest.mark.parametrize("case, expected, placed", FAULTS, ids=[fault[0] for fault in FAULTS])
def test_planted_fault_fails(built, tmp_path, case, expected, placed):
    path, place = planted.make(case, built["fe_input_pair"][0], tmp_path)
    failures = check_markers(path)
    matching = [failure for failure in failures if expected in failure]
    assert len(matching) == 1, failures
    if placed:
        assert near(matching[0], place), (matching[0], place)


@pytest.mark.parametrize("case", ["shield_plate", "dummy_mim"])
def test_planted_control_passes(built, tmp_path, case):
    path, _ = planted.make(case, built["fe_input_pair"][0], tmp_path)
    assert check_markers(path) == []


def test_floating_dummy_is_the_only_failure(built, tmp_path):
    path, _ = planted.make("dummy_floating", built["fe_input_pair"][0], tmp_path)
    assert len(check_markers(path)) == 1


# -------------------------------------------------------------- placement ---

def write(tmp_path, report):
    path = tmp_path / "case.placement.json"
    path.write_text(json.dumps(report, indent=2))
    return path


def test_truncated_report_fails():
    failures = check_placement(CASES / "truncated.placement.json")
    assert len(failures) == 1
    assert "not a valid report" in failures[0] and "line 51" in failures[0]


def test_missing_report_fails(tmp_path):
    assert check_placement(tmp_path / "none.placement.json") != []


def test_rejected_report_fails(tmp_path, report):
    report.update(rejected=True, reasons=["group A error 0.39 um exceeds 0.0025 um"])
    assert check_placement(write(tmp_path, report)) == [
        "rejected: group A error 0.39 um exceeds 0.0025 um"]


def test_drawn_pattern_differs_fails(tmp_path, report):
    report["pattern_drawn"] = "DABABD/DBABAD"
    failures = check_placement(write(tmp_path, report))
    assert failures == ["drawn pattern DABABD/DBABAD differs from DABBAD/DBAABD"]


@pytest.mark.parametrize("key", ["pattern_asked", "pattern_drawn", "rejected", "groups",
                                 "reasons"])
def test_missing_key_fails(tmp_path, report, key):
    del report[key]
    assert check_placement(write(tmp_path, report)) == [f"missing key '{key}'"]


@pytest.mark.parametrize("error, fails", [(0.0026, True), (0.0025, False), (0.0024, False)])
def test_centroid_tolerance(tmp_path, report, error, fails):
    report["groups"]["A"]["error_um"] = error
    failures = check_placement(write(tmp_path, report))
    assert bool(failures) == fails, failures


def test_centroid_not_required(tmp_path, report):
    report["centroid_required"] = False
    report["groups"]["A"]["rows"][0]["error_um"] = 0.39
    assert check_placement(write(tmp_path, report)) == []


# ----------------------------------------------------------- command line ---

def test_command_line_passes(built):
    result = run_check("markers", *(built[name][0] for name in CELLS))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == f"markers: PASS, {len(CELLS)} files checked"
    result = run_check("placement", *(built[name][1] for name in CELLS))
    assert result.returncode == 0, result.stdout + result.stderr


def test_command_line_fails(built, tmp_path):
    path, _ = planted.make("ring_tap_gap", built["fe_input_pair"][0], tmp_path)
    result = run_check("markers", built["fe_load_pair"][0], path)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0].startswith(f"{path}: ring marker at (")
    assert lines[-1] == "markers: FAIL, 1 failure in 1 of 2 files"
    result = run_check("placement", CASES / "truncated.placement.json")
    assert result.returncode == 1


@pytest.mark.parametrize("args", [[], ["markers"], ["placement"], ["drc", "a.gds"],
                                  ["markers", "--no-such-option", "a.gds"]])
def test_command_line_usage(args):
    assert run_check(*args).returncode == 2


# --------------------------------------------------------------- MIM array ---

def test_mim_dummy_off_the_shield_fails(built, tmp_path):
    # without its via2 a dummy unit has no path to the shield below
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(built["fe_caps"][0]))
    top = layout.top_cell()
    dummy = next(db.Region(top.begin_shapes_rec(layout.layer(240, 2))).each()).bbox()
    via2 = layout.layer(69, 44)
    margin = dummy.enlarged(1000, 1000)
    for shape in list(top.shapes(via2).each_overlapping(margin)):
        top.shapes(via2).erase(shape)
    path = tmp_path / "fe_caps_floating_dummy.gds"
    layout.write(str(path))
    failures = check_markers(path)
    assert any("dummy bottom plate is floating" in failure for failure in failures), failures
    assert any(near(failure, (dummy.center().x / 1000, dummy.center().y / 1000), 3.0)
               for failure in failures)
