# ----------------------------------------------------------------------------
# test_check.py   marker and placement checks on good and planted cells
# ----------------------------------------------------------------------------

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

from cases import markers as planted
from retrack.blocks import build
from retrack.check import check_markers, check_placement
from retrack.check.markers import report_path
from retrack.place import compose, write_report
from retrack.primitives import diff_pair

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = ["fe_caps", "fe_input_pair", "fe_load_pair"]

PLACE = re.compile(r"at \((-?\d+\.\d+), (-?\d+\.\d+)\)")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    paths = {}
    for name in CELLS:
        gds = folder / "gds" / f"{name}.gds"
        report = folder / "reports" / f"{name}.placement.json"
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


# -------------------------------------------------------------- MIM array ---

def test_mim_dummy_off_the_shield_fails(built, tmp_path):
    # without its via2 a dummy unit has no path to the shield below
    layout = db.Layout()
    layout.read(str(built["fe_caps"][0]))
    top = layout.top_cell()
    dummy = next(db.Region(top.begin_shapes_rec(layout.layer(240, 2))).each()).bbox()
    via2 = layout.layer(69, 44)
    margin = dummy.enlarged(1000, 1000)
    for shape in list(top.shapes(via2).each_overlapping(margin)):
        top.shapes(via2).erase(shape)
    path = tmp_path / "gds" / "fe_caps_floating_dummy.gds"
    path.parent.mkdir()
    layout.write(str(path))
    planted.copy_report(built["fe_caps"][0], path)
    failures = check_markers(path)
    assert any("dummy bottom plate is floating" in failure for failure in failures), failures
    assert any(near(failure, (dummy.center().x / 1000, dummy.center().y / 1000), 3.0)
               for failure in failures)


# -------------------------------------------------- report beside the GDS ---

def copy_cell(built, name, tmp_path, change=None):
    """Copy of a built cell under tmp_path/gds with its report changed by change."""
    path = tmp_path / "gds" / f"{name}.gds"
    path.parent.mkdir(exist_ok=True)
    path.write_bytes(built[name][0].read_bytes())
    planted.copy_report(built[name][0], path, change)
    return path


def drop_asked(report):
    del report["asked"]


def bad_asked(report):
    report["asked"]["dummies"] = "four"


def other_cell(report):
    report["cell"] = "fe_load_pair"


@pytest.mark.parametrize("change, expected", [
    (drop_asked, "has no 'asked' entry"),
    (bad_asked,  "'asked' has no int 'dummies'"),
    (other_cell, "is of cell fe_load_pair, not fe_input_pair"),
], ids=["no_asked", "bad_asked", "other_cell"])
def test_unusable_report_fails(built, tmp_path, change, expected):
    failures = check_markers(copy_cell(built, "fe_input_pair", tmp_path, change))
    assert len(failures) == 1 and expected in failures[0], failures


def test_missing_report_beside_gds_fails(built, tmp_path):
    path = copy_cell(built, "fe_input_pair", tmp_path)
    report_path(path).unlink()
    failures = check_markers(path)
    assert len(failures) == 1, failures
    assert "cannot read the placement report" in failures[0]
    assert str(tmp_path / "reports" / "fe_input_pair.placement.json") in failures[0]


def test_garbled_report_beside_gds_fails(built, tmp_path):
    path = copy_cell(built, "fe_input_pair", tmp_path)
    report = report_path(path)
    report.write_text(report.read_text()[:200])
    failures = check_markers(path)
    assert len(failures) == 1 and "is not valid JSON" in failures[0], failures


def test_reports_folder_option(built, tmp_path):
    # the GDS alone in a folder, its report elsewhere
    path = tmp_path / "layouts" / "fe_input_pair.gds"
    path.parent.mkdir()
    path.write_bytes(built["fe_input_pair"][0].read_bytes())
    result = run_check("markers", path)
    assert result.returncode == 1 and "cannot read the placement report" in result.stdout
    result = run_check("markers", "--reports", built["fe_input_pair"][1].parent, path)
    assert result.returncode == 0, result.stdout + result.stderr


# ---------------------------------------------------- asked against found ---

def ring_too_many(report):
    ring = report["asked"]["rings"][0]
    x0, y0, x1, y1 = ring["box_um"]
    report["asked"]["rings"].append({"kind": "ptap", "box_um": [x1 + 5, y0, x1 + 25, y1]})


def ring_none(report):
    report["asked"]["rings"] = []


def ring_moved(report):
    box = report["asked"]["rings"][0]["box_um"]
    report["asked"]["rings"][0]["box_um"] = [box[0] + 1, box[1], box[2] + 1, box[3]]


def dummies_more(report):
    report["asked"]["dummies"] += 1


def dummies_fewer(report):
    report["asked"]["dummies"] -= 1


def shield_added(report):
    report["asked"]["shields"].append({"layer": "m2", "box_um": [40.0, 0.0, 50.0, 10.0]})


def shield_none(report):
    report["asked"]["shields"] = []


def shield_on_m3(report):
    report["asked"]["shields"][0]["layer"] = "m3"


MISMATCHES = [
    # cell             change          expected failures
    ("fe_input_pair",  ring_too_many,  ["1 ring loop found, 2 asked",
                                        "ptap ring asked at (15.605, -3.405) to (35.605, 14.605)"
                                        " um: no ring marker in its box"]),
    ("fe_input_pair",  ring_none,      ["1 ring loop found, 0 asked",
                                        "ring marker at (0.000, 5.600): no ring was asked there"]),
    ("fe_input_pair",  ring_moved,     ["ptap ring asked at (-9.605, -3.405) to (11.605, 14.605)"
                                        " um: no ring marker in its box",
                                        "ring marker at (0.000, 5.600): no ring was asked there"]),
    ("fe_input_pair",  dummies_more,   ["4 dummy markers found, 5 asked (1 missing)"]),
    ("fe_input_pair",  dummies_fewer,  ["4 dummy markers found, 3 asked (1 not asked for)"]),
    ("fe_input_pair",  shield_added,   ["m2 shield asked at (40.000, 0.000) to (50.000, 10.000)"
                                        " um: no shield marker in its box"]),
    ("fe_caps",        dummies_more,   ["42 dummy markers found, 43 asked (1 missing)"]),
    ("fe_caps",        dummies_fewer,  ["42 dummy markers found, 41 asked (1 not asked for)"]),
    ("fe_caps",        shield_none,    ["shield marker at (0.000, 0.000): no shield was asked"
                                        " there"]),
    ("fe_caps",        shield_on_m3,   ["m3 shield asked at (-59.600, -36.980) to (59.600, 36.980)"
                                        " um: m3 does not cover its shield marker"]),
]


@pytest.mark.parametrize("name, change, expected", MISMATCHES,
                         ids=[f"{name}-{change.__name__}" for name, change, _ in MISMATCHES])
def test_asked_and_found_differ(built, tmp_path, name, change, expected):
    assert check_markers(copy_cell(built, name, tmp_path, change)) == expected


# --------------------------------------------------------- composite cell ---

def place_parts(name, parts, folder):
    """Primitives placed as instances of one cell, written with the composite report."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for instance, primitive, (dx, dy) in parts:
        child = layout.create_cell(instance)
        child.copy_tree(primitive.cell)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, dy)))
    path = folder / "gds" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    report = compose(name, [(instance, primitive.report, offset)
                            for instance, primitive, offset in parts])
    write_report(report, report_path(path))
    return path, report


@pytest.fixture(scope="module")
def two_rings(tmp_path_factory):
    # nfet pair in a ptap ring, pfet pair in an ntap ring 5 um to its right
    nfet = diff_pair("nfet_01v8_lvt", 1.0, 0.5, 4, "ABBA", ring="ptap", name="input")
    pfet = diff_pair("pfet_01v8_lvt", 1.0, 0.5, 4, "ABBA", ring="ntap", name="load")
    left = nfet.report["asked"]["rings"][0]["box_um"]
    right = pfet.report["asked"]["rings"][0]["box_um"]
    dx = round(left[2] - right[0] + 5.0, 3)
    parts = [("input", nfet, (0.0, 0.0)), ("load", pfet, (dx, 0.0))]
    return place_parts("two_rings", parts, tmp_path_factory.mktemp("two_rings"))


def test_composite_report(two_rings):
    path, report = two_rings
    assert [part["instance"] for part in report["parts"]] == ["input", "load"]
    assert [ring["kind"] for ring in report["asked"]["rings"]] == ["ptap", "ntap"]
    assert report["asked"]["rings"][1]["box_um"] == [13.205, -3.405, 29.615, 4.205]
    assert report["asked"]["dummies"] == 4
    assert report["rejected"] is False and report["reasons"] == []


def test_composite_passes(two_rings):
    path, _ = two_rings
    assert check_markers(path) == []
    assert check_placement(report_path(path)) == []


def test_composite_ring_cut_out_fails(two_rings, tmp_path):
    path, report = two_rings
    ntap = report["asked"]["rings"][1]["box_um"]
    layout, top = planted.load(path)
    planted.cut_ring(layout, top, ntap)
    cut = tmp_path / "gds" / path.name
    cut.parent.mkdir()
    layout.write(str(cut))
    planted.copy_report(path, cut)

    # the ptap ring and its markers stay
    layout, top = planted.load(cut)
    assert planted.region(layout, top, planted.RING).count() == 1
    assert planted.region(layout, top, planted.DUMMY).count() == 4

    failures = check_markers(cut)
    assert "1 ring loop found, 2 asked" in failures, failures
    assert ("ntap ring asked at (13.205, -3.405) to (29.615, 4.205) um: "
            "no ring marker in its box") in failures, failures
    assert not any("ptap" in failure for failure in failures), failures


# ---------------------------------------------------- composite placement ---

def composite(tmp_path, parts):
    path = tmp_path / "composite.placement.json"
    write_report(compose("pairs", parts), path)
    return path


def test_composite_with_rejected_part_fails(built, tmp_path):
    # ABAB/BABA has no row error in the array but one pitch in every row
    good = json.loads(built["fe_input_pair"][1].read_text())
    bad = diff_pair("nfet_01v8_lvt", 1.0, 0.5, 8, "ABAB/BABA", ring="ptap", name="bad").report
    assert bad["rejected"]
    failures = check_placement(composite(tmp_path, [("good", good, (0, 0)),
                                                    ("skewed", bad, (40, 0))]))
    assert failures and all(failure.startswith("part skewed: rejected: ")
                            for failure in failures), failures


def test_composite_with_contradicted_part_fails(built, tmp_path):
    report = json.loads(built["fe_input_pair"][1].read_text())
    report["pattern_drawn"] = "DABABD/DBABAD"
    failures = check_placement(composite(tmp_path, [("input", report, (0, 0))]))
    assert failures == ["part input: drawn pattern DABABD/DBABAD differs from DABBAD/DBAABD"]


def test_composite_flagged_accepted_over_rejected_part_fails(built, tmp_path):
    bad = diff_pair("nfet_01v8_lvt", 1.0, 0.5, 8, "ABAB/BABA", ring="ptap", name="bad").report
    path = composite(tmp_path, [("skewed", bad, (0, 0))])
    report = json.loads(path.read_text())
    report["rejected"] = False
    failures = check_placement(write(tmp_path, report))
    assert "'rejected' is false although part skewed is rejected" in failures, failures


def test_composite_without_parts_fails(tmp_path):
    report = {"cell": "empty", "parts": [], "asked": {"rings": [], "dummies": 0, "shields": []},
              "rejected": False, "reasons": []}
    assert check_placement(write(tmp_path, report)) == ["composite report holds no parts"]


def test_compose_refuses_bad_parts(built):
    report = json.loads(built["fe_input_pair"][1].read_text())
    with pytest.raises(ValueError, match="no parts"):
        compose("empty", [])
    with pytest.raises(ValueError, match="placed twice"):
        compose("twice", [("a", report, (0, 0)), ("a", report, (10, 0))])
    del report["asked"]
    with pytest.raises(ValueError, match="has no 'asked'"):
        compose("old", [("a", report, (0, 0))])
