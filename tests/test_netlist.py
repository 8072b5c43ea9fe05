# ----------------------------------------------------------------------------
# test_netlist.py   subcircuit checks and SPICE text
# ----------------------------------------------------------------------------

import math

import klayout.db as db
import pytest

import retrack as rc
from retrack.blocks import build
from retrack.sizing.frontend import read_sizes
from retrack.netlist import Device, Diffusion, Netlist, NetlistError

NFET  = "sky130_fd_pr__nfet_01v8_lvt"
PORTS = ["outp", "outn", "inp", "inn", "tail", "vss"]
INNER = Diffusion(0.28, 0.28, 2.28, 2.28)

DIFF = (65, 20)
POLY = (66, 20)


def pair(ports=PORTS, m=2, w=2.0, l=0.35, diffusion=None):
    netlist = Netlist("pair", list(ports))
    for name, drain, gate in (("MA", "outp", "inp"), ("MB", "outn", "inn")):
        if diffusion is None:
            fingers = [INNER] * m if isinstance(m, int) else []
        else:
            fingers = list(diffusion)
        netlist.add(Device(name, NFET, drain, gate, "tail", "vss", w, l, m, diffusion=fingers))
    return netlist


def fields(spice):
    return {line.split()[0]: line.split()[1:] for line in spice.splitlines()
            if line.startswith("X")}


def region(built, layer):
    return db.Region(built.cell.begin_shapes_rec(built.layout.layer(*layer)))


# The finger checks use the pair at the size the hand sums below assume, since
# the front-end cells follow whatever make sizing derives.
@pytest.fixture(scope="module")
def input_pair():
    return rc.diff_pair(dev="nfet_01v8_lvt", w=2.0, l=0.5, fingers=8, pattern="ABBA/BAAB",
                        dummies=1, ring="ptap", name="fe_input_pair")


# -------------------------------------------------------------- spice text ---

def test_spice_text():
    assert pair().spice() == (
        ".subckt pair outp outn inp inn tail vss\n"
        "XMA_1 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 "
        "ad=0.28 as=0.28 pd=2.28 ps=2.28\n"
        "XMA_2 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 "
        "ad=0.28 as=0.28 pd=2.28 ps=2.28\n"
        "XMB_1 outn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 "
        "ad=0.28 as=0.28 pd=2.28 ps=2.28\n"
        "XMB_2 outn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 "
        "ad=0.28 as=0.28 pd=2.28 ps=2.28\n"
        ".ends pair\n")


def test_finger_count_kept():
    netlist = pair(m=4)
    assert [device.m for device in netlist.devices] == [4, 4]
    assert netlist.devices[0].finger_names() == ["MA_1", "MA_2", "MA_3", "MA_4"]
    assert "m=" not in netlist.spice()


def test_nets_in_order():
    assert pair().nets() == PORTS


# ------------------------------------------------------------------ checks ---

@pytest.mark.parametrize("ports, message", [
    (PORTS + ["spare"], r"\['spare'\] reach no device"),
    (PORTS + ["outp"],  "repeated port"),
    ([],                "needs ports"),
])
def test_spice_refused(ports, message):
    with pytest.raises(NetlistError, match=message):
        pair(ports).spice()


@pytest.mark.parametrize("size", [
    dict(m=0),
    dict(m=-2),
    dict(m=2.5, diffusion=[INNER] * 2),
    dict(m=True, diffusion=[INNER]),
    dict(w=0.0),
    dict(w=-2.0),
    dict(w="2u"),
    dict(w=float("nan")),
    dict(l=math.inf),
    dict(l=None),
])
def test_garbled_size_refused(size):
    with pytest.raises(NetlistError, match="MA needs a positive W and L and a whole number"):
        pair(**size).spice()


@pytest.mark.parametrize("diffusion, message", [
    ([],                                         "drawn diffusion for 0 of its 2 fingers"),
    ([INNER],                                    "drawn diffusion for 1 of its 2 fingers"),
    ([INNER, Diffusion(-0.28, 0.28, 2.28, 2.28)], "garbled diffusion"),
    ([INNER, Diffusion(0.28, "0.28", 2.28, 2.28)], "garbled diffusion"),
])
def test_diffusion_refused(diffusion, message):
    with pytest.raises(NetlistError, match=message):
        pair(diffusion=diffusion).spice()


def test_device_added_twice():
    netlist = pair()
    with pytest.raises(NetlistError, match="MA added twice"):
        netlist.add(Device("MA", NFET, "outp", "inp", "tail", "vss", 2.0, 0.35))


# --------------------------------------------------------- front-end cells ---

def test_input_pair_spice(input_pair):
    spice = input_pair.spice
    assert spice.splitlines()[0] == ".subckt fe_input_pair da db ga gb s b"
    assert spice.splitlines()[-1] == ".ends fe_input_pair"
    assert "m=" not in spice
    devices = fields(spice)
    inner = ["W=2", "L=0.5", "ad=0.28", "as=0.28", "pd=2.28", "ps=2.28"]
    for number in range(1, 9):
        assert devices[f"XMA_{number}"] == ["da", "ga", "s", "b", NFET] + inner
        assert devices[f"XMB_{number}"] == ["db", "gb", "s", "b", NFET] + inner
    assert "XMA_9" not in devices and "XMB_9" not in devices


def test_input_pair_dummies(input_pair):
    dummies = {name: pins for name, pins in fields(input_pair.spice).items()
               if name.startswith("XMD")}
    assert sorted(dummies) == ["XMD1_1", "XMD1_2", "XMD1_3", "XMD1_4"]
    for drain, gate, source, body, model, w, l, *areas in dummies.values():
        assert drain == source
        assert (gate, body, model, w, l) == ("b", "b", NFET, "W=2", "L=0.5")

        # one end strip whole and one strip shared with an active finger
        values = dict(item.split("=") for item in areas)
        sides = sorted([(values["ad"], values["pd"]), (values["as"], values["ps"])])
        assert sides == [("0.28", "2.28"), ("0.57", "4.57")]


def test_input_pair_diffusion_adds_up(input_pair):
    # two rows of ten gates (DAABBBBAAD), 0.78 um pitch, L = 0.5 um, W = 2 um,
    # and an end strip reaching 0.145 um past its last contact centre
    pitch, l, w, end, gates = 0.78, 0.5, 2.0, 0.145, 10
    assert input_pair.report["pitch_um"] == pitch
    strips = gates * (pitch - l) + 2 * end
    row_area = strips * w
    row_perimeter = 2 * strips + 2 * w * (gates + 1)
    assert row_area == pytest.approx(6.18)
    assert row_perimeter == pytest.approx(50.18)

    fingers = [finger for device in input_pair.netlist.devices for finger in device.diffusion]
    assert len(fingers) == 2 * gates
    area = sum(finger.drain_area + finger.source_area for finger in fingers)
    perimeter = sum(finger.drain_perimeter + finger.source_perimeter for finger in fingers)
    assert area == pytest.approx(2 * row_area, abs=1e-6)
    assert perimeter == pytest.approx(2 * row_perimeter, abs=1e-6)

    drawn = region(input_pair, DIFF).merged() - region(input_pair, POLY)
    assert drawn.area() * 1e-6 == pytest.approx(area, abs=1e-6)


def test_load_pair_spice():
    devices = fields(rc.diff_pair(dev="pfet_01v8_lvt", w=2.0, l=1.0, fingers=8,
                                  pattern="ABBA/BAAB", dummies=1, ring="ntap",
                                  name="fe_load_pair").spice)
    pfet = "sky130_fd_pr__pfet_01v8_lvt"
    for number in range(1, 9):
        assert devices[f"XMA_{number}"][:7] == ["da", "ga", "s", "b", pfet, "W=2", "L=1"]
        assert devices[f"XMB_{number}"][:7] == ["db", "gb", "s", "b", pfet, "W=2", "L=1"]
    assert all(pins[4] == pfet for pins in devices.values())


@pytest.mark.parametrize("cell, role", [("fe_input_pair", "input_pair"),
                                        ("fe_load_pair", "p_load")])
def test_cells_follow_the_derived_sizes(cell, role):
    entry = read_sizes()["ota"][role]
    devices = fields(build(cell).spice)
    active = [pins for name, pins in devices.items() if name.startswith(("XMA_", "XMB_"))]
    assert len(active) == 2 * entry["fingers"]
    for pins in active:
        assert pins[5:7] == [f"W={entry['w']:g}", f"L={entry['l']:g}"]
