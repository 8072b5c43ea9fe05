# ----------------------------------------------------------------------------
# test_ota.py   OTA primitives, composition and cell
# ----------------------------------------------------------------------------
import pytest

from retrack.blocks.compose import Composite, ComposeError
from retrack.blocks.ota import PAIRS, PORTS, fe_ota, parts
from retrack.primitives import (cascode_pair, diff_pair, matched_group, mirror, single,
                                transmission_gate)
from retrack.primitives.matched import GRID_PITCH
from retrack.sizing.inputs import read_sizes

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"


def on_grid(value):
    steps = value / GRID_PITCH
    return abs(steps - round(steps)) < 1e-6


# ------------------------------------------------------------- primitives ---

def test_cascode_pair_rails_are_mirrored():
    built = cascode_pair(NFET, 2.0, 0.5, 4, "ABBA/BAAB", name="casc")
    pins = built.pins
    assert built.netlist.ports == ["da", "db", "g", "sa", "sb", "b"]
    for left, right in (("da", "db"), ("sa", "sb")):
        (_, a), = pins[left]
        (_, b), = pins[right]
        assert a[0] == pytest.approx(-b[2]) and a[1] == pytest.approx(b[1])
    assert len(pins["g"]) == 2
    assert not built.report["rejected"]


def test_rails_and_ring_bands_sit_on_the_grid():
    built = diff_pair(PFET, 4.0, 2.0, 8, "ABBA/BAAB", ring="ntap", name="load")
    for net, shapes in built.pins.items():
        for layer, (x0, y0, x1, y1) in shapes:
            if layer == "m3":
                assert on_grid((x0 + x1) / 2), net
            else:
                assert on_grid((y0 + y1) / 2), net


def test_mirror_has_one_output_device_per_net():
    built = mirror(NFET, 1.0, 2.0, {"ref": 1, "one": 2, "two": 4}, "CBCACBC",
                   centroid=False)
    devices = {device.group: device for device in built.netlist.devices
               if device.role == "active"}
    assert (devices["A"].d, devices["A"].g) == ("ref", "ref")
    assert (devices["B"].d, devices["B"].g, devices["B"].m) == ("one", "ref", 2)
    assert (devices["C"].d, devices["C"].m) == ("two", 4)


def test_mirror_needs_an_output():
    with pytest.raises(ValueError, match="at least one output"):
        mirror(NFET, 1.0, 2.0, {"ref": 1}, "A")


def test_single_device_netlist():
    built = single(NFET, 0.42, 8.0, 1, name="diode")
    (device,) = built.netlist.devices
    assert (device.d, device.g, device.s, device.b) == ("d", "g", "s", "b")
    assert len(device.diffusion) == 1


def test_transmission_gate_pmos_length():
    nmos, pmos = transmission_gate((NFET, 0.42, 0.15, 1), (PFET, 6.0, 0.35, 1))
    assert nmos.netlist.devices[0].g == "on" and pmos.netlist.devices[0].g == "off"
    assert pmos.report["ring"] == "ntap"
    with pytest.raises(ValueError, match="0.35 um or more"):
        transmission_gate((NFET, 0.42, 0.15, 1), (PFET, 6.0, 0.3, 1))


@pytest.mark.parametrize("devices, order, text", [
    ({}, None, "no devices"),
    ({"A": ("d", "g", "b", 1)}, None, "kept for the body"),
    ({"A": ("d", "g", "s", 1)}, ["d", "g"], "does not name the nets"),
])
def test_matched_group_refuses_bad_input(devices, order, text):
    with pytest.raises(ValueError, match=text):
        matched_group(devices, NFET, 1.0, 1.0, "A", order=order)


# ------------------------------------------------------------ composition ---

def test_composite_flattens_devices_onto_cell_nets():
    cell = Composite("two", ["x", "y", "vss"])
    pair = diff_pair(NFET, 1.0, 1.0, 2, "ABBA", name="p")
    cell.add("left", pair, {"da": "x", "db": "y", "ga": "x", "gb": "y", "s": "vss",
                            "b": "vss"})
    netlist = cell.netlist()
    names = {device.name for device in netlist.devices}
    assert "left_MA" in names and "left_MB" in names
    text = netlist.spice()
    assert text.startswith(".subckt two x y vss")
    assert " da " not in text and "Xleft_MA_1 x x vss vss" in text


def test_composite_refuses_an_unwired_port():
    cell = Composite("two", ["x"])
    pair = diff_pair(NFET, 1.0, 1.0, 2, "ABBA", name="p")
    with pytest.raises(ComposeError, match="not wired"):
        cell.add("left", pair, {"da": "x"})
    with pytest.raises(ComposeError, match="has no port"):
        cell.add("left", pair, {"dx": "x"})


def test_composite_refuses_a_port_that_reaches_nothing():
    cell = Composite("two", ["x", "spare", "vss"])
    pair = diff_pair(NFET, 1.0, 1.0, 2, "ABBA", name="p")
    cell.add("left", pair, {"da": "x", "db": "x", "ga": "x", "gb": "x", "s": "vss",
                            "b": "vss"})
    with pytest.raises(ComposeError, match="spare"):
        cell.netlist()


# ------------------------------------------------------------------ fe_ota ---

def test_fe_ota_nets_reach_their_parts():
    found = {name: nets for name, _, nets in parts()}
    assert found["pair_in"]["ga"] == "inp" and found["pair_in"]["gb"] == "inn"
    assert found["pair_aux"]["da"] == found["pair_in"]["da"] == "drp"
    assert found["casc_n"]["da"] == found["casc_p"]["da"] == "outp"
    assert found["release_n"]["auxp"] == "auxp"
    assert found["storage"]["csp_top"] == "auxp"


def test_fe_ota_schematic():
    built = fe_ota(route=False)
    netlist = built.netlist
    assert netlist.ports == PORTS
    text = netlist.spice()
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 3
    # the input pair of the sized design, with its sized fingers a side
    assert text.count("Xpair_in_MA_") == read_sizes()["ota"]["input_pair"]["fingers"]
    assert " m=" not in text.replace("cap_mim_m3_1 W=5 L=5 m=", "")


def test_load_reference_follows_the_loads():
    # the reference copies one unit of ibias at the loads' density, so a load
    # whose fingers give no whole reference of a multiple of 4 is refused
    sizes = read_sizes()
    ota = sizes["ota"]
    found = {name: built for name, built, _ in parts(sizes)}
    reference = next(device for device in found["bias_p"].netlist.devices
                     if device.group == "A")
    load = next(device for device in found["load_p"].netlist.devices if device.group == "A")
    side = (ota["main_tail_a"] + ota["aux_tail_a"]) / 2
    assert reference.m * side == pytest.approx(load.m * 0.25e-6)
    assert (reference.w, reference.l) == (load.w, load.l)
    broken = {**sizes, "ota": {**ota, "p_load": {**ota["p_load"],
                                                 "fingers": ota["p_load"]["fingers"] + 8}}}
    with pytest.raises(ValueError, match="load reference"):
        parts(broken)


def test_fe_ota_routes_and_reports():
    built = fe_ota()
    report = built.report
    assert not report["rejected"]
    # every part but the storage array has its ring, and the array its shield
    assert len(report["asked"]["rings"]) == len(report["parts"]) - 1
    assert len(report["asked"]["shields"]) == 1
    texts = set()
    for shape in built.cell.each_shape(built.layout.layer(70, 5)):
        texts.add(shape.text.string)
    assert texts == set(PORTS)
    assert ("inp", "inn") in PAIRS
