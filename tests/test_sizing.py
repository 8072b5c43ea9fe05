# ----------------------------------------------------------------------------
# test_sizing.py   sizing figures against direct ngspice runs
# ----------------------------------------------------------------------------
import math
import re

import pytest

from retrack.sizing import frontend
from retrack.sizing.gmid import find_corner, library

SPEC = frontend.load_spec()
PAIR = SPEC["devices"]["input_pair"]
BRANCH = SPEC["bias"]["ota_tail_a"] / 2


def run(tmp_path, name, lines, names):
    return frontend.run_op(tmp_path / name, lines, names)


@pytest.fixture(scope="module")
def tt():
    return find_corner("tt")


@pytest.fixture(scope="module")
def pair_point(tt):
    return frontend.point(PAIR, "tt", BRANCH)


# ------------------------------------------------------------- gm and VGS ---

def test_gm_vgs_and_vdsat_against_op(tmp_path, tt, pair_point):
    model = "sky130_fd_pr__nfet_01v8_lvt"
    inner = f"@m.x1.m{model}"
    values = run(tmp_path, "pair", frontend.header(tt, "input pair") + [
        "VD d 0 0.6",
        f"VG g 0 {pair_point['vgs']:.6f}",
        f"X1 d g 0 0 {model} W={PAIR['w']:g} L={PAIR['l']:g} m={PAIR['fingers']}",
    ], ["i(VD)", f"{inner}[gm]", f"{inner}[vdsat]"])
    current = -values["i(VD)"]
    assert current == pytest.approx(BRANCH, rel=0.10)
    # the inner model reports the whole device, m included
    assert values[f"{inner}[gm]"] == pytest.approx(pair_point["gm"], rel=0.10)

    # headroom uses 2/(gm/ID) for the saturation voltage
    ratio = pair_point["vdsat"] / values[f"{inner}[vdsat]"]
    assert 0.5 < ratio < 2.0


# ------------------------------------------------------- time constant ---

def test_settling_time_constant_against_ac(tmp_path, tt, pair_point):
    # one side of the pair under a cascode, with its capacitor network and an ideal
    # bias current, so that the loop gain is high as in the telescopic OTA
    unit = frontend.unit_cap(SPEC["capacitors"]["unit_um"], "nom")
    c1 = unit * SPEC["capacitors"]["c1_units"]
    cf = unit * SPEC["capacitors"]["cf_units"]
    c2 = unit * SPEC["capacitors"]["c2_units"]
    beta = cf / (cf + c1 + c2 + pair_point["cgg"])
    load = SPEC["capacitors"]["output_load_f"] + (1 - beta) * cf
    expected = load / (beta * pair_point["gm"])
    model = "sky130_fd_pr__nfet_01v8_lvt"
    deck = tmp_path / "loop"
    deck.mkdir()
    (deck / ".spiceinit").write_text("set num_threads=1\n")
    (deck / "deck.spice").write_text("\n".join(frontend.header(tt, "closed loop") + [
        f"IB vdd d {BRANCH:g}",
        "VDD vdd 0 1.2",
        f"X1 x g 0 0 {model} W={PAIR['w']:g} L={PAIR['l']:g} m={PAIR['fingers']}",
        f"X2 d vc x 0 {model} W={PAIR['w']:g} L={PAIR['l']:g} m={PAIR['fingers']}",
        "VC vc 0 0.9",
        "RB d g 1e13",
        f"CF d g {cf:g}",
        f"C1 g in {c1:g}",
        f"C2 g 0 {c2:g}",
        f"CL d 0 {SPEC['capacitors']['output_load_f']:g}",
        "VIN in 0 0 AC 1",
        ".control",
        "ac dec 50 1e3 1e9",
        "let gain = vdb(d)",
        "meas ac low find gain at=1e4",
        "let corner = low - 3",
        "meas ac f3db when gain=corner fall=last",
        ".endc",
        ".end",
    ]) + "\n")
    import subprocess
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=deck, capture_output=True,
                          text=True)
    match = re.search(r"^f3db\s*=\s*([-+0-9.eE]+)", done.stdout, re.M)
    assert match, done.stdout[-2000:]
    measured = 1 / (2 * math.pi * float(match.group(1)))
    assert measured == pytest.approx(expected, rel=0.30)


# ----------------------------------------------------- pseudo-resistance ---

def test_pseudo_resistance_against_forced_current(tmp_path):
    # the report's resistance, driven back as a current, must give about 50 mV
    hot = find_corner("ff_hot")
    device = SPEC["devices"]["pseudo_resistor"]
    vcm = SPEC["levels"]["vcm_v"]
    resistance = frontend.pseudo_resistance(device, hot, vcm)
    model = "sky130_fd_pr__nfet_01v8_lvt"
    values = run(tmp_path, "forced", frontend.header(hot, "pseudo-resistor forced") + [
        f"VB b 0 {vcm - 0.025:g}",
        f"IA 0 a {0.05 / resistance:g}",
        f"X1 a m m 0 {model} W={device['w']:g} L={device['l']:g}",
        f"X2 b m m 0 {model} W={device['w']:g} L={device['l']:g}",
    ], ["v(a)"])
    across = values["v(a)"] - (vcm - 0.025)
    assert 0.025 < across < 0.1


# --------------------------------------------------------------- leakage ---

def test_leakage_line_against_parallel_devices(tmp_path):
    # the report counts off devices of 1 um; a direct run of all of them at once
    hot = find_corner("ff_hot")
    count = SPEC["leakage"]["pmos_off_um"]
    line = frontend.off_current("pfet_01v8_lvt", 1.0, hot, "p") * count
    model = "sky130_fd_pr__pfet_01v8_lvt"
    values = run(tmp_path, "parallel", frontend.header(hot, "parallel off pfets") + [
        f"VS s 0 {hot.vdd:g}", "VD d 0 0", f"X1 d s s s {model} W=1 L=1 m={count:g}",
    ], ["i(VD)"])
    assert abs(values["i(VD)"]) == pytest.approx(line, rel=0.10)


@pytest.mark.xfail(strict=True, reason="leakage per um of a 1 um pfet_01v8_lvt at ff_hot is "
                   "about five times that of a 13 um one, so the leakage line, counted in 1 um "
                   "devices, does not scale to wide devices")
def test_leakage_scales_with_width(tmp_path):
    hot = find_corner("ff_hot")
    per_um = frontend.off_current("pfet_01v8_lvt", 1.0, hot, "p")
    model = "sky130_fd_pr__pfet_01v8_lvt"
    values = run(tmp_path, "wide", frontend.header(hot, "wide off pfet") + [
        f"VS s 0 {hot.vdd:g}", "VD d 0 0", f"X1 d s s s {model} W=13 L=1",
    ], ["i(VD)"])
    assert abs(values["i(VD)"]) == pytest.approx(13 * per_um, rel=0.10)


# ------------------------------------------------------------- bad input ---

def test_missing_spec_fails(tmp_path):
    with pytest.raises(frontend.SizingError):
        frontend.load_spec(tmp_path / "none.toml")


def test_garbled_spec_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[converter\nbits = 8\n")
    with pytest.raises(frontend.SizingError):
        frontend.load_spec(path)


def test_current_outside_table_fails(tt):
    with pytest.raises(frontend.SizingError):
        frontend.point(PAIR, "tt", 1.0)


def test_mim_terms_by_hand():
    area, grow = frontend.mim_terms("nom")
    assert area == pytest.approx(2e-3)        # fF per um2 is 2e-3 pF per um2
    assert grow == pytest.approx(0.15)
    assert frontend.unit_cap(5.0, "nom") == pytest.approx(2e-15 * 5.15 ** 2, rel=1e-6)
