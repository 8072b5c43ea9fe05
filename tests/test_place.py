# ----------------------------------------------------------------------------
# test_place.py   unit tests for pattern parser and centroid report
# ----------------------------------------------------------------------------

import json
import math

import pytest

from retrack.place import (Pattern, PatternError, Placed, centroid_report, compose,
                           drawn_pattern, parse_pattern, write_report)

PITCH = 1.0


def draw(text, share=1, pitch=PITCH, row_pitch=PITCH):
    placed = []
    for row, letters in enumerate(text.split("/")):
        groups = "".join(letter * (1 if letter == "D" else share) for letter in letters)
        for column, group in enumerate(groups):
            placed.append(Placed(group, column * pitch, row * row_pitch, row))
    return placed


def one_each(text):
    letters = text.replace("/", "")
    return {letter: letters.count(letter) for letter in set(letters) if letter != "D"}


def report_for(asked, drawn=None, centroid=True, share=1, pitch=PITCH):
    fingers = {device: count * share for device, count in one_each(asked).items()}
    pattern = parse_pattern(asked, fingers)
    return centroid_report(pattern, draw(drawn or asked, share, pitch), centroid=centroid)


# ----------------------------------------------------------------- parser ---

def test_parse_two_rows():
    pattern = parse_pattern("ABBA/BAAB", {"A": 8, "B": 8})
    assert isinstance(pattern, Pattern)
    assert pattern.text == "ABBA/BAAB"
    assert pattern.rows == ("ABBA", "BAAB")
    assert pattern.shares == {"A": 2, "B": 2}
    assert pattern.columns == 4
    slots = list(pattern.slots())
    assert len(slots) == 8
    assert slots[0] == (0, 0, "A", 2)
    assert slots[-1] == (1, 3, "B", 2)


def test_parse_dummies():
    pattern = parse_pattern("DABBAD/DBAABD", {"A": 4, "B": 8})
    assert pattern.shares == {"A": 1, "B": 2, "D": 1}
    assert [slot for slot in pattern.slots() if slot[2] == "D"] == [
        (0, 0, "D", 1), (0, 5, "D", 1), (1, 0, "D", 1), (1, 5, "D", 1)]


def test_pattern_is_frozen():
    pattern = parse_pattern("AB", {"A": 1, "B": 1})
    with pytest.raises(AttributeError):
        pattern.text = "BA"


EIGHT = {"A": 8, "B": 8}


@pytest.mark.parametrize("text, fingers, message", [
    ("",          EIGHT,               "empty"),
    ("AB//BA",    {"A": 2, "B": 2},    "row 1"),
    ("/AB",       {"A": 1, "B": 1},    "row 0"),
    ("AB/",       {"A": 1, "B": 1},    "row 1"),
    ("ABBA/BAA",  EIGHT,               "row 1 'BAA' has 3 slots"),
    ("ABBA/BAAC", EIGHT,               "row 1"),
    ("ABBA/BAAC", EIGHT,               "'C'"),
    ("abba/baab", EIGHT,               "'a'"),
    ("AB1A/BAAB", EIGHT,               "row 0 column 2"),
    ("AB A/BAAB", EIGHT,               "' '"),
    ("AAAA/AAAA", EIGHT,               "device B never appears"),
    ("AAB/BBA",   EIGHT,               "device A has 8 fingers"),
    ("AAB/BBA",   EIGHT,               "3 slots"),
    ("ABBA",      {"A": 0, "B": 2},    "device A finger count 0"),
    ("ABBA",      {"A": -2, "B": 2},   "device A finger count -2"),
    ("ABBA",      {"A": 2.0, "B": 2},  "device A finger count 2.0"),
    ("ABBA",      {"A": True, "B": 2}, "device A finger count True"),
    ("ABBA",      {"A": 2, "B": "2"},  "device B finger count '2'"),
    ("ABBA",      {},                  "at least one device"),
    ("DDAA",      {"A": 2, "D": 2},    "'D'"),
])
def test_parse_garbled(text, fingers, message):
    with pytest.raises(PatternError, match=message):
        parse_pattern(text, fingers)


def test_pattern_error_is_value_error():
    assert issubclass(PatternError, ValueError)


# ---------------------------------------------------------- drawn pattern ---

def test_drawn_pattern_sorts_rows_and_x():
    placed = draw("ABBA/BAAB")
    assert drawn_pattern(list(reversed(placed)), {"A": 1, "B": 1}) == "ABBA/BAAB"


def test_drawn_pattern_collapses_shares():
    assert drawn_pattern(draw("DABBAD", share=2), {"A": 2, "B": 2}) == "DABBAD"


def test_drawn_pattern_odd_run():
    placed = draw("ABBA", share=2)
    placed.append(Placed("A", 10.0, 0.0, 0))
    with pytest.raises(PatternError, match="run of 3 A fingers"):
        drawn_pattern(placed, {"A": 2, "B": 2})


def test_drawn_pattern_empty():
    with pytest.raises(PatternError):
        drawn_pattern([], {"A": 1})


# ------------------------------------------------------------- single row ---

def test_abba_row_is_matched():
    report = report_for("ABBA")
    assert report["groups"]["A"]["error_um"] == 0.0
    assert report["groups"]["B"]["error_um"] == 0.0
    assert report["groups"]["A"]["centroid_um"] == [1.5, 0.0]
    assert not report["rejected"]


@pytest.mark.parametrize("text", ["ABAB", "BABA"])
def test_interleaved_row_is_one_pitch_off(text):
    report = report_for(text)
    assert report["groups"]["A"]["error_um"] == PITCH
    assert report["groups"]["B"]["error_um"] == PITCH
    assert report["rejected"]
    assert "group A error 1 um exceeds 0.0025 um" in report["reasons"]


def test_centroid_not_required():
    report = report_for("ABAB", centroid=False)
    assert report["groups"]["A"]["error_um"] == PITCH
    assert not report["rejected"]
    assert report["reasons"] == []


# --------------------------------------------------------------- two rows ---

def test_interleaved_array_rows_off():
    report = report_for("ABAB/BABA")
    for group in "AB":
        entry = report["groups"][group]
        assert entry["fingers"] == 4
        assert entry["error_um"] == 0.0
        assert [row["error_um"] for row in entry["rows"]] == [PITCH, PITCH]
    assert report["rejected"]
    assert "group A row 1 error 1 um exceeds 0.0025 um" in report["reasons"]
    assert not any(reason.startswith("group A error") for reason in report["reasons"])


def test_drawn_differs_from_asked():
    for centroid in (True, False):
        report = report_for("ABBA/BAAB", drawn="ABAB/BABA", centroid=centroid)
        assert report["pattern_drawn"] == "ABAB/BABA"
        assert report["rejected"]
        assert "drawn pattern ABAB/BABA differs from ABBA/BAAB" in report["reasons"]


def test_common_centroid_array_accepted():
    report = report_for("ABBA/BAAB")
    assert not report["rejected"]
    assert report["reasons"] == []
    assert report["common_centroid_um"] == [1.5, 0.5]
    assert report["rows"] == [{"row": 0, "common_centroid_um": [1.5, 0.0]},
                              {"row": 1, "common_centroid_um": [1.5, 1.0]}]
    assert report["pattern_asked"] == report["pattern_drawn"] == "ABBA/BAAB"
    assert report["centroid_required"] is True
    assert report["tolerance_um"] == 0.0025


def test_two_fingers_per_slot():
    report = report_for("ABBA/BAAB", share=2, pitch=0.5)
    assert report["pattern_drawn"] == "ABBA/BAAB"
    for group in "AB":
        assert report["groups"][group]["fingers"] == 8
        assert report["groups"][group]["error_um"] == 0.0
        assert all(row["error_um"] == 0.0 for row in report["groups"][group]["rows"])
    assert not report["rejected"]


@pytest.mark.parametrize("drawn, bad_row", [("ABAB/ABBA", 0), ("ABBA/ABAB", 1)])
def test_one_row_off_either_position(drawn, bad_row):
    report = report_for(drawn)
    assert report["rejected"]
    rows = {row["row"]: row["error_um"] for row in report["groups"]["A"]["rows"]}
    assert rows[bad_row] == PITCH
    assert rows[1 - bad_row] == 0.0
    assert f"group A row {bad_row} error 1 um exceeds 0.0025 um" in report["reasons"]
    assert not any(f"row {1 - bad_row} " in reason for reason in report["reasons"])


def test_group_alone_in_row():
    pattern = parse_pattern("AA/BB", {"A": 2, "B": 2})
    report = centroid_report(pattern, draw("AA/BB"))
    assert report["groups"]["A"]["rows"] == [{"row": 0, "centroid_um": [0.5, 0.0],
                                              "error_um": 0.0}]
    assert report["groups"]["A"]["error_um"] == PITCH


# ------------------------------------------------------------------ limit ---

@pytest.mark.parametrize("group, shift, error, rejected", [
    ("A", 0.0052, 0.0026, True),
    ("A", 0.0048, 0.0024, False),
    ("B", 0.0048, 0.0024, False),
    ("B", 0.0052, 0.0026, True),
])
def test_tolerance_edge(group, shift, error, rejected):
    pattern = parse_pattern("ABBA", {"A": 2, "B": 2})
    placed = draw("ABBA")
    last = [finger for finger in placed if finger.group == group][-1]
    last.x += shift
    report = centroid_report(pattern, placed, grid_um=0.005)
    assert report["groups"][group]["error_um"] == error
    assert report["groups"][group]["rows"][0]["error_um"] == error
    assert report["rejected"] is rejected


# ---------------------------------------------------- weights and dummies ---

def test_dummies_ignored():
    pattern = parse_pattern("DDABBA", {"A": 2, "B": 2})
    report = centroid_report(pattern, draw("DDABBA"))
    assert "D" not in report["groups"]
    assert report["groups"]["A"]["error_um"] == 0.0
    assert report["common_centroid_um"] == [3.5, 0.0]
    assert not report["rejected"]


def test_weighted_centroid():
    pattern = parse_pattern("AB", {"A": 2, "B": 1})
    placed = [Placed("A", 0.0, 0.0, 0, weight=3.0), Placed("A", 0.5, 0.0, 0, weight=1.0),
              Placed("B", 1.0, 0.0, 0, weight=2.0)]
    report = centroid_report(pattern, placed)
    assert report["groups"]["A"]["centroid_um"] == [0.125, 0.0]
    assert report["groups"]["A"]["error_um"] == 0.875
    assert report["common_centroid_um"] == [0.416667, 0.0]


def test_negative_zero_clamped():
    pattern = parse_pattern("A", {"A": 1})
    report = centroid_report(pattern, [Placed("A", -0.0, -1e-9, 0)])
    for value in report["groups"]["A"]["centroid_um"] + report["common_centroid_um"]:
        assert value == 0.0
        assert math.copysign(1.0, value) == 1.0
    assert "-0.0" not in json.dumps(report)


# ----------------------------------------------------------------- errors ---

def test_empty_placement():
    with pytest.raises(PatternError, match="no fingers"):
        centroid_report(parse_pattern("AB", {"A": 1, "B": 1}), [])


def test_only_dummies():
    with pytest.raises(PatternError, match="only dummies"):
        centroid_report(parse_pattern("DAB", {"A": 1, "B": 1}), [Placed("D", 0.0, 0.0, 0)])


def test_unknown_group():
    placed = draw("AB") + [Placed("C", 2.0, 0.0, 0)]
    with pytest.raises(PatternError, match="'C'"):
        centroid_report(parse_pattern("AB", {"A": 1, "B": 1}), placed)


@pytest.mark.parametrize("x, y", [(math.nan, 0.0), (0.0, math.nan), (math.inf, 0.0)])
def test_coordinate_not_finite(x, y):
    placed = draw("AB")
    placed[0].x, placed[0].y = x, y
    with pytest.raises(PatternError, match="not finite"):
        centroid_report(parse_pattern("AB", {"A": 1, "B": 1}), placed)


def test_report_odd_run():
    placed = draw("ABBA", share=2)[1:]
    with pytest.raises(PatternError, match="run of 1 A fingers"):
        centroid_report(parse_pattern("ABBA", {"A": 4, "B": 4}), placed)


# ----------------------------------------------------------------- output ---

def test_write_report(tmp_path):
    report = report_for("ABBA/BAAB")
    path = write_report(report, tmp_path / "layout" / "place" / "report.json")
    text = path.read_text()
    assert json.loads(text) == report
    assert text.index('"centroid_required"') < text.index('"common_centroid_um"')
    assert text.startswith("{\n  ")


# -------------------------------------------------------------- composite ---

def test_compose_shifts_and_prefixes():
    ring = {"kind": "ptap", "box_um": [-1.0, -2.0, 1.0, 2.0]}
    shield = {"layer": "m2", "net": "vss", "box_um": [0.0, 0.0, 3.0, 3.0]}
    pair = {**report_for("ABBA"), "asked": {"rings": [ring], "dummies": 2, "shields": []}}
    caps = {**report_for("ABAB"), "asked": {"rings": [], "dummies": 12, "shields": [shield]}}
    report = compose("top", [("pair", pair, (0.5, 0.0)), ("caps", caps, (10.0, -0.25))])

    assert report["cell"] == "top"
    assert [(part["instance"], part["offset_um"]) for part in report["parts"]] == [
        ("pair", [0.5, 0.0]), ("caps", [10.0, -0.25])]
    assert report["parts"][0]["report"] is pair
    assert report["asked"] == {
        "rings":   [{"kind": "ptap", "box_um": [-0.5, -2.0, 1.5, 2.0]}],
        "dummies": 14,
        "shields": [{"layer": "m2", "net": "vss", "box_um": [10.0, -0.25, 13.0, 2.75]}]}
    assert report["rejected"] is True
    assert report["reasons"] and all(reason.startswith("caps: ") for reason in report["reasons"])
    assert ring["box_um"] == [-1.0, -2.0, 1.0, 2.0]
