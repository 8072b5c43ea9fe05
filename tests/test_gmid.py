# ----------------------------------------------------------------------------
# test_gmid.py   gm/ID tables against direct operating points
# ----------------------------------------------------------------------------

import functools
import re
import subprocess

import pytest

from retrack.sizing import gmid
from retrack.sizing.gmid import GmidError

TOLERANCE = 0.10
LENGTH    = 0.5
TARGET    = 15.0
HEADER    = " v-sweep  gm  id  gds  cgg\n"
ROW       = " 0.00e+00  1.0e-06  1.0e-07  1.0e-08  2.0e-15\n"
VALUE     = re.compile(r"^(gm|id|gds)\s*=\s*(\S+)", re.MULTILINE)


@functools.cache
def table(device, corner):
    return gmid.sweep(device, corner)


# ------------------------------------------------------- operating points ---

def operating_point(folder, device, corner_name, vgs):
    corner = gmid.find_corner(corner_name)
    model  = f"sky130_fd_pr__{device}"
    inner  = f"@m.x1.m{model}"
    size   = f"W=2 L={LENGTH:g} nf=1"
    if device.startswith("pfet"):
        bench = [f"VDD s 0 {corner.vdd}", f"VSG s g {vgs}", f"VSD s d {gmid.DRAIN}",
                 f"X1 d g s s {model} {size}"]
    else:
        bench = [f"VDS d 0 {gmid.DRAIN}", f"VGS g 0 {vgs}",
                 f"X1 d g 0 0 {model} {size}"]
    deck = [f"* operating point of {model} at {corner_name}",
            f".lib {gmid.library()} {corner.process}",
            f".temp {corner.temp}",
            *bench,
            ".control",
            "op",
            *(f"let {name} = {inner}[{name}]" for name in ("gm", "id", "gds")),
            "print gm id gds",
            ".endc",
            ".end"]
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "op.spice").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "op.spice"], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {name: abs(float(value)) for name, value in VALUE.findall(done.stdout)}
    assert sorted(values) == ["gds", "gm", "id"], done.stdout
    return values


@pytest.mark.parametrize("device, corner", [("nfet_01v8_lvt", "tt"),
                                            ("pfet_01v8_lvt", "ff_hot")])
def test_table_matches_operating_point(tmp_path, device, corner):
    swept = table(device, corner)
    point = swept.at(LENGTH, gm_id=TARGET)
    assert point["gm_id"] == pytest.approx(TARGET)

    op = operating_point(tmp_path, device, corner, round(point["vgs"], 4))
    gm_id  = op["gm"] / op["id"]
    id_w   = op["id"] * 1e6 / 2.0
    gm_gds = op["gm"] / op["gds"]
    assert gm_id  == pytest.approx(point["gm_id"],  rel=TOLERANCE)
    assert id_w   == pytest.approx(point["id_w"],   rel=TOLERANCE)
    assert gm_gds == pytest.approx(point["gm_gds"], rel=TOLERANCE)

    back = swept.at(LENGTH, gm_id=gm_id)
    assert back["vgs"] == pytest.approx(point["vgs"], abs=0.01)
    assert point["ft"] > 0


def test_table_shape():
    swept = table("nfet_01v8_lvt", "tt")
    assert swept.lengths == (0.35, 0.5, 1.0, 2.0, 4.0)
    assert swept.bodies == (0.0, 0.2, 0.4, 0.6)
    low, high = swept.gm_id_range(LENGTH)
    assert low < 10 and high > 20

    # gm/ID falls and ID/W rises along the strong-inversion branch
    points = [swept.at(LENGTH, gm_id=value) for value in (20, 15, 10)]
    assert [point["vgs"] for point in points] == sorted(point["vgs"] for point in points)
    assert [point["id_w"] for point in points] == sorted(point["id_w"] for point in points)

    assert gmid.cache_path("nfet_01v8_lvt", "tt").exists()


# ------------------------------------------------------------ bad lookups ---

def test_unknown_device():
    with pytest.raises(GmidError, match="nofet"):
        gmid.sweep("nofet", "tt")


def test_corner_not_in_limits():
    with pytest.raises(GmidError, match="not named"):
        gmid.sweep("nfet_01v8_lvt", "tt_hot")


def test_length_not_swept():
    with pytest.raises(GmidError, match="not swept"):
        table("nfet_01v8_lvt", "tt").at(0.45, gm_id=TARGET)
    with pytest.raises(GmidError, match="not swept"):
        gmid.check_length("nfet_03v3_nvt", 1.0)


@pytest.mark.parametrize("gm_id", [0.5, 40.0])
def test_gm_id_outside_range(gm_id):
    with pytest.raises(GmidError, match="outside the table"):
        table("nfet_01v8_lvt", "tt").at(LENGTH, gm_id=gm_id)


def test_lookup_needs_one_key():
    swept = table("nfet_01v8_lvt", "tt")
    with pytest.raises(GmidError, match="exactly one"):
        swept.at(LENGTH)
    with pytest.raises(GmidError, match="exactly one"):
        swept.at(LENGTH, gm_id=TARGET, vgs=0.6)


# ----------------------------------------------------------------- parser ---

@pytest.mark.parametrize("text, message", [
    ("",                                                    "empty"),
    ("\n  \n",                                              "empty"),
    (HEADER,                                                "fewer than two"),
    (HEADER + ROW + " 1.00e-02  1.0e-06  garbled  1.0e-08  2.0e-15\n", "not numeric"),
    (HEADER + ROW + " 1.00e-02  1.0e-06  1.0e-07  1.0e-08\n",          "columns"),
    (" v-sweep  gm  id  cgg\n" + " 0  1e-6  1e-7  2e-15\n" * 2,        "no column gds"),
    (HEADER + ROW + " 1.00e-02  nan  1.0e-07  1.0e-08  2.0e-15\n",     "not finite"),
])
def test_parser_rejects(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(GmidError, match=message) as error:
        gmid.read_sweep(path)
    assert str(tmp_path) in str(error.value)


def test_parser_reads_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(HEADER + ROW + " 1.00e-02  2.0e-06  3.0e-07  1.0e-08  2.0e-15\n")
    columns = gmid.read_sweep(path)
    assert columns["vgs"] == [0.0, 0.01]
    assert columns["id"] == [1e-7, 3e-7]


# ------------------------------------------------------------ failed runs ---

def test_run_with_unknown_subcircuit(tmp_path):
    deck = "* bad run\nV1 a 0 1\nX1 a 0 nofet\n.control\nop\n.endc\n.end\n"
    with pytest.raises(GmidError, match="exited") as error:
        gmid.run_deck(tmp_path / "run", deck)
    assert str(tmp_path / "run") in str(error.value)


def test_run_without_data(tmp_path):
    deck = "* no data\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(GmidError, match="wrote no") as error:
        gmid.run_deck(tmp_path / "run", deck)
    assert str(tmp_path / "run") in str(error.value)


def test_run_with_fatal_model_check(tmp_path):
    # The kit's pfet bin for W = 0.55 um and L = 1 um has a negative Pclm at ff.
    corner = gmid.find_corner("ff_hot")
    deck = gmid.deck("pfet_01v8_lvt", 1.0, corner).replace("W=2 ", "W=0.55 ")
    with pytest.raises(GmidError, match="Pclm|Fatal") as error:
        gmid.run_deck(tmp_path / "run", deck, end=corner.vdd)
    assert str(tmp_path / "run") in str(error.value)


# ------------------------------------------------------------------ cache ---

def test_cache_follows_deck(tmp_path, monkeypatch):
    table("nfet_01v8_lvt", "tt")
    stored = gmid.cache_path("nfet_01v8_lvt", "tt").read_text()
    monkeypatch.setattr(gmid, "BUILD", tmp_path)
    cache = gmid.cache_path("nfet_01v8_lvt", "tt")
    cache.parent.mkdir(parents=True)

    cache.write_text(stored)
    assert gmid._plan("nfet_01v8_lvt", "tt", force=False)[4] is not None
    assert gmid._plan("nfet_01v8_lvt", "tt", force=True)[4] is None

    cache.write_text(stored.replace('"deck_hash": "', '"deck_hash": "0'))
    assert gmid._plan("nfet_01v8_lvt", "tt", force=False)[4] is None

    cache.write_text(stored[:len(stored) // 2])
    assert gmid._plan("nfet_01v8_lvt", "tt", force=False)[4] is None


# ------------------------------------------------------------ body effect ---

def test_body_bias_raises_vgs_and_blends_between_curves():
    swept = table("nfet_01v8_lvt", "tt")
    flat = swept.at(LENGTH, gm_id=TARGET, body=0.0)
    lifted = swept.at(LENGTH, gm_id=TARGET, body=0.4)
    halfway = swept.at(LENGTH, gm_id=TARGET, body=0.3)
    assert lifted["vgs"] > flat["vgs"] + 0.02
    between = sorted((swept.at(LENGTH, gm_id=TARGET, body=0.2)["vgs"], lifted["vgs"]))
    assert between[0] <= halfway["vgs"] <= between[1]


@pytest.mark.parametrize("body", [-0.1, 0.7])
def test_body_bias_outside_sweep(body):
    with pytest.raises(GmidError, match="body bias"):
        table("nfet_01v8_lvt", "tt").at(LENGTH, gm_id=TARGET, body=body)


def test_cold_decks_lower_gmin():
    assert ".option gmin=1e-20" in gmid.deck("nfet_01v8_lvt", 0.5, gmid.find_corner("ss_cold"))
    assert ".option gmin=1e-15" in gmid.deck("nfet_01v8_lvt", 0.5, gmid.find_corner("tt"))


def test_decks_give_drawn_diffusion():
    text = gmid.deck("pfet_01v8_lvt", 1.0, gmid.find_corner("ff_hot"), bodies=(0.2,))
    assert "ad=0.57 as=0.57 pd=4.57 ps=4.57" in text
    assert "alter vbs dc = 0.2" in text


def test_every_body_bias_in_one_run(tmp_path):
    corner = gmid.find_corner("tt")
    bodies = gmid.DEVICES["nfet_01v8_lvt"].bodies
    found = gmid.run_deck(tmp_path / "run", gmid.deck("nfet_01v8_lvt", LENGTH, corner),
                          end=corner.vdd, bodies=bodies)
    assert sorted(found) == sorted(bodies)
    single = gmid.run_deck(tmp_path / "one", gmid.deck("nfet_01v8_lvt", LENGTH, corner,
                                                       bodies=(0.4,)), bodies=(0.4,))
    assert single[0.4]["id"] == found[0.4]["id"]
    assert found[0.4]["id"][60] < found[0.0]["id"][60]
