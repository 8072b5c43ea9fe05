# ----------------------------------------------------------------------------
# test_ota_benches.py   OTA bench figures against hand calculations
# ----------------------------------------------------------------------------
import dataclasses
import math
import re
from pathlib import Path

import pytest

from retrack.blocks import fe_bias, fe_caps, fe_comparator
from retrack.blocks.ota import fe_ota, storage_units
from retrack.sizing import spice
from retrack.sizing.frontend import passives, read_sizes, unit_cap
from retrack.sizing.gmid import find_corner

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# fingers per side of the core devices, as the cell draws them
SIZES = read_sizes()
ROLES = {"pair_in": "input_pair", "pair_aux": "aux_pair", "casc_n": "n_cascode",
         "casc_p": "p_cascode", "load_p": "p_load"}
FINGERS = {part: SIZES["ota"][role]["fingers"] for part, role in ROLES.items()}


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    # ota_ac loads the OTA with the block's cells, so their schematics come too
    folder = tmp_path_factory.mktemp("ota")
    path = folder / "cells.spice"
    cells = [fe_ota(route=False), fe_bias(route=False), fe_comparator(route=False), fe_caps()]
    path.write_text("\n".join(cell.spice for cell in cells))
    return folder, path


def bench_circuit(name, corner, schematic):
    """Element lines of a bench deck, fed from the corner's supply."""
    text = (BENCHES / f"{name}.sp").read_text()
    body = text.split(".control")[0].splitlines()[1:]
    lines = [line.replace("{vdd}", f"{corner.vdd:g}") for line in body
             if line.strip() and not line.startswith("*")]
    return [f".include {schematic}"] + lines


def open_loop_circuit(corner, schematic):
    """fe_ota alone, its loop opened for AC as in ota_ac, fed from an ideal ibias."""
    lines = [f"Vdd vdd 0 {corner.vdd:g}", "Vss vss 0 0", "Vcm vcm 0 0.74",
             "Ibias vdd ibias 250n", f"Ven en 0 {corner.vdd:g}", "Vrst rst_null 0 0",
             "Vauxp auxp vcm 0", "Vauxn auxn vcm 0",
             "Xdut vdd vss inp inn outp outn vcm ibias en rst_null auxp auxn fe_ota",
             "Lfbp outp inp 1e9", "Lfbn outn inn 1e9", "Cinp drvp inp 1e9", "Cinn drvn inn 1e9",
             "Vdrvp drvp 0 dc 0 ac 0.5", "Vdrvn drvn 0 dc 0 ac -0.5",
             "Cfp outp 0 205.1f", "Cfn outn 0 205.1f"]
    return [f".include {schematic}"] + lines


def inner(part, kind, parameter):
    model = f"sky130_fd_pr__{kind}fet_01v8_lvt"
    return f"@m.xdut.x{part}_ma_1.m{model}[{parameter}]"


# ------------------------------------------------------------------- gain ---

def test_ota_ac_gain_matches_gm_over_output_conductance(schematic):
    folder, path = schematic
    corner = find_corner("tt")
    circuit = bench_circuit("ota_ac", corner, path)
    parameters = {"gm_in": inner("pair_in", "n", "gm"), "gds_in": inner("pair_in", "n", "gds"),
                  "gds_aux": inner("pair_aux", "n", "gds"),
                  "gm_nc": inner("casc_n", "n", "gm"), "gmbs_nc": inner("casc_n", "n", "gmbs"),
                  "gds_nc": inner("casc_n", "n", "gds"),
                  "gm_pc": inner("casc_p", "p", "gm"), "gmbs_pc": inner("casc_p", "p", "gmbs"),
                  "gds_pc": inner("casc_p", "p", "gds"), "gds_pl": inner("load_p", "p", "gds")}
    control = ["op"] + [f"let {name} = abs({expression})"
                        for name, expression in parameters.items()]
    control += [f"print {name}" for name in parameters]
    control += ["ac lin 1 1 1",
                "let gain_db = db(-(v(outp) - v(outn)) / (v(inp) - v(inn)))",
                "print gain_db"]
    values = spice.simulate(folder / "gain", corner, "ota operating point and gain", circuit,
                            control, [*parameters, "gain_db"])

    def total(name, part):
        return values[name] * FINGERS[part]

    # each side: cascoded pair below, cascoded load above
    below = ((total("gm_nc", "casc_n") + total("gmbs_nc", "casc_n")) / total("gds_nc", "casc_n")
             / (total("gds_in", "pair_in") + total("gds_aux", "pair_aux")))
    above = ((total("gm_pc", "casc_p") + total("gmbs_pc", "casc_p")) / total("gds_pc", "casc_p")
             / total("gds_pl", "load_p"))
    output = below * above / (below + above)
    hand_db = 20 * math.log10(total("gm_in", "pair_in") * output)
    print(f"gain at tt: bench {values['gain_db']:.2f} dB, gm over output conductance "
          f"{hand_db:.2f} dB")
    assert abs(hand_db - values["gain_db"]) < 20 * math.log10(2), (hand_db, values["gain_db"])


# ------------------------------------------------------- loop time constant ---

def test_loop_time_constant_against_a_step(schematic):
    # The same loads with the loop closed through Cf: a step behind C1 after the
    # comparators' reset phases settles the output with 1 / (2 pi f_u) when the
    # loop gain has one pole.
    folder, path = schematic
    corner = find_corner("tt")
    circuit = bench_circuit("ota_ac", corner, path)
    control = ["ac dec 40 1 1g",
               "let t = -(v(sump) - v(sumn)) / (v(inp) - v(inn))",
               "let tmag = mag(t)",
               "meas ac ugf_hz when tmag=1 fall=1",
               "let tau_ac = 1 / (2 * pi * ugf_hz)",
               "print tau_ac"]
    loop = spice.simulate(folder / "tau_ac", corner, "ota loop gain", circuit, control,
                          ["tau_ac"])

    dropped = ("Cinp", "Cinn", "Vdrvp", "Vdrvn", "Rsp", "Rsn", "Xcaps")
    closed = [line for line in circuit if not line.startswith(dropped)]
    closed += ["Vjp inp sump 0", "Vjn inn sumn 0",
               "Vstp stp vcm pwl(0 0 6u 0 6.001u 0.5m)",
               "Vstn stn vcm pwl(0 0 6u 0 6.001u -0.5m)",
               "Xcaps sump vcm sumn vcm vcm vcm vcm vcm outp sump outn sumn sump stp sumn stn "
               "vss fe_caps"]
    control = ["tran 5n 8u 0 10n",
               "let vo = v(outp) - v(outn)",
               "meas tran start find vo at=5.99u",
               "meas tran end find vo at=8u",
               "let mark = start + 0.632 * (end - start)",
               "meas tran crossed when vo=mark cross=last",
               "let tau_step = crossed - 6.001u",
               "let moved = end - start",
               "print tau_step moved"]
    step = spice.simulate(folder / "tau_step", corner, "ota closed-loop step", closed, control,
                          ["tau_step", "moved"])
    print(f"tt: tau from the loop gain {loop['tau_ac'] * 1e9:.1f} ns, from the step "
          f"{step['tau_step'] * 1e9:.1f} ns, output moved {step['moved'] * 1e3:.1f} mV")
    assert step["moved"] < -0.02
    assert step["tau_step"] == pytest.approx(loop["tau_ac"], rel=0.3)


# ---------------------------------------------------------------- residue ---

@pytest.mark.parametrize("seed", [7, 5])
def test_nulled_output_matches_offset_over_auxiliary_gain(schematic, seed):
    folder, path = schematic
    folder = folder / f"seed{seed}"
    corner = find_corner("tt")

    # offset, main gain and auxiliary gain of one mismatch sample, on a deck whose
    # only mismatched devices are those of fe_ota, in the order of ota_null, so
    # that the seed draws the same sample in both
    circuit = open_loop_circuit(corner, path)
    control = ["op",
               "let null_v = v(inp) - v(inn)",
               "print null_v",
               "ac lin 1 1 1",
               "let main_gain = real(-(v(outp) - v(outn)) / (v(inp) - v(inn)))",
               "print main_gain",
               "alter @vdrvp[acmag] = 0",
               "alter @vdrvn[acmag] = 0",
               "alter @vauxp[acmag] = 0.5",
               "alter @vauxn[acmag] = -0.5",
               "ac lin 1 1 1",
               "let aux_gain = real(-(v(outp) - v(outn)) / (v(auxp) - v(auxn)))",
               "print aux_gain"]
    open_loop = spice.simulate(folder / "open", corner, "ota offset and gains", circuit,
                               control, ["null_v", "main_gain", "aux_gain"], mismatch=True,
                               seed=seed)

    # the same sample nulled by its auxiliary loop during rst_null
    circuit = bench_circuit("ota_null", corner, path)
    control = ["tran 20n 104u 0 200n",
               "let vod = v(outp) - v(outn)",
               "let vd = v(inp) - v(inn)",
               "meas tran held_vod find vod at=3.9u",
               "meas tran residue_v find vd at=104u",
               "print held_vod residue_v"]
    nulled = spice.simulate(folder / "nulled", corner, "ota nulled", circuit, control,
                            ["held_vod", "residue_v"], mismatch=True, seed=seed)

    expected = open_loop["null_v"] / (1 + open_loop["aux_gain"])
    held = nulled["held_vod"] / open_loop["main_gain"]
    print(f"seed {seed}: offset {open_loop['null_v'] * 1e3:.3f} mV, auxiliary gain "
          f"{open_loop['aux_gain']:.1f}, offset over 1 + gain {expected * 1e6:.2f} uV, "
          f"held during rst_null {held * 1e6:.2f} uV, residue after release "
          f"{nulled['residue_v'] * 1e6:.2f} uV")
    assert open_loop["aux_gain"] > 10 ** (36 / 20)
    assert abs(open_loop["null_v"]) > 1e-4, "the sample has too little offset to compare"
    assert 0.5 < held / expected < 2.0, (held, expected)
    # the release adds its injection, which stays within the row's bound
    assert abs(nulled["residue_v"]) < 2e-4


def test_bench_reader_refuses_a_deck_without_control(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_circuit("no_such_bench", find_corner("tt"), tmp_path / "x.spice")
    assert re.search(r"Xdut", "\n".join(bench_circuit("ota_ac", find_corner("tt"),
                                                      tmp_path / "x.spice")))


# ------------------------------------------------------------------- hold ---

def test_hold_drift_against_the_off_channel(schematic):
    # The held output drives the off release gates, so the auxiliary gates move
    # by V g t / C and the summing nodes by that times gm_aux / gm_main, with the
    # opposite sign to the held output.
    folder, path = schematic
    corner = find_corner("ff_hot")
    circuit = bench_circuit("ota_ac", corner, path)
    control = ["op",
               f"let gm_in = abs({inner('pair_in', 'n', 'gm')})",
               f"let gm_aux = abs({inner('pair_aux', 'n', 'gm')})",
               "print gm_in gm_aux"]
    point = spice.simulate(folder / "hold_op", corner, "ota gm", circuit, control,
                           ["gm_in", "gm_aux"])
    ratio = point["gm_aux"] * FINGERS["pair_aux"] / (point["gm_in"] * FINGERS["pair_in"])

    circuit = bench_circuit("ota_hold", corner, path)
    control = ["tran 1u 100m 0 200u",
               "let vd = v(inp) - v(inn)",
               "let vo = v(outp) - v(outn)",
               "meas tran early find vd at=20u",
               "meas tran late find vd at=100m",
               "meas tran held find vo at=20u",
               "let drift = late - early",
               "print drift held"]
    found = spice.simulate(folder / "hold", corner, "ota held", circuit, control,
                           ["drift", "held"])

    release = SIZES["release"]
    conductance = sum(spice.off_conductance(dict(release[kind]), corner, 0.74)
                      for kind in ("nmos", "pmos"))
    storage = storage_units(SIZES) * unit_cap(5.0, passives(corner.name))
    hand = -found["held"] * conductance * 0.1 / storage * ratio
    print(f"ff_hot: held {found['held'] * 1e3:.1f} mV, drift {found['drift'] * 1e6:.2f} uV, "
          f"hand {hand * 1e6:.2f} uV (ratio {ratio:.3f})")
    assert abs(found["held"]) == pytest.approx(0.065, rel=0.1)
    assert found["drift"] * hand > 0
    assert 0.5 < found["drift"] / hand < 2.0


# ------------------------------------------------------------ enable case ---

# the lines of each bench's copy that starts from en with ideal references:
# its supplies, its own lines, and the state of its comparators after the null
ENABLE = {
    "ota_ac": dict(supplies=("Vdd ", "Vss ", "Vcm ", ".include"),
                   own=("Vrpi", "Vrni", "Rrpi", "Rrni", "Veni", "Vrsti", "Vrci", "Vrpli",
                        "Votai", "Iotai", "Iinci", "Ideci", "Xduti", "Xinci", "Xdeci", "Vinpi",
                        "Vinni", "Rinpi", "Rinni"),
                   drive=("Vinpi", "Vinni", "Rinpi", "Rinni"), comparators="released"),
    "ota_start": dict(supplies=("Vdd ", "Vss ", "Vcm ", "Vhold ", "Vctl ", ".model", ".include"),
                      own=("Vrpi", "Vrni", "Rrpi", "Rrni", "Veni", "Vrsti", "Vrci", "Vrpli",
                           "Votai", "Iotai", "Iinci", "Ideci", "Xduti", "Xinci", "Xdeci", "Copi",
                           "Coni", "Shpi", "Shni", "Chpi", "Chni", "Vinpi", "Vinni", "Ccpi",
                           "Ccni"),
                      drive=("Vinpi", "Vinni", "Shpi", "Shni", "Ccpi", "Ccni"),
                      comparators="in reset"),
}


def enable_case(bench, corner, schematic):
    """The supplies of a bench and its copy that starts from en with ideal references."""
    lines = bench_circuit(bench, corner, schematic)
    kept, inside = [], False
    for line in lines:
        if line.startswith(ENABLE[bench]["own"]):
            inside = True
            kept.append(line)
        elif line.startswith("+"):
            if inside:
                kept.append(line)
        else:
            inside = False
            if line.startswith(ENABLE[bench]["supplies"]):
                kept.append(line)
    return kept


@pytest.mark.parametrize("bench", sorted(ENABLE))
def test_enable_gain_against_the_small_signal_gain(schematic, bench):
    # With en high from the operating point the square steps of the enable case
    # read the DC gain of the nulled OTA, which an AC run of the same circuit
    # gives with the auxiliary gates held where the null left them.
    folder, path = schematic
    corner = find_corner("tt")
    circuit = [line for line in enable_case(bench, corner, path) if not line.startswith("Veni")]
    circuit.append(f"Veni eni 0 {corner.vdd:g}")
    control = ["tran 20n 201u 0 50n",
               "let voi = v(outpi) - v(outni)",
               "let vii = v(inpi) - v(inni)",
               *[f"meas tran o{n} find voi at={at}" for n, at in ((1, "80u"), (2, "140u"),
                                                                (3, "200u"))],
               *[f"meas tran i{n} find vii at={at}" for n, at in ((1, "80u"), (2, "140u"),
                                                                (3, "200u"))],
               "meas tran auxp_v find v(auxpi) at=200u",
               "meas tran auxn_v find v(auxni) at=200u",
               "let stepped_db = 20 * log10(abs(((o1 + o3) / 2 - o2) / ((i1 + i3) / 2 - i2)))",
               "print stepped_db auxp_v auxn_v"]
    stepped = spice.simulate(folder / f"{bench}_enable_op", corner, "ota enable from op",
                             circuit, control, ["stepped_db", "auxp_v", "auxn_v"])

    level = 0 if ENABLE[bench]["comparators"] == "released" else corner.vdd
    held = [line for line in circuit
            if not line.startswith(ENABLE[bench]["drive"] + ("Vrsti", "Vrci", "Vrpli", "+"))]
    held += ["Vrsti rsti 0 0", f"Vrci rci 0 {level:g}", f"Vrpli rpli 0 {level:g}",
             "Vinpi dpi 0 dc 0.74 ac 0.5", "Vinni dni 0 dc 0.74 ac -0.5",
             "Rinpi dpi inpi 5k", "Rinni dni inni 5k",
             f"Vauxp auxpi 0 {stepped['auxp_v']:.6f}", f"Vauxn auxni 0 {stepped['auxn_v']:.6f}"]
    control = ["ac lin 1 1 1",
               "let small_db = db(-(v(outpi) - v(outni)) / (v(inpi) - v(inni)))",
               "print small_db"]
    small = spice.simulate(folder / f"{bench}_enable_ac", corner, "ota enable small signal",
                           held, control, ["small_db"])
    print(f"{bench} tt: stepped gain {stepped['stepped_db']:.2f} dB, small-signal gain "
          f"{small['small_db']:.2f} dB")
    assert abs(stepped["stepped_db"] - small["small_db"]) < 2.0


def test_enable_case_holds_its_own_lines():
    lines = enable_case("ota_ac", find_corner("tt"), Path("x.spice"))
    assert any(line.startswith("Xduti") for line in lines)
    assert not any(line.startswith(("Xdut ", "Xdutb", "Xbiasb")) for line in lines)
    assert sum(line.startswith("+") for line in lines) == 2
    lines = enable_case("ota_start", find_corner("tt"), Path("x.spice"))
    assert any(line.startswith("Xduti") for line in lines)
    assert not any(line.startswith(("Xdutb", "Xbiasb", "Vrstb")) for line in lines)
    assert sum(line.startswith(("Shpi", "Shni", "Ccpi", "Ccni")) for line in lines) == 4


# ------------------------------------------------------------- null phase ---

# the corners and the crossings of the supply range with them
CROSSINGS = [("tt", None), ("ss_cold", None), ("ss_cold", 1.26), ("ff_hot", None),
             ("ff_hot", 1.14)]


def test_started_ota_stores_the_null_of_the_biased_ota(schematic):
    # Started from en, the boost settles vpl early in the 4 us of rst_null and
    # vpl then settles on the reference diode alone, so that at the release
    # the auxiliary gates store about the common mode that the null loop of
    # the biased OTA holds at DC, where the timer has run out and the boost is
    # off. 2.5 mV of vpl is about 10 % of the loads' current at ss_cold.
    folder, path = schematic
    jobs, names = [], []
    for name, vdd in CROSSINGS:
        corner = find_corner(name)
        if vdd is not None:
            corner = dataclasses.replace(corner, name=f"{name}_{vdd:g}", vdd=vdd)
        started = enable_case("ota_start", corner, path)
        held = [line for line in started
                if not line.startswith(("Veni", "Vrsti", "Vrci", "Vrpli", "Iinci", "Ideci"))]
        held += [f"Veni eni 0 {corner.vdd:g}", f"Vrsti rsti 0 {corner.vdd:g}",
                 f"Vrci rci 0 {corner.vdd:g}", f"Vrpli rpli 0 {corner.vdd:g}",
                 "Iinci vdd ibinci 125n", "Ideci vdd ibdeci 125n",
                 ".nodeset v(outpi)=0.74 v(outni)=0.74 v(auxpi)=0.74 v(auxni)=0.74"]
        control = ["op", "let vpl_v = v(xduti.vpl)", "let tmr_v = v(xduti.tmr)",
                   "let aux_v = (v(auxpi) + v(auxni)) / 2", "print vpl_v aux_v tmr_v"]
        jobs.append((folder / f"null_{corner.name}_dc", corner, "ota null at DC", held,
                     control, ["vpl_v", "aux_v", "tmr_v"], {}))
        control = ["tran 10n 5.6u 0 10n",
                   "meas tran vpl_v find v(xduti.vpl) at=4.9u",
                   "meas tran auxp_v find v(auxpi) at=5.5u",
                   "meas tran auxn_v find v(auxni) at=5.5u",
                   "meas tran boost_end when v(xduti.tmre)=0.6 rise=1",
                   "let aux_v = (auxp_v + auxn_v) / 2", "print aux_v boost_end"]
        jobs.append((folder / f"null_{corner.name}_en", corner, "ota null from en", started,
                     control, ["vpl_v", "aux_v", "boost_end"], {}))
        names.append(corner.name)
    found = spice.simulate_many(jobs)
    for index, name in enumerate(names):
        held, started = found[2 * index], found[2 * index + 1]
        print(f"{name}: vpl {started['vpl_v']:.4f} V against {held['vpl_v']:.4f} V, "
              f"auxiliary gates {started['aux_v']:.4f} V against {held['aux_v']:.4f} V, "
              f"boost ends {(started['boost_end'] - 1e-6) * 1e6:.2f} us after en")
        assert held["tmr_v"] < 0.1, name
        assert 1.5e-6 < started["boost_end"] - 1e-6 < 3.5e-6, name
        assert abs(started["vpl_v"] - held["vpl_v"]) < 2.5e-3, name
        assert abs(started["aux_v"] - held["aux_v"]) < 40e-3, name
