# ----------------------------------------------------------------------------
# test_mim_unit.py   extracted MIM unit against the kit's hand value
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
from pathlib import Path

from retrack.blocks import build

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
FREQUENCY = 1e6


def kit_parameter(name):
    text = (KIT / "continuous" / "parameters_cap_nom.spice").read_text()
    match = re.search(rf"\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor", text)
    assert match, f"{name} not found in the kit's nominal capacitor parameters"
    return float(match.group(1))


def hand_value(width, length):
    # area term times the drawn size grown by the fringe term on each axis
    area = kit_parameter("sw_cap_mim_ca")
    grow = kit_parameter("sw_cap_mim_dw") * 1e6
    return area * (width + grow) * (length + grow)


def test_hand_value_arithmetic():
    assert abs(hand_value(5.0, 5.0) - 2e-15 * 5.15 * 5.15) < 1e-18


def test_extracted_unit_matches_hand_value(tmp_path):
    built = build("fe_caps")
    built.write(gds=ROOT / "build" / "gds" / "fe_caps.gds",
                spice=ROOT / "build" / "spice" / "fe_caps.spice")
    run = subprocess.run(["signoff", "extract", "signoff/tracking_frontend.toml", "fe_caps"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    extracted = ROOT / "build" / "extracted" / "fe_caps.spice"
    ports = re.search(r"^\.subckt fe_caps (.*)$", extracted.read_text(), re.M).group(1).split()

    # drive the top plate of Cfp, every other port at AC ground
    sources = []
    for port in ports:
        value = "0 AC 1" if port == "cfp_top" else "0"
        sources.append(f"V_{port} {port} 0 {value}")
    deck = tmp_path / "unit.sp"
    deck.write_text("\n".join([
        "* one MIM unit of fe_caps, extracted",
        f".lib {KIT / 'sky130.lib.spice'} tt",
        f".include {extracted}",
        f"X1 {' '.join(ports)} fe_caps",
        *sources,
        f".ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        ".control",
        "run",
        "let current = mag(i(V_cfp_bot))",
        "print current",
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    match = re.search(r"^current\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)
    assert match, result.stdout[-2000:] + result.stderr[-2000:]
    measured = float(match.group(1)) / (2 * math.pi * FREQUENCY)
    expected = hand_value(5.0, 5.0)
    print(f"Cfp unit: extracted {measured * 1e15:.2f} fF, hand {expected * 1e15:.2f} fF")
    assert abs(measured / expected - 1) < 0.10
