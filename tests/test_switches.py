# ----------------------------------------------------------------------------
# test_switches.py   switch and pseudo-resistor primitives, fe_switches
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from retrack.blocks.switches import PORTS, capacitor_throws, fe_switches, reset_throws
from retrack.primitives.switches import (SwitchError, gate_nets, pseudo_parts, pseudo_resistor,
                                         switch, switch_parts)

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
ROOT = Path(__file__).resolve().parents[1]
GATE_N, GATE_P = (NFET, 0.42, 0.15), (PFET, 0.42, 0.35)


def devices(built):
    return {device.name: device for device in built.netlist.devices if device.role != "dummy"}


# ------------------------------------------------------------- primitives ---

def test_switch_gives_each_input_one_gate_load():
    built = switch(GATE_N, GATE_P, [("a", "z", "ctl"), ("c", "y", "ctl")], name="sw")
    found = devices(built)
    loads = [device for device in found.values() if device.g == "ctl"]
    assert len(loads) == 2 and {device.model.split("__")[1] for device in loads} == \
        {"nfet_01v8_lvt", "pfet_01v8_lvt"}
    on, off = gate_nets("ctl")
    gates = {device.g for device in found.values() if device.d in ("a", "c")}
    assert gates == {on, off}
    assert built.netlist.ports[:3] == ["vdd", "vss", "ctl"]
    assert not built.report["rejected"]


def test_or_phase_is_a_nand_of_the_complements():
    parts = switch_parts([("gate", GATE_N, GATE_P, [("a", "z", "either")])], ["up", "dn"],
                         {"either": ("up", "dn")}, name="sw")
    drive_n = next(built for name, built, _ in parts if name == "sw_drive_n")
    stack = [device for device in drive_n.netlist.devices if device.g in ("up_b", "dn_b")
             and device.d != device.s]
    on, _ = gate_nets("either")
    assert {(device.d, device.g) for device in stack} >= {(on, "up_b")}
    assert any(device.s == "vss" and device.g == "dn_b" for device in stack)


def test_sided_throws_get_mirrored_gate_lines():
    sides = {"ap": "left", "an": "right"}
    parts = switch_parts([("gate", GATE_N, GATE_P, [("ap", "vcm", "ph"), ("an", "vcm", "ph")])],
                         ["ph"], name="sw", sides=sides)
    gate_n = next(built for name, built, _ in parts if name == "sw_gate_n")
    (_, left), = gate_n.pins[gate_nets("ph", "p")[0]]
    (_, right), = gate_n.pins[gate_nets("ph", "n")[0]]
    assert left[0] == pytest.approx(-right[2])


@pytest.mark.parametrize("gates, inputs, ors, driver_p, text", [
    ([("g", GATE_N, (PFET, 0.42, 0.3), [("a", "z", "ph")])], ["ph"], None, (PFET, 2.0, 1.0),
     "L of 0.35"),
    ([("g", GATE_N, GATE_P, [("a", "z", "ph")])], ["ph"], None, (PFET, 2.0, 0.99), "1 um"),
    ([("g", GATE_N, GATE_P, [("a", "z", "other")])], ["ph"], None, (PFET, 2.0, 1.0),
     "neither an input"),
    ([("g", GATE_N, GATE_P, [("a", "z", "ph")])], ["ph"], {"or": ("ph", "missing")},
     (PFET, 2.0, 1.0), "two of the inputs"),
])
def test_switch_parts_refuse_bad_input(gates, inputs, ors, driver_p, text):
    with pytest.raises(SwitchError, match=text):
        switch_parts(gates, inputs, ors, name="sw", driver_p=driver_p)


def test_a_throw_across_both_sides_is_refused():
    with pytest.raises(SwitchError, match="both sides"):
        switch_parts([("g", GATE_N, GATE_P, [("ap", "an", "ph")])], ["ph"], name="sw",
                     sides={"ap": "left", "an": "right"})


@pytest.mark.parametrize("stack", [1, 3])
def test_pseudo_resistor_stacks_pairs_with_gates_on_the_middle(stack):
    built = pseudo_resistor(NFET, 0.42, 1.0, stack, name="pr")
    found = list(devices(built).values())
    assert len(found) == 2 * stack
    for device in found:
        assert device.g == device.s and device.b == "vss"
    assert {device.d for device in found} >= {"a", "z"}


@pytest.mark.parametrize("stack, dev, text", [(0, NFET, "whole number"), (True, NFET,
                                                                           "whole number"),
                                              (1, PFET, "NMOS")])
def test_pseudo_parts_refuse_bad_input(stack, dev, text):
    with pytest.raises(SwitchError, match=text):
        pseudo_parts(dev, 0.42, 1.0, stack, [("a", "z")])


# ---------------------------------------------------------------- the cell ---

def test_capacitor_throws_follow_the_phase_table():
    top, bottom = capacitor_throws("a")
    assert ("c2ap_top", "sump", "ph2a") in top and ("c2an_top", "sumn", "ph2a") in top
    assert ("c2ap_bot", "vrefp", "ph2a_up") in bottom and ("c2an_bot", "vrefn", "ph2a_up") in bottom
    assert ("c2ap_bot", "vrefn", "ph2a_dn") in bottom and ("c2an_bot", "vrefp", "ph2a_dn") in bottom
    assert ("c2ap_top", "vcm", "ph1a") in top and ("c2ap_bot", "vcm", "ph1a") in bottom
    assert set(reset_throws()) == {("sump", "vcm", "rst_sum"), ("sump", "outp", "rst_cf"),
                                   ("sumn", "vcm", "rst_sum"), ("sumn", "outn", "rst_cf")}


@pytest.fixture(scope="module")
def cell():
    return fe_switches()


def test_each_phase_input_sees_one_inverter(cell):
    for phase in ("ph1a", "ph2a_up", "ph2a_dn", "ph1b", "ph2b_up", "ph2b_dn", "rst_sum",
                  "rst_cf"):
        loads = [device for device in cell.netlist.devices if device.g == phase]
        assert len(loads) == 2, phase
        assert {device.d for device in loads} == {f"{phase}_b"}


def test_every_driver_pmos_is_long_and_the_body_of_every_pair_is_vss(cell):
    for device in cell.netlist.devices:
        if "pfet" in device.model and "drive" in device.name:
            assert device.l >= 1.0, device.name
        if "pseudo" in device.name:
            assert device.b == "vss"


def test_cell_ports_are_labelled(cell):
    assert cell.netlist.ports == PORTS
    texts = {shape.text.string for shape in cell.cell.each_shape(
        cell.layout.layer(*_layer("m3.text")))}
    assert set(PORTS) <= texts


def _layer(name):
    from retrack.tech import load
    return load().layer(name)


# -------------------------------------------------- injection against hand ---

HAND_W = 1.0     # extra PMOS beside the p side's top gates to the summing node


def pmos_threshold(width, level):
    from retrack.sizing import spice
    entry = {"device": PFET, "w": width, "l": 0.35, "fingers": 1}
    circuit = ["VDD vdd 0 1.2", f"VS s 0 {level:g}", "VG g 0 0",
               spice.instance("p", "s", "g", "s", "vdd", entry)]
    control = ["op", f"let vth = {spice.inner('p', entry, 'vth')}", "print vth"]
    folder = ROOT / "build" / "test_switches" / "threshold"
    return spice.simulate(folder, spice.corner_of("tt"), "threshold", circuit, control, ["vth"])["vth"]


def injection_run(folder, extra):
    from retrack.blocks.frontend import fe_caps

    text = fe_switches(route=False).spice
    text = text.replace(".ends fe_switches", "\n".join(extra + [".ends fe_switches"]))
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "cells").mkdir(parents=True)
    (folder / "cells" / "fe_switches.spice").write_text(text)
    (folder / "cells" / "fe_caps.spice").write_text(fe_caps().spice)
    relative = folder.relative_to(ROOT)
    (folder / "hand.toml").write_text(
        'include = "signoff/tracking_frontend.limits.toml"\n[library]\n'
        'cells = ["fe_switches", "fe_caps"]\nlayout = ""\n'
        f'schematic = "{relative}/cells/{{cell}}.spice"\n'
        '[[bench]]\nname = "sw_inject"\ndeck = "benches/sw_inject.sp"\n')
    run = subprocess.run(["signoff", "sim", str(relative / "hand.toml"), "sw_inject",
                          "--corner", "tt", "--schematic", "--out", str(relative / "run")],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    found = {name: float(value) for name, value in re.findall(r"\b(v[12]|charge_mv)=([-+0-9.e]+)",
                                                             run.stdout)}
    assert run.returncode == 0 and len(found) == 3, run.stdout + run.stderr
    return found


def test_opening_gate_against_half_its_channel_charge():
    """An extra PMOS beside each p side top gate to the summing node. The
    first event only closes one, the second closes one and opens the other, so
    the difference of their output steps is the charge of the gate that opens,
    which the hand value puts at half its channel charge, holes into sump."""
    assert shutil.which("signoff"), "signoff is needed for this comparison"
    from retrack.sizing.inputs import passives, unit_cap
    from retrack.sizing.switches import OXIDE_F

    extra = [f"Xextra_{cap} c2{cap}p_top ph2{cap}_off_p sump vdd sky130_fd_pr__pfet_01v8_lvt "
             f"W={HAND_W} L=0.35 ad={0.29 * HAND_W:g} as={0.29 * HAND_W:g} "
             f"pd={2 * HAND_W + 0.58:g} ps={2 * HAND_W + 0.58:g}" for cap in ("a", "b")]
    base = injection_run(ROOT / "build" / "test_switches" / "base", [])
    added = injection_run(ROOT / "build" / "test_switches" / "added", extra)
    closing = added["v1"] - base["v1"]
    opening = (added["v2"] - added["v1"]) - (base["v2"] - base["v1"]) - closing

    # Cf equals C2, so the output moves by the charge over C2
    channel = OXIDE_F * HAND_W * 0.35 * (0.74 - abs(pmos_threshold(HAND_W, 0.74)))
    hand = -channel / 2 / unit_cap(5.0, passives("tt"))
    assert 0.5 <= opening / hand <= 2.0, (opening, hand)
    assert closing > 0, "a closing gate takes holes out of sump, which raises the output"
