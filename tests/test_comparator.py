# ----------------------------------------------------------------------------
# test_comparator.py   comparator cell, divider and trip-point bench
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

from retrack.blocks.comparator import PORTS, fe_comparator, parts
from retrack.devices.poly_res import nominal_ohm, unit_length
from retrack.primitives.divider import divider
from retrack.primitives.matched import GRID_PITCH

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "comp_offset.sp"

# a comparator whose threshold is a known source, in place of the cell
IDEAL = """
.subckt fe_comparator vdd vss outp outn vrefp vrefn ibias en rst out
Bout out 0 V = v(vdd) * u(v(outp) - v(outn) - {threshold})
Rout out 0 1meg
Rbias ibias vss 1meg
.ends fe_comparator
"""


# ---------------------------------------------------------------- divider ---

def test_divider_taps_and_units():
    built = divider(7, {"lo": 2, "hi": 5})
    active = [device for device in built.netlist.devices if device.role == "active"]
    assert len(active) == 7
    nets = {(device.s, device.d) for device in active}
    assert ("bottom", "n1") in nets and ("n1", "lo") in nets and ("hi", "n6") in nets
    assert ("n6", "top") in nets
    assert all(device.l == unit_length(4.24) for device in active)
    dummies = [device for device in built.netlist.devices if device.role == "dummy"]
    assert all(device.d == device.s for device in dummies)


def test_divider_pins_sit_on_the_grid():
    built = divider(5, {"tap": 2})
    for net, shapes in built.pins.items():
        for layer, (x0, y0, x1, y1) in shapes:
            for value in ((x0 + x1) / 2, (y0 + y1) / 2):
                steps = value / GRID_PITCH
                assert abs(steps - round(steps)) < 1e-6 or layer == "m1" and net == "b"


@pytest.mark.parametrize("units, taps, body, text", [
    (1, {}, 4.24, "two units or more"),
    (5, {"tap": 0}, 4.24, "not inside"),
    (5, {"tap": 5}, 4.24, "not inside"),
    (5, {"tap": 2}, 4.0, "off the routing grid"),
])
def test_divider_refuses_bad_input(units, taps, body, text):
    with pytest.raises(ValueError, match=text):
        divider(units, taps, body)


def test_unit_resistance_against_sheet_value():
    # 2 kOhm per square over 4.40 um of a 0.35 um strip
    assert nominal_ohm(4.24) == pytest.approx(2000 * 4.40 / 0.35)


# ------------------------------------------------------------------- cell ---

def test_dec_cell_swaps_the_coupling_inputs():
    inc = {name: nets for name, _, nets in parts(pol="inc")}
    dec = {name: nets for name, _, nets in parts(pol="dec")}
    assert (inc["coupling"]["chpp_bot"], inc["coupling"]["chpn_bot"]) == ("outp", "outn")
    assert (dec["coupling"]["chpp_bot"], dec["coupling"]["chpn_bot"]) == ("outn", "outp")
    assert inc["pseudo"]["lo"] == "lo" and inc["divider"]["lo"] == "lo"
    with pytest.raises(ValueError, match="inc or dec"):
        parts(pol="up")


def test_comparator_schematic_and_report():
    built = fe_comparator()
    assert built.netlist.ports == PORTS
    text = built.netlist.spice()
    assert text.count("sky130_fd_pr__res_xhigh_po_0p35") == 41
    assert not built.report["rejected"]
    labels = {shape.text.string for shape in built.cell.each_shape(built.layout.layer(70, 5))}
    assert labels == set(PORTS)


# ------------------------------------------------------------- trip points ---

def run_bench(tmp_path, threshold, mangle=None):
    text = BENCH.read_text().replace("{vdd}", "1.2")
    text = text.replace(".control", IDEAL.replace("{threshold}", f"{threshold:g}") +
                        ".control", 1)
    if mangle:
        text = mangle(text)
    deck = tmp_path / "comp_offset.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=120)
    figures = {}
    for name in ("inc_offset_lsb", "dec_offset_lsb"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", done.stdout, re.MULTILINE)
        if match:
            figures[name] = float(match.group(1))
    return figures


@pytest.mark.parametrize("threshold", [0.065, 0.0735, 0.0575])
def test_trip_point_of_a_known_threshold(tmp_path, threshold):
    figures = run_bench(tmp_path, threshold)
    expected = (threshold - 0.065) / 0.1
    # the hand value, in output LSB, within a hundredth of an LSB
    assert figures["inc_offset_lsb"] == pytest.approx(expected, abs=0.01)
    assert figures["dec_offset_lsb"] == pytest.approx(-expected, abs=0.01)


def test_a_threshold_past_the_ramp_gives_no_figure(tmp_path):
    assert run_bench(tmp_path, 0.12) == {}


def test_a_garbled_bench_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, 0.065, lambda text: text.replace("v(inc)=v(mid)", "v(inc)="))
    assert "inc_offset_lsb" not in figures
