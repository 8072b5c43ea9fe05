# ----------------------------------------------------------------------------
# test_bias.py   bias cell netlist and placement
# ----------------------------------------------------------------------------
from collections import Counter

import pytest

from retrack.blocks.bias import PORTS, fe_bias
from retrack.check import check_markers, check_placement

NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8_lvt"


@pytest.fixture(scope="module")
def built():
    return fe_bias()


def fingers(built, model, **terminals):
    """Fingers of active devices of one model whose terminals match."""
    total = 0
    for device in built.netlist.devices:
        if device.role != "active" or device.model != model:
            continue
        if all(getattr(device, key) == net for key, net in terminals.items()):
            total += device.m
    return total


# ---------------------------------------------------------------- netlist ---

def test_ports_in_order(built):
    assert built.netlist.ports == ["vdd", "vss", "ibias", "en", "ib_ota", "ib_inc", "ib_dec"]
    assert PORTS == built.netlist.ports
    assert built.spice.splitlines()[0] == ".subckt fe_bias " + " ".join(PORTS)


@pytest.mark.parametrize("model, drain, gate, source, count", [
    (NMOS, "nref",   "nref", "vss", 4),
    (NMOS, "ndrain", "nref", "vss", 2),
    (NMOS, "pref",   "vcasn", "ndrain", 2),
    (NMOS, "vcasn",  "vcasn", "vstack", 1),
    (NMOS, "vstack", "vstack", "vss", 1),
    (PMOS, "vcasn",  "pref", "vdd", 1),
    (PMOS, "pref",   "pref", "vdd", 2),
    (PMOS, "ib_ota", "pref", "vdd", 4),
    (PMOS, "ib_inc", "pref", "vdd", 2),
    (PMOS, "ib_dec", "pref", "vdd", 2),
    (NMOS, "ibias",  "en",   "nref", 2),
    (NMOS, "enb",    "en",   "vss", 1),
    (PMOS, "enb",    "en",   "vdd", 1),
    (NMOS, "nref",   "enb",  "vss", 1),
    (PMOS, "pref",   "en",   "vdd", 1),
])
def test_fingers_of_every_branch(built, model, drain, gate, source, count):
    assert fingers(built, model, d=drain, g=gate, s=source) == count


def test_mirror_fingers_are_unit_size(built):
    sizes = Counter((device.model, device.w, device.l) for device in built.netlist.devices
                    if device.role == "active" and device.g in ("nref", "pref", "vcasn", "vstack"))
    assert set(sizes) == {(NMOS, 1.0, 4.0), (PMOS, 1.0, 4.0)}


def test_enable_switch_size(built):
    switch = [device for device in built.netlist.devices
              if device.role == "active" and device.g == "en" and device.d == "ibias"]
    assert [(device.model, device.w, device.l) for device in switch] == [(NMOS, 2.0, 0.5)]
    assert switch[0].m == 2


def test_logic_pmos_is_long(built):
    logic = [device for device in built.netlist.devices
             if device.model == PMOS and device.g in ("en", "enb")]
    assert len(logic) == 2
    assert all(device.l >= 1.0 for device in logic)


# -------------------------------------------------------------- placement ---

def test_report_and_markers_pass(built, tmp_path):
    gds = tmp_path / "gds" / "fe_bias.gds"
    report = tmp_path / "reports" / "fe_bias.placement.json"
    built.write(gds=gds, report=report)
    assert not built.report["rejected"]
    assert check_placement(report) == []
    assert check_markers(gds) == []


def test_comparator_outputs_share_a_centroid(built):
    part = next(part for part in built.report["parts"] if part["instance"] == "mirror_p")
    groups = part["report"]["groups"]
    inc, dec = groups["C"], groups["E"]
    assert inc["centroid_um"] == pytest.approx(dec["centroid_um"], abs=1e-6)
    for row_inc, row_dec in zip(inc["rows"], dec["rows"]):
        assert row_inc["centroid_um"][0] == pytest.approx(-row_dec["centroid_um"][0], abs=1e-6)


# ------------------------------------------------------------------ currents ---

LOADS = """
Vdd   vdd   0     {vdd}
Ven   en    0     {vdd}
Iref  vdd   ibias 250n
Xbias vdd 0 ibias en ota inc dec fe_bias
Vota  ota   dota  0
Vinc  inc   dinc  0
Vdec  dec   ddec  0
"""


def diode_lines(net, fingers):
    from retrack.sizing import spice
    unit = {"device": "nfet_01v8_lvt", "w": 1.0, "l": 2.0, "fingers": 1}
    return [spice.instance(f"{net}{index}", net, net, "0", "0", unit)
            for index in range(fingers)]


def test_outputs_hold_their_share_at_every_corner(tmp_path, built):
    from retrack.sizing import spice
    from retrack.sizing.gmid import find_corner
    cells = tmp_path / "fe_bias.spice"
    cells.write_text(built.spice)
    jobs = []
    for name in ("tt", "ss_cold", "ff_hot"):
        corner = find_corner(name)
        circuit = ([f".include {cells}"] + LOADS.format(vdd=corner.vdd).strip().splitlines()
                   + diode_lines("dota", 4) + diode_lines("dinc", 2) + diode_lines("ddec", 2))
        control = ["op", "let ota_na = i(vota) * 1e9", "let inc_na = i(vinc) * 1e9",
                   "let dec_na = i(vdec) * 1e9", "let ibias_v = v(ibias)",
                   "print ota_na inc_na dec_na ibias_v"]
        jobs.append((tmp_path / name, corner, "fe_bias outputs", circuit, control,
                     ["ota_na", "inc_na", "dec_na", "ibias_v"], {}))
    for name, figures in zip(("tt", "ss_cold", "ff_hot"), spice.simulate_many(jobs)):
        print(name, figures)
        assert figures["ota_na"] == pytest.approx(250, rel=0.05), name
        assert figures["inc_na"] == pytest.approx(125, rel=0.05), name
        assert figures["dec_na"] == pytest.approx(figures["inc_na"], rel=0.01), name
        # the enable switch passes the reference below the supply
        assert figures["ibias_v"] < find_corner(name).vdd - 0.1, name


# --------------------------------------------------------------- start-up ---

STARTS = {
    # en rises at 1 us on a settled supply
    "en": ["Vdd vdd 0 {vdd}", "Ven en 0 pwl(0 0 1u 0 1.002u {vdd})"],
    # the supply ramps in 1 us with en tied to it
    "supply": ["Vdd vdd 0 pwl(0 0 1u 0 2u {vdd})", "Ven en vdd 0"],
}
LOADED = ["Vss vss 0 0", "Ibias vdd ibias 250n", "Xbias vdd vss ibias en ota inc dec fe_bias",
          "Vota ota 0 0.5", "Vinc inc 0 0.5", "Vdec dec 0 0.5"]


@pytest.mark.parametrize("start", list(STARTS))
def test_outputs_start_at_every_corner(tmp_path, built, start):
    # The cascode loop has a state with no current, in which the cell rested
    # after en rose at tt and ss_cold before the start-up was drawn, with the
    # outputs below 5 % of their values. From 9 to 11 us they hold their values
    # within 3 %, averaged, because the branch current of a source read at one
    # time point rings with the time step.
    from retrack.sizing import spice
    from retrack.sizing.gmid import find_corner
    cells = tmp_path / "fe_bias.spice"
    cells.write_text(built.spice)
    jobs = []
    for name in ("tt", "ss_cold", "ff_hot"):
        corner = find_corner(name)
        circuit = ([f".include {cells}"]
                   + [line.format(vdd=f"{corner.vdd:g}") for line in STARTS[start]] + LOADED)
        control = ["tran 10n 11u 0 50n",
                   "meas tran ota_a avg i(vota) from=9u to=11u",
                   "meas tran inc_a avg i(vinc) from=9u to=11u",
                   "meas tran dec_a avg i(vdec) from=9u to=11u",
                   "let ota_na = ota_a * 1e9",
                   "let inc_na = inc_a * 1e9",
                   "let dec_na = dec_a * 1e9",
                   "print ota_na inc_na dec_na"]
        jobs.append((tmp_path / name, corner, "fe_bias start", circuit, control,
                     ["ota_na", "inc_na", "dec_na"], {}))
    for name, figures in zip(("tt", "ss_cold", "ff_hot"), spice.simulate_many(jobs)):
        print(start, name, figures)
        assert figures["ota_na"] == pytest.approx(250, rel=0.03), name
        assert figures["inc_na"] == pytest.approx(125, rel=0.03), name
        assert figures["dec_na"] == pytest.approx(125, rel=0.03), name


def test_nothing_flows_with_en_low(tmp_path, built):
    from retrack.sizing import spice
    from retrack.sizing.gmid import find_corner
    cells = tmp_path / "fe_bias.spice"
    cells.write_text(built.spice)
    corner = find_corner("ff_hot")
    circuit = [f".include {cells}", f"Vdd vdd 0 {corner.vdd:g}", "Ven en 0 0"] + LOADED
    control = ["op", "let cell_na = -i(vdd) * 1e9 - 250", "print cell_na"]
    figures = spice.simulate(tmp_path / "off", corner, "fe_bias off", circuit, control,
                             ["cell_na"])
    print(figures)
    # the 250 nA reference has nowhere to go but the cell's junctions
    assert figures["cell_na"] < 5
