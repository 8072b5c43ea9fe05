# ----------------------------------------------------------------------------
# test_sizing_spice.py   transistor-level sizing runs against hand figures
# ----------------------------------------------------------------------------
import math
import re

import pytest

from retrack.sizing import ota_spice, spice
from retrack.sizing.gmid import find_corner, library
from retrack.sizing.spice import SpiceError


def nmos(w, l, fingers=1):
    return {"device": "nfet_01v8_lvt", "w": w, "l": l, "fingers": fingers}


def pmos(w, l, fingers=1):
    return {"device": "pfet_01v8_lvt", "w": w, "l": l, "fingers": fingers}


OTA = {"input_pair": nmos(2, 0.5, 8), "n_cascode": nmos(2, 0.5, 8), "aux_pair": nmos(2, 0.5),
       "p_cascode": pmos(2, 4, 16), "p_load": pmos(2, 4, 16), "tail": nmos(2, 1, 8),
       "aux_tail": nmos(2, 1), "main_tail_a": 4e-6, "aux_tail_a": 0.5e-6, "vcm_v": 0.72}

# figures found with ngspice on the kit at ff, 85 C
LEAKAGE     = 0.29e-12     # 0.42 um NMOS lvt junction with drawn areas
FIXED_TRAP  = 10.65e-15    # the same junction written without areas
PSEUDO      = 160e9        # one 0.42/1 pair, 50 mV across


@pytest.fixture(autouse=True)
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS", tmp_path)
    return tmp_path


# -------------------------------------------------------------- geometry ---

def test_diffusion_matches_magic_extraction():
    # fe_input_pair as extracted by Magic: 0.28 um2 and 2.28 um beside an
    # interior gate, 0.57 um2 and 4.57 um on an end strip (W = 2, L = 0.5)
    assert spice.diffusion(nmos(2, 0.5)) == pytest.approx((0.57, 0.57, 4.57, 4.57))
    ad, as_, pd, ps = spice.diffusion(nmos(2, 0.5, 8))
    assert ad == pytest.approx(8 * 0.28)
    assert pd == pytest.approx(8 * 2.28)
    assert as_ == pytest.approx(6 * 0.28 + 2 * 0.57)
    assert ps == pytest.approx(6 * 2.28 + 2 * 4.57)


def test_device_line_gives_total_width_and_fingers():
    line = spice.instance("1", "d", "g", "s", "0", nmos(2, 0.5, 8))
    assert " W=16 L=0.5 nf=8 " in line
    assert re.search(r"\bm=", line) is None
    assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps"))


def test_deck_header():
    cold = spice.deck(find_corner("ss_cold"), "header", [], ["op"], mismatch=True, seed=7)
    lines = cold.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == f".lib {library()} ss"
    assert lines.index(".param mc_mm_switch=1") > 1
    assert ".option gmin=1e-20 seed=7" in lines
    hot = spice.deck(find_corner("ff_hot"), "header", [], ["op"])
    assert ".option gmin=1e-15" in hot.splitlines()


# ------------------------------------------------------------- junctions ---

def test_junction_leakage_with_drawn_areas():
    leakage = spice.junction_leakage(nmos(0.42, 0.5), "ff_hot", 0.72)
    assert LEAKAGE / 2 < leakage < 2 * LEAKAGE
    assert leakage > 10 * FIXED_TRAP


def test_pseudo_resistance_two_ways(runs):
    corner = find_corner("ff_hot")
    device, level, across = nmos(0.42, 1), 0.72, 0.05
    resistance = spice.pseudo_resistance(device, 1, corner, level, across)
    assert PSEUDO / 2 < resistance < 2 * PSEUDO

    # force that current into the upper terminal and read the voltage across
    circuit = [f"IA 0 a {across / resistance:.6e}",
               f"VB b 0 {level - across / 2:g}",
               *spice.pseudo_stack(device, 1, "a", "b")]
    values = spice.simulate(runs / "forced", corner, "forced pair", circuit,
                            ["op", "let across = v(a) - v(b)", "print across"], ["across"],
                            options=[f"abstol={spice.FINE:g}"])
    assert values["across"] == pytest.approx(across, rel=0.05)


# ---------------------------------------------------------------- offset ---

def test_offset_sigma_against_kit_mismatch():
    pair, load = nmos(2, 0.5, 8), pmos(2, 1, 8)
    result = spice.offset_montecarlo(pair, load, 2e-6, "tt", samples=10)
    assert len(result.values) == 10

    # the kit's delvto term is sw_mm_vth0 / sqrt(W L), W the total width
    text = (library().parent / "continuous" / "models_global.spice").read_text()

    def vth_sigma(device):
        name = f"sw_mm_vth0_sky130_fd_pr__{device['device']}"
        value = float(re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text).group(1))
        return value / math.sqrt(device["w"] * device["fingers"] * device["l"])

    from_pair = math.sqrt(2) * vth_sigma(pair)
    from_load = math.sqrt(2) * vth_sigma(load) * result.gm_load / result.gm_pair
    hand = math.hypot(from_pair, from_load)
    assert hand / 2 < result.sigma < 2 * hand


# ------------------------------------------------------------------- OTA ---

def test_ota_gains_against_operating_point():
    result = ota_spice.telescopic_ota(OTA, "tt")
    devices = result["devices"]
    pair, aux = devices["input_pair"], devices["aux_pair"]
    assert result["biases"]["chosen"]
    assert devices["input_pair"]["margin"] == pytest.approx(devices["n_cascode"]["margin"],
                                                            abs=0.005)
    assert devices["p_load"]["margin"] == pytest.approx(devices["p_cascode"]["margin"],
                                                        abs=0.005)

    ratio = aux["gm"] / pair["gm"]
    assert result["aux_gain"] == pytest.approx(ratio * result["main_gain"], rel=0.20)

    # output conductance of the two cascoded branches
    ncas, pcas, load = devices["n_cascode"], devices["p_cascode"], devices["p_load"]
    lower = ncas["gds"] * (pair["gds"] + aux["gds"]) / (ncas["gm"] + ncas["gmbs"])
    upper = pcas["gds"] * load["gds"] / (pcas["gm"] + pcas["gmbs"])
    hand = pair["gm"] / (lower + upper)
    assert hand / 2 < result["main_gain"] < 2 * hand


# ------------------------------------------------------------- comparator ---

PORTS = "vdd vss outp outn vrefp vrefn ibias en rst_cmp rst_plate out"

# a comparator that trips at 65 mV and draws 1 uA from its supply and ibias into 1 MOhm
IDEAL = f"""
.subckt ideal {PORTS}
Bout out vss V = v(vdd, vss) * u(v(outp, outn) - 0.065)
Rload vdd vss 1.2meg
Rbias ibias vss 1meg
Rref vrefp vrefn 1meg
.ends ideal
"""


def comparator_current(subcircuit, corner="tt", ibias=125e-9):
    return spice.comparator_current(subcircuit, corner, ibias, 0.74, 0.104, 10e3, 0.075)


def test_comparator_current_of_a_known_load():
    found = comparator_current(IDEAL)
    for state in ("reset", "waiting", "tripped"):
        assert found[state] == pytest.approx(1e-6 + 125e-9, rel=1e-3)


@pytest.mark.parametrize("threshold", ["0.07", "0.08"])
def test_comparator_tripped_just_short_of_its_step_fails(threshold):
    # the step takes the OTA outputs 75 mV apart, so 70 mV trips and 80 mV does not
    text = IDEAL.replace("- 0.065", f"- {threshold}")
    if threshold == "0.07":
        assert comparator_current(text)["tripped"] > 0
    else:
        with pytest.raises(SpiceError, match="high once tripped"):
            comparator_current(text)


def test_comparator_that_trips_while_waiting_fails():
    with pytest.raises(SpiceError, match="low in reset"):
        comparator_current(IDEAL.replace("- 0.065", "+ 0.01"))


@pytest.mark.parametrize("text, message", [
    ("Rload vdd vss 1meg\n", "does not begin with a .subckt"),
    (".subckt ideal vdd vss\nRload vdd vss 1meg\n", "no .ends"),
    (IDEAL.replace(" ibias ", " bias "), "has ports"),
    (IDEAL.replace(" out\n", "\n", 1), "has ports"),
])
def test_garbled_comparator_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        comparator_current(text)


def test_drawn_comparator_current_against_its_bias_units():
    # in reset only the preamp's tail and CMFB units run, and while waiting the
    # output stage's tail and the two mirrored copies of its halves join them
    from retrack.blocks import comparator
    from retrack.sizing.frontend import read_sizes
    subcircuit = comparator.fe_comparator(read_sizes(), route=False).spice
    found = comparator_current(subcircuit)
    unit, fingers = 125e-9 / comparator.BIAS_FINGERS["nb"], comparator.BIAS_FINGERS
    reset = (fingers["tail"] + fingers["ctail"]) * unit + 125e-9
    assert found["reset"] == pytest.approx(reset, rel=0.1)
    assert found["waiting"] == pytest.approx(reset + 2 * fingers["s2"] * unit, rel=0.1)


# ---------------------------------------------------------------- errors ---

def test_missing_device_key():
    with pytest.raises(SpiceError, match="fingers"):
        spice.junction_leakage({"device": "nfet_01v8_lvt", "w": 0.42, "l": 0.5}, "tt", 0.72)
    sizes = {key: value for key, value in OTA.items() if key != "aux_tail"}
    with pytest.raises(SpiceError, match="aux_tail"):
        ota_spice.telescopic_ota(sizes, "tt")


def test_unknown_device():
    with pytest.raises(SpiceError, match="nokit"):
        spice.pseudo_resistance({"device": "nokit", "w": 0.42, "l": 1, "fingers": 1}, 1,
                                "ff_hot", 0.72)


@pytest.mark.parametrize("output, message", [
    ("leakage = 2.9e-13volts", "not a number"),
    ("leakage: 2.9e-13", "no value for leakage"),
    ("Error: unknown subckt", "ngspice exited"),
])
def test_bad_ngspice_output(tmp_path, runs, monkeypatch, output, message):
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\necho '{output}'\n")
    fake.chmod(0o755)
    monkeypatch.setattr(spice, "NGSPICE", str(fake))
    with pytest.raises(SpiceError, match=message) as error:
        spice.junction_leakage(nmos(0.42, 0.5), "ff_hot", 0.72)
    assert str(runs) in str(error.value)
