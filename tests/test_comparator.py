# ----------------------------------------------------------------------------
# test_comparator.py   comparator cell, divider and comparator benches
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from retrack.blocks.bias import fe_bias
from retrack.blocks.comparator import LOAD_RES, PORTS, THRESHOLD, fe_comparator, parts
from retrack.devices.poly_res import nominal_ohm, unit_length
from retrack.primitives.divider import divider
from retrack.primitives.matched import GRID_PITCH
from retrack.sizing import spice
from retrack.sizing.frontend import passives, read_sizes, unit_cap
from retrack.sizing.gmid import find_corner, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CORNERS = ("tt", "ss_cold", "ff_hot")
SEED = 11

# Stand-ins for the bench arithmetic: a comparator that trips at a known
# threshold after a known RC delay and draws a known current in each state,
# and a bias cell of fixed currents.
STAND_IN = """
.subckt fe_comparator vdd vss outp outn vrefp vrefn ibias en rst_cmp rst_plate out
Rd1 vrefp thi {tap}
Rd2 thi tlo {middle}
Rd3 tlo vrefn {tap}
Bgp gp vss V = 0.74 + 0.95 * (v(outp) - v(outn)) / 2
Bgn gn vss V = 0.74 - 0.95 * (v(outp) - v(outn)) / 2
Btrip raw vss V = v(vdd) * u(v(outp) - v(outn) - {threshold})
Rdly raw out 1meg
Cdly out vss 100f
Bsupply vdd vss I = {base} + {reset} * u(v(rst_plate) - 0.6) + {tripped} * u(v(out) - 0.6)
Rbias ibias vss 1meg
.ends fe_comparator
.subckt fe_bias vdd vss ibias en ib_ota ib_inc ib_dec
Rref ibias vss 1meg
Iota vdd ib_ota 250n
Iinc vdd ib_inc 100n
Idec vdd ib_dec 100n
.ends fe_bias
"""


def stand_in(threshold=0.065, base=0.2e-6, reset=0.3e-6, tripped=0.1e-6):
    count, tap = THRESHOLD
    unit = 25e3
    return STAND_IN.format(tap=tap * unit, middle=(count - 2 * tap) * unit, threshold=threshold,
                           base=base, reset=reset, tripped=tripped)


def split(name, corner, cells, change=None):
    """Element and control lines of a bench deck with the cells included."""
    text = (BENCHES / f"{name}.sp").read_text().replace("{vdd}", f"{corner.vdd:g}")
    if change:
        text = change(text)
    circuit, control = text.split(".control")
    control = control.split(".endc")[0]

    def lines(part):
        return [line for line in part.splitlines() if line.strip() and not line.startswith("*")]

    return [f".include {cells}"] + lines(circuit), lines(control)


def run(folder, name, corner, cells, names, change=None, **options):
    corner = find_corner(corner)
    circuit, control = split(name, corner, cells, change)
    return spice.simulate(folder, corner, name, circuit, control, names, **options)


def job(folder, name, corner, cells, names, change=None, **options):
    corner = find_corner(corner)
    circuit, control = split(name, corner, cells, change)
    return (folder, corner, name, circuit, control, names, options)


def run_bare(folder, name, cells, names, change=None):
    """A bench on stand-ins alone, without loading the kit's models."""
    corner = find_corner("tt")
    circuit, control = split(name, corner, cells, change)
    text = "\n".join([f"* {name} on stand-ins", ".temp 27", *circuit, ".control", *control,
                      ".endc", ".end"]) + "\n"
    log = run_ngspice(folder, text, spice.SpiceError)
    return spice.read_values(folder, log, names)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator")
    path = folder / "cells.spice"
    path.write_text(fe_comparator(route=False).netlist.spice() + fe_bias(route=False).netlist.spice())
    return folder, path


def cells_with(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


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


def test_taps_lie_at_plus_and_minus_32_5_mv():
    count, tap = THRESHOLD
    assert (count - 2 * tap) / count * 100.0 == pytest.approx(65.0)


# ------------------------------------------------------------------- cell ---

def plate_targets(pol):
    part = {name: built for name, built, _ in parts(pol=pol)}["plate_n"]
    return {device.d: device.s for device in part.netlist.devices if device.g == "conn"}


def test_dec_cell_swaps_the_plate_outputs():
    assert plate_targets("inc") == {"pp": "outp", "pn": "outn"}
    assert plate_targets("dec") == {"pp": "outn", "pn": "outp"}
    with pytest.raises(ValueError, match="inc or dec"):
        parts(pol="up")


def test_comparator_schematic_and_report():
    built = fe_comparator()
    assert built.netlist.ports == PORTS
    text = built.netlist.spice()
    # both dividers with a shorted dummy at each end
    assert text.count("sky130_fd_pr__res_xhigh_po_0p35") == LOAD_RES[0] + THRESHOLD[0] + 4
    assert not built.report["rejected"]
    labels = {shape.text.string for shape in built.cell.each_shape(built.layout.layer(70, 5))}
    assert labels == set(PORTS)


def test_logic_pmos_are_long():
    built = fe_comparator(route=False)
    logic = [device for device in built.netlist.devices if device.name.startswith("logic_p")]
    assert logic and all(device.l >= 1.0 for device in logic)


def test_gate_storage_is_drawn_alike_on_both_gates():
    built = fe_comparator(route=False)
    for part in ("store_n", "store_p"):
        devices = [device for device in built.netlist.devices
                   if device.name.startswith(part) and device.role != "dummy"]
        plus = [device for device in devices if "gp" in (device.d, device.s)]
        minus = [device for device in devices if "gn" in (device.d, device.s)]
        assert len(plus) == len(minus) == 1
        assert (plus[0].w, plus[0].l, plus[0].m) == (minus[0].w, minus[0].l, minus[0].m)
        assert plus[0].diffusion == minus[0].diffusion


# ------------------------------------------------------ bench arithmetic ---

@pytest.mark.parametrize("threshold", [0.065, 0.0735, 0.0575])
def test_offset_of_a_known_threshold(tmp_path, threshold):
    cells = cells_with(tmp_path, "stand_in.spice", stand_in(threshold))
    figures = run_bare(tmp_path / "run", "comp_offset", cells,
                  ["inc_offset_lsb", "dec_offset_lsb", "inc_trip_mv", "dec_trip_mv"])
    expected = (threshold - 0.065) / 0.1
    # the stand-in's RC delay at 2 mV/us moves each crossing by about 0.14 mV
    assert figures["inc_offset_lsb"] == pytest.approx(expected, abs=0.005)
    assert figures["dec_offset_lsb"] == pytest.approx(-expected, abs=0.005)
    assert figures["inc_trip_mv"] == pytest.approx(threshold * 1e3, abs=0.5)


def test_a_threshold_past_the_ramp_gives_no_figure(tmp_path):
    cells = cells_with(tmp_path, "stand_in.spice", stand_in(0.09))
    with pytest.raises(spice.SpiceError):
        run_bare(tmp_path / "run", "comp_offset", cells, ["inc_offset_lsb"])


def test_a_garbled_offset_bench_gives_no_figure(tmp_path):
    cells = cells_with(tmp_path, "stand_in.spice", stand_in())
    with pytest.raises(spice.SpiceError):
        run_bare(tmp_path / "run", "comp_offset", cells, ["inc_offset_lsb"],
            lambda text: text.replace("v(inc)=v(mid)", "v(inc)="))


def test_delay_of_a_known_rc(tmp_path):
    cells = cells_with(tmp_path, "stand_in.spice", stand_in(threshold=0.0))
    # the stand-in trips on the step, and its RC of 100 ns then reaches mid-supply
    figures = run_bare(tmp_path / "run", "comp_delay", cells, ["delay_ns"])
    assert figures["delay_ns"] == pytest.approx(100 * math.log(2), rel=0.02)


@pytest.mark.parametrize("reset, tripped, largest", [
    (0.3e-6, 0.1e-6, "reset_ua"),
    (0.1e-6, 0.3e-6, "trip_ua"),
    (-0.1e-6, -0.05e-6, "wait_ua"),
])
def test_current_is_the_largest_state(tmp_path, reset, tripped, largest):
    cells = cells_with(tmp_path, "stand_in.spice",
                       stand_in(threshold=0.0, reset=reset, tripped=tripped))
    names = ["idd_ua", "reset_ua", "wait_ua", "trip_ua"]
    figures = run_bare(tmp_path / "run", "comp_delay", cells, names)
    # supply of the stand-in plus its 100 nA bias branch
    assert figures["wait_ua"] == pytest.approx(0.3, abs=0.005)
    assert figures["reset_ua"] == pytest.approx(0.3 + reset * 1e6, abs=0.005)
    assert figures["trip_ua"] == pytest.approx(0.3 + tripped * 1e6, abs=0.005)
    assert figures["idd_ua"] == pytest.approx(figures[largest])
    assert figures["idd_ua"] == pytest.approx(max(figures[name] for name in names[1:]))


def test_a_comparator_that_never_trips_gives_no_delay(tmp_path):
    cells = cells_with(tmp_path, "stand_in.spice", stand_in(threshold=0.5))
    with pytest.raises(spice.SpiceError):
        run_bare(tmp_path / "run", "comp_delay", cells, ["delay_ns"])


# ------------------------------------------------------- drawn comparator ---

def test_trip_point_against_the_taps(schematic):
    folder, cells = schematic
    names = ["inc_trip_mv", "dec_trip_mv", "taps_mv"]
    # the bench's 100 ns step limit is fine enough for the offset rows, but this
    # comparison takes 20 ns, so that the crossings are not read off the step grid
    finer = lambda text: text.replace("tran 20n 26.5u 0 100n", "tran 20n 26.5u 0 20n")
    found = spice.simulate_many([job(folder / f"trip_{corner}", "comp_offset", corner, cells,
                                     names, finer) for corner in CORNERS])
    for corner, figures in zip(CORNERS, found):
        print(f"{corner}: taps {figures['taps_mv']:.2f} mV, INC {figures['inc_trip_mv']:.2f} mV, "
              f"DEC {figures['dec_trip_mv']:.2f} mV")
        assert figures["inc_trip_mv"] == pytest.approx(figures["taps_mv"], abs=1.0)
        assert figures["dec_trip_mv"] == pytest.approx(-figures["taps_mv"], abs=1.0)


def unstored(text):
    """The comparator with its gates stored against vmid instead of its outputs."""
    lines = []
    for line in text.splitlines():
        if line.startswith("Xmiddle_"):
            line = line.replace(" xa ", " vmid ").replace(" xb ", " vmid ")
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def one_sample(schematic):
    """Offsets of one mismatch sample with and without the offset stored."""
    folder, cells = schematic
    plain = cells_with(folder, "unstored.spice", unstored(cells.read_text()))
    names = ["inc_offset_lsb", "dec_offset_lsb"]
    stored, bare = spice.simulate_many([
        job(folder / "stored", "comp_offset", "tt", cells, names, mismatch=True, seed=SEED),
        job(folder / "unstored", "comp_offset", "tt", plain, names, mismatch=True, seed=SEED)])
    print(f"seed {SEED}: stored {stored}, unstored {bare}")
    return stored, bare


def test_stored_offset_is_smaller_than_unstored(one_sample):
    stored, bare = one_sample
    assert abs(stored["inc_offset_lsb"]) < abs(bare["inc_offset_lsb"])


def test_stored_dec_offset_is_smaller_than_unstored(one_sample):
    # The comparison depends on the sample. The kit's draws follow the devices
    # of the deck, and since fe_bias has its start-up the seed draws a sample
    # in which storing shows; the sample drawn before had a DEC offset of
    # -0.8 mV unstored, below the 4.4 mV that the output stage leaves after
    # storage. The 40-sample rows hold the comparison.
    stored, bare = one_sample
    assert abs(stored["dec_offset_lsb"]) < abs(bare["dec_offset_lsb"])


def test_delay_from_the_far_side_is_not_faster(schematic):
    folder, cells = schematic
    far, near = spice.simulate_many([
        job(folder / "far", "comp_delay", "tt", cells, ["delay_ns"]),
        job(folder / "near", "comp_delay", "tt", cells, ["delay_ns"],
            lambda text: text.replace("pwl(0 -0.065 10u -0.065", "pwl(0 -0.065 9u -0.005 "
                                      "10u -0.005"))])
    print(f"delay from 65 mV short {far['delay_ns']:.1f} ns, from 5 mV short "
          f"{near['delay_ns']:.1f} ns")
    assert far["delay_ns"] >= near["delay_ns"]


def leaky(text):
    """A node of two drawn NMOS junctions added to the plus gate, and nothing else."""
    leak = ("Xleak gp vss gp vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1386 "
            "as=0.1386 pd=1.5 ps=1.5")
    return text.replace(".ends fe_comparator", leak + "\n.ends fe_comparator", 1)


def test_hold_drift_against_junction_hand_value(schematic):
    folder, cells = schematic
    corner = find_corner("ff_hot")
    leaking = cells_with(folder, "leaky.spice", leaky(cells.read_text()))
    figures = run(folder / "hold", "comp_hold", "ff_hot", leaking,
                  ["division", "drift_mv", "droop_mv"])
    nmos = {"device": "nfet_01v8_lvt", "w": 0.42, "l": 0.15, "fingers": 1}
    current = 2 * spice.junction_leakage(nmos, corner, 0.75)
    chp = read_sizes()["comparator"]["coupling_units"] * unit_cap(5.0, passives("ff_hot"))
    # the plus gate droops, so the difference falls and the trip point rises
    hand = current * 0.1 / chp / figures["division"] * 1e3
    print(f"drift {figures['drift_mv']:.1f} mV against {hand:.1f} mV from "
          f"{current * 1e12:.3f} pA on {chp * 1e15:.0f} fF")
    assert hand / 2 < figures["drift_mv"] < 2 * hand


def test_hold_bench_without_the_division_step_fails(schematic):
    folder, cells = schematic
    with pytest.raises(spice.SpiceError):
        run(folder / "flat", "comp_hold", "tt", cells, ["drift_mv"],
            lambda text: text.replace("7.01u -0.059 10u -0.059", "7.01u -0.065 10u -0.065"))


# ------------------------------------------------------- break before make ---

PLATES = """
Vdd     vdd    0      {vdd}
Vss     vss    0      0
Vop     op     0      0.74
Von     on     0      0.74
Vrp     vrefp  0      0.79
Vrn     vrefn  0      0.69
Ib      vdd    ib     125n
Ven     en     0      {vdd}
Vrc     rst_cmp   0   0
Vrpl    rst_plate 0   pwl(0 0 0.3u 0 0.301u {vdd} 1.3u {vdd} 1.301u 0)
Xc vdd vss op on vrefp vrefn ib en rst_cmp rst_plate out fe_comparator
"""

OVERLAP = ["tran 0.1n 1.6u 0 5n",
           "let half = {vdd} / 2",
           "let nboth = (v(xc.tn) gt half) * (v(xc.conn) gt half)",
           "let pboth = (v(xc.tp) lt half) * (v(xc.connb) lt half)",
           "let mixed = (v(xc.tn) gt half) * (v(xc.connb) lt half) + "
           "(v(xc.tp) lt half) * (v(xc.conn) gt half)",
           "meas tran nmax max nboth", "meas tran pmax max pboth", "meas tran xmax max mixed",
           "let overlap = nmax + pmax + xmax",
           "meas tran moved max v(xc.conn) from=0.8u to=1.2u",
           "print overlap moved"]


def plates(folder, cells, corner):
    corner = find_corner(corner)
    circuit = [f".include {cells}"] + PLATES.format(vdd=corner.vdd).strip().splitlines()
    control = [line.replace("{vdd}", f"{corner.vdd:g}") for line in OVERLAP]
    return (folder, corner, "plate switches", circuit, control, ["overlap", "moved"], {})


def test_plate_switches_break_before_make(schematic):
    folder, cells = schematic
    found = spice.simulate_many([plates(folder / f"plates_{corner}", cells, corner)
                                 for corner in CORNERS])
    for corner, figures in zip(CORNERS, found):
        assert figures["overlap"] == 0, corner
        # the OTA switch stays off while the plates are at the taps
        assert figures["moved"] < 0.1, corner


# plate gates of a stand-in: the OTA switch turns on 2 ns before or after the
# tap switch turns off at the release, and both change with rst_plate's rise
GATES = """
.subckt fe_comparator vdd vss outp outn vrefp vrefn ibias en rst_cmp rst_plate out
Vtn  tn    vss  pwl(0 0 0.301u 0 0.302u 1.2 1.301u 1.2 1.302u 0)
Vtp  tp    vss  pwl(0 1.2 0.301u 1.2 0.302u 0 1.301u 0 1.302u 1.2)
Vcn  conn  vss  pwl(0 1.2 0.3u 1.2 0.301u 0 {on} 0 {on_end} 1.2)
Vcp  connb vss  pwl(0 0 0.3u 0 0.301u 1.2 {on} 1.2 {on_end} 0)
Rout out vss 1meg
Rb   ibias vss 1meg
.ends fe_comparator
"""


@pytest.mark.parametrize("start, seen", [(1.304e-6, False), (1.299e-6, True)])
def test_overlap_of_known_gates(tmp_path, start, seen):
    cells = cells_with(tmp_path, "gates.spice",
                       GATES.format(on=f"{start:g}", on_end=f"{start + 1e-9:g}"))
    _, _, _, circuit, control, names, _ = plates(tmp_path, cells, "tt")
    text = "\n".join(["* plate gates on a stand-in", *circuit, ".control", *control, ".endc",
                      ".end"]) + "\n"
    figures = spice.read_values(tmp_path, run_ngspice(tmp_path / "run", text, spice.SpiceError),
                                names)
    assert (figures["overlap"] > 0) == seen
