# ----------------------------------------------------------------------------
# test_caps.py   MIM array placement, netlist and markers
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

import retrack as rc
from retrack.blocks import build
from retrack.primitives.caps import CapArrayError, plan_units

SHIELD = (240, 3)
DUMMY  = (240, 2)
CAPM   = (89, 44)
M2     = (69, 20)


def region(built, layer):
    return db.Region(built.cell.begin_shapes_rec(built.layout.layer(*layer)))


@pytest.fixture(scope="module")
def caps():
    return build("fe_caps")


# -------------------------------------------------------------- placement ---

def test_quad_at_centre():
    rows, columns, cells = plan_units({"C2a": 1, "C2b": 1, "Cf": 1, "C1": 32}, ("p", "n"))
    middle = {(rows // 2 - 1, columns // 2 - 1), (rows // 2 - 1, columns // 2),
              (rows // 2, columns // 2 - 1), (rows // 2, columns // 2)}
    quad = {cell for group in ("C2ap", "C2an", "C2bp", "C2bn") for cell in cells[group]}
    assert quad == middle
    # each capacitor's two sides sit on a diagonal of the quad
    (ra, ca), = cells["C2ap"]
    (rb, cb), = cells["C2an"]
    assert ra != rb and ca != cb


def test_every_cell_mirrored():
    rows, columns, cells = plan_units({"C1": 4, "C2": 2}, ("p", "n"))
    for group, placed in cells.items():
        twins = {(rows - 1 - row, columns - 1 - column) for row, column in placed}
        assert twins == set(placed), group


@pytest.mark.parametrize("units, sides", [
    ({"C1": 3}, ("p", "n")),      # odd count above one per side
    ({"C1": 5}, None),            # odd count without sides
    ({"C1": 1}, None),            # a single unit alone
    ({"C1": 0}, ("p", "n")),
    ({"C1": 2.0}, ("p", "n")),
    ({"C1": True}, ("p", "n")),
])
def test_uncentrable_counts_fail(units, sides):
    with pytest.raises(CapArrayError):
        plan_units(units, sides)


def test_bad_arguments():
    with pytest.raises(CapArrayError):
        rc.cap_array("cap_mim_m3_2", units={"C1": 2})
    with pytest.raises(CapArrayError):
        rc.cap_array("cap_mim_m3_1", units={"C1": 2}, shield="m1")
    with pytest.raises(CapArrayError):
        rc.cap_array("cap_mim_m3_1", units={})
    with pytest.raises(ValueError):
        rc.cap_array("cap_mim_m3_1", units={"C1": 2}, unit_um=3.0)


# ----------------------------------------------------------------- report ---

def test_fe_caps_report(caps):
    report = caps.report
    assert not report["rejected"], report["reasons"]
    for group in ("C2a", "C2b", "Cf", "C1", "C1p", "C1n"):
        assert report["groups"][group]["error_um"] == 0.0
    assert report["groups"]["C2a"]["units"] == 2
    assert report["groups"]["C1"]["units"] == 64
    assert report["pattern_drawn"] == report["pattern_asked"]


def test_single_units_paired_across_centre(caps):
    single = caps.report["single_units"]
    for group in ("C2a", "C2b", "Cf"):
        p = single[f"{group}p"]["centroid_um"]
        n = single[f"{group}n"]["centroid_um"]
        assert p[0] == pytest.approx(-n[0]) and p[1] == pytest.approx(-n[1])


@pytest.mark.parametrize("shift, rejected", [(0.0048, False), (0.0052, True)])
def test_shifted_unit(shift, rejected):
    # moving one of two units by twice the error puts the group just inside or past the limit
    from retrack.place import Placed
    from retrack.primitives.caps import _cap_report
    placed = [Placed("A", -1.0, 0.0, 0), Placed("A", 1.0, 0.0, 0),
              Placed("B", 0.0, -1.0, 1), Placed("B", shift, 1.0, 1)]
    report = _cap_report({"reasons": []}, placed, {"C1p": "A", "C1n": "B"}, {"C1": 2},
                         ("p", "n"), True, 0.005)
    assert report["rejected"] is rejected
    assert report["groups"]["C1n"]["error_um"] == pytest.approx(shift / 2, abs=1e-6)


# ---------------------------------------------------------------- netlist ---

def test_fe_caps_netlist(caps):
    spice = caps.spice
    assert "XCC1p c1p_top c1p_bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=32" in spice
    assert "XCC2ap c2ap_top c2ap_bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1" in spice
    dummies = caps.report["dummies"]
    assert f"XCDUMMY vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={dummies}" in spice
    rows, columns = caps.report["grid"]
    assert dummies == (rows + 2) * (columns + 2) - 70


# ---------------------------------------------------------------- markers ---

def test_shield_and_dummy_markers(caps):
    shield = region(caps, SHIELD)
    assert not shield.is_empty()
    assert (shield - region(caps, M2)).is_empty()
    dummies = region(caps, DUMMY)
    assert dummies.count() == caps.report["dummies"]
    assert (dummies - region(caps, CAPM)).is_empty()


# ---------------------------------------------------------------- routing ---

def routed(units):
    from retrack.blocks.compose import Composite
    from retrack.route.router import RouteError
    caps = rc.cap_array("cap_mim_m3_1", units={"Chp": units}, centroid=True, shield="m2",
                     unit_um=5.0, sides=("p", "n"), shield_net="vss", name="pins")
    cell = Composite("pins", ["gp", "gn", "pp", "pn", "vss"])
    cell.add("coupling", caps, {"chpp_top": "gp", "chpp_bot": "pp", "chpn_top": "gn",
                                "chpn_bot": "pn", "vss": "vss"})
    cell.bottom_ports(["vss", "gp", "gn", "pp", "pn"], 5, 4)
    cell.draw_parts()
    try:
        cell.route(["gn", "gp", "pp", "pn", "vss"])
    except RouteError:
        return False
    return True


def test_four_row_array_pins_route():
    assert routed(8)


@pytest.mark.xfail(strict=True, reason=(
    "an array of two rows brings each top plate out on a stub of about 1 um between the "
    "bottom-plate strap and its own, where the router finds no free way out; fe_comparator "
    "draws 8 units a side for that reason"))
def test_two_row_array_pins_route():
    assert routed(6)
