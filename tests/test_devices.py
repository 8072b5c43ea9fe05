# ----------------------------------------------------------------------------
# test_devices.py   drawn pairs, mirrors and the build command
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import retrack as rc
from retrack.blocks import build
from retrack.place import PatternError

ROOT = Path(__file__).resolve().parents[1]

RING   = (240, 1)
DUMMY  = (240, 2)
NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)
METAL_TEXT = {(68, 5), (69, 5), (70, 5), (71, 5)}

PORTS = ["da", "db", "ga", "gb", "s", "b"]
PAIR = dict(dev="nfet_01v8_lvt", w=2.0, l=0.5)


def region(built, layer):
    return db.Region(built.cell.begin_shapes_rec(built.layout.layer(*layer)))


def labels(built):
    found = set()
    for index in built.layout.layer_indexes():
        info = built.layout.get_info(index)
        for shape in built.cell.each_shape(index):
            if shape.is_text():
                found.add((shape.text_string, (info.layer, info.datatype)))
    return found


@pytest.fixture(scope="module")
def input_pair():
    return build("fe_input_pair")


@pytest.fixture(scope="module")
def load_pair():
    return build("fe_load_pair")


# ----------------------------------------------------------------- markers ---

def test_ring_markers_on_tap(input_pair):
    ring = region(input_pair, RING)
    assert not ring.is_empty()
    assert (ring - region(input_pair, TAP)).is_empty()


def test_dummy_markers(input_pair):
    dummies = region(input_pair, DUMMY)
    assert dummies.count() == 4
    assert (dummies - region(input_pair, POLY)).is_empty()
    assert (dummies - region(input_pair, DIFF)).is_empty()


def test_input_pair_report(input_pair):
    report = input_pair.report
    assert not report["rejected"], report["reasons"]
    assert report["pattern_drawn"] == "DABBAD/DBAABD"
    for group in "AB":
        entry = report["groups"][group]
        assert entry["error_um"] == 0.0
        assert [row["error_um"] for row in entry["rows"]] == [0.0, 0.0]


# -------------------------------------------------------- well and implant ---

def test_input_pair_ring_is_ptap(input_pair):
    ring = region(input_pair, RING)
    assert (ring - region(input_pair, PSDM)).is_empty()
    assert region(input_pair, NWELL).is_empty()


def test_load_pair_ring_is_ntap(load_pair):
    ring = region(load_pair, RING)
    assert not ring.is_empty()
    assert (region(load_pair, TAP) - region(load_pair, NWELL)).is_empty()
    assert (ring - region(load_pair, NSDM)).is_empty()
    assert (ring & region(load_pair, PSDM)).is_empty()


# ------------------------------------------------------------------ labels ---

@pytest.mark.parametrize("name", ["fe_input_pair", "fe_load_pair"])
def test_port_labels(name, input_pair, load_pair):
    built = input_pair if name == "fe_input_pair" else load_pair
    found = labels(built)
    for port in PORTS:
        assert any(text == port and layer in METAL_TEXT for text, layer in found), port


# ----------------------------------------------------------- pattern order ---

def test_interleaved_array_rejected():
    report = rc.diff_pair(fingers=8, pattern="ABAB/BABA", **PAIR).report
    assert report["rejected"]


def test_mirrored_array_accepted():
    report = rc.diff_pair(fingers=8, pattern="BAAB/ABBA", **PAIR).report
    assert not report["rejected"], report["reasons"]
    assert report["pattern_drawn"] == "DBAABD/DABBAD"


@pytest.mark.parametrize("pattern", ["ABAB", "BABA"])
def test_interleaved_row_one_letter_off(pattern):
    report = rc.diff_pair(fingers=4, pattern=pattern, **PAIR).report
    letter_pitch = 2 * report["pitch_um"]
    for group in "AB":
        assert abs(report["groups"][group]["error_um"] - letter_pitch) < 1e-6
    assert report["rejected"]


# -------------------------------------------------------- garbled patterns ---

@pytest.mark.parametrize("pattern", ["ABB/BAAB", "", "ABXA/BAAB"])
def test_garbled_pattern(pattern):
    with pytest.raises(PatternError):
        rc.diff_pair(fingers=8, pattern=pattern, **PAIR)


# ---------------------------------------------------------- current mirror ---

def test_current_mirror():
    built = rc.current_mirror(dev="nfet_01v8_lvt", w=1.0, l=0.5, fingers=4, pattern="ABBA",
                              dummies=1, ring="ptap")
    devices = {line.split()[0]: line.split()[1:] for line in built.spice.splitlines()
               if line.startswith("X")}
    for number in range(1, 5):
        assert devices[f"XMA_{number}"][:4] == ["ref", "ref", "s", "b"]
        assert devices[f"XMB_{number}"][:4] == ["out", "ref", "s", "b"]
    assert "XMA_5" not in devices
    assert not built.report["rejected"], built.report["reasons"]


# -------------------------------------------------------- diffusion breaks ---

def test_one_finger_per_letter():
    report = rc.diff_pair(fingers=2, pattern="ABBA", **PAIR).report
    assert report["pattern_drawn"] == "DABBAD"
    assert not report["rejected"], report["reasons"]
    assert report["groups"]["A"]["error_um"] == report["groups"]["B"]["error_um"] == 0.0


def test_dummies_off_a_drain_stand_alone():
    # the one-finger ABBA row ends on a drain, so its dummies get their own diffusion
    built = rc.diff_pair(fingers=2, pattern="ABBA", **PAIR)
    for name in ("XMD1_1", "XMD1_2"):
        assert (f"{name} b b b b sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 "
                "ad=0.57 as=0.57 pd=4.57 ps=4.57") in built.spice
    islands = region(built, DIFF).merged()
    assert islands.count() == 3


def test_interleaved_one_finger_row_has_a_break():
    built = rc.diff_pair(fingers=2, pattern="ABAB", **PAIR)
    assert region(built, DIFF).merged().count() == 5
    assert built.report["pattern_drawn"] == "DABABD"
    assert built.report["rejected"]


def test_via_stack_pads():
    from retrack.devices import Canvas, via_stack
    from retrack.tech import load
    canvas = Canvas(load(), "stack")
    via_stack(canvas, 0.0, 0.0, "li", "m4")
    for layer in [(67, 44), (68, 44), (69, 44), (70, 44)]:
        cuts = db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*layer)))
        assert cuts.count() == 1
    for layer, cut in [((68, 20), (67, 44)), ((69, 20), (68, 44)), ((70, 20), (69, 44)),
                       ((71, 20), (70, 44))]:
        metal = db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*layer)))
        inner = db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*cut)))
        assert (inner - metal).is_empty()
        assert metal.area() * 1e-6 >= 0.0676 - 1e-9


# ------------------------------------------------------------ command line ---

def run_build(*args):
    return subprocess.run([sys.executable, "-m", "retrack.build", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_build_unknown_cell(tmp_path):
    result = run_build("fe_no_such_cell", "--out", str(tmp_path))
    assert result.returncode == 2
    assert "fe_no_such_cell" in result.stderr


def test_build_writes_outputs(tmp_path):
    result = run_build("fe_input_pair", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    gds = tmp_path / "gds" / "fe_input_pair.gds"
    spice = tmp_path / "spice" / "fe_input_pair.spice"
    report = tmp_path / "reports" / "fe_input_pair.placement.json"
    for path in (gds, spice, report):
        assert path.is_file()
    assert ".subckt fe_input_pair da db ga gb s b" in spice.read_text()
    assert json.loads(report.read_text())["rejected"] is False
