# ----------------------------------------------------------------------------
# test_sizing.py   sizing figures against direct ngspice runs
# ----------------------------------------------------------------------------
import math
import re

import pytest

from retrack.blocks import comparator as drawn
from retrack.sizing import frontend, gmid, ota_spice, spice
from retrack.sizing.gmid import find_corner

SPEC  = frontend.load_spec()
SIZES = frontend.read_sizes()
OTA   = SIZES["ota"]
COMPARATOR = SIZES["comparator"]
PAIR  = OTA["input_pair"]
MAIN  = SPEC["bias"]["ota_tail_a"] / 2
VCM   = SIZES["levels"]["vcm_v"]


@pytest.fixture(autouse=True)
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS", tmp_path)
    return tmp_path


@pytest.fixture(scope="module")
def ota_sizes():
    sizes = {role: dict(OTA[role]) for role in ota_spice.OTA_DEVICES}
    sizes.update(main_tail_a=OTA["main_tail_a"], aux_tail_a=OTA["aux_tail_a"], vcm_v=VCM)
    return sizes


# ------------------------------------------------------------- gm and VGS ---

def test_table_point_against_op(runs):
    # one line a finger, as the layout extracts, at the table's VDS and the
    # source level that the body-effect lookup found
    corner = find_corner("tt")
    found = frontend.pair_point(PAIR, "tt", MAIN, VCM)
    finger = dict(PAIR, fingers=1)
    source = VCM - found.vgs
    lines = [f"VG g 0 {VCM:g}", f"VS g s {found.vgs:.6f}",
             f"VD d 0 {source + gmid.DRAIN:.6f}"]
    lines += [spice.instance(f"f{index}", "d", "g", "s", "0", finger)
              for index in range(PAIR["fingers"])]
    values = spice.simulate(runs / "pair", corner, "input pair", lines,
                            ["op", "let current = -i(vd)",
                             f"let gm = {spice.inner('f0', finger, 'gm')}", "print current gm"],
                            ["current", "gm"])
    assert values["current"] == pytest.approx(MAIN, rel=0.10)
    assert values["gm"] * PAIR["fingers"] == pytest.approx(found.gm, rel=0.10)


# ------------------------------------------------------- time constant ---

def test_settling_time_constant_against_ac(runs):
    # one side of the pair under a cascode, with its capacitor network, its output
    # load and an ideal bias current, so that the loop gain is high as in the OTA
    design = frontend.Report(SPEC)
    design.scaling()
    design.capacitors()
    design.preamp()
    design.sizes.update(storage_n=COMPARATOR["storage_n"], storage_p=COMPARATOR["storage_p"])
    design.comparator_input()
    design.set_coupling(COMPARATOR["coupling_units"])
    # the cascode's own drain, a few fF, is left to the simulation
    design.own_output = {"tt": 0.0}
    found = frontend.pair_point(PAIR, "tt", MAIN, VCM)
    beta, load, expected = design.feedback("tt", found)
    unit = design.units["tt"]
    caps = SPEC["capacitors"]
    corner = find_corner("tt")
    cascode = OTA["n_cascode"]
    values = spice.simulate(runs / "loop", corner, "closed loop", [
        f"IB vdd d {MAIN:g}",
        "VDD vdd 0 1.2",
        f"VS x 0 {VCM - found.vgs:.4f}",
        spice.instance("1", "m", "g", "x", "0", PAIR),
        spice.instance("2", "d", "vc", "m", "0", cascode),
        f"VC vc 0 {VCM + 0.1:g}",
        "RB d g 1e13",
        f"CF d g {caps['cf_units'] * unit:g}",
        f"C1 g in {caps['c1_units'] * unit:g}",
        f"C2 g 0 {caps['c2_units'] * unit:g}",
        f"CT g 0 {caps['top_fraction'] * unit * (caps['c1_units'] + 2):g}",
        f"CL d 0 {design.ota_load('tt'):g}",
        "VIN in 0 0 AC 1",
    ], ["ac dec 50 1e3 1e9", "let gain = vdb(d)", "meas ac low find gain at=1e4",
        "let corner = low - 3", "meas ac f3db when gain=corner fall=last", "print f3db"],
        ["f3db"])
    measured = 1 / (2 * math.pi * values["f3db"])
    assert measured == pytest.approx(expected, rel=0.30)


# ------------------------------------------------ pseudo-resistance ---

def test_pseudo_resistance_of_the_chosen_stack_two_ways(runs):
    # the small-signal figure against the DC current change for +/-10 mV at ff_hot
    hot = find_corner("ff_hot")
    entry = SIZES["pseudo_resistor"]["feedback"]
    device = {key: entry[key] for key in spice.KEYS}
    resistance = spice.pseudo_incremental(device, entry["stack"], hot, VCM)
    currents = []
    for across in (0.01, -0.01):
        circuit = [f"VA a 0 {VCM + across / 2:g}", f"VB b 0 {VCM - across / 2:g}",
                   *spice.pseudo_stack(device, entry["stack"], "a", "b")]
        values = spice.simulate(runs / f"dc_{across:g}", hot, "pseudo dc", circuit,
                                ["op", "let current = -i(va)", "print current"], ["current"],
                                options=[f"abstol={spice.FINE:g}"])
        currents.append(values["current"])
    direct = 0.02 / (currents[0] - currents[1])
    assert direct == pytest.approx(resistance, rel=0.5)
    assert resistance * SPEC["bounds"]["rcf_s"] > 0


# --------------------------------------------------------------- leakage ---

def test_junction_leakage_against_a_transient_droop(runs):
    # a 100 fF node released at vcm through one off NMOS droops by I t / C
    hot = find_corner("ff_hot")
    switch = SIZES["release"]["nmos"]
    device = {key: switch[key] for key in spice.KEYS}
    leakage = spice.junction_leakage(device, hot, VCM)
    capacitance = 100e-15
    circuit = [f"VH h 0 {VCM:g}",
               f"CN node 0 {capacitance:g} ic={VCM:g}",
               spice.instance("sw", "node", "0", "h", "0", device)]
    values = spice.simulate(runs / "droop", hot, "held node", circuit,
                            ["tran 1m 20m uic", "let droop = v(node)[0] - v(node)[length(v(node)) - 1]",
                             "print droop"], ["droop"], options=[f"abstol={spice.FINE:g}"])
    # the switch keeps its far side at vcm, so the node loses only what its junction leaks
    assert values["droop"] == pytest.approx(leakage * 20e-3 / capacitance, rel=0.5)


def test_leakage_line_against_parallel_devices(runs):
    hot = find_corner("ff_hot")
    count = SPEC["leakage"]["pmos_off_um"]
    line = frontend.off_current("pfet_01v8_lvt", 1.0, hot) * count
    wide = {"device": "pfet_01v8_lvt", "w": 1.0, "l": 1.0, "fingers": int(count)}
    circuit = [f"VDD vdd 0 {hot.vdd:g}",
               *(spice.instance(f"{index}", "0", "vdd", "vdd", "vdd",
                                dict(wide, fingers=1)) for index in range(int(count)))]
    values = spice.simulate(runs / "parallel", hot, "parallel off pfets", circuit,
                            ["op", "let leakage = -i(vdd)", "print leakage"], ["leakage"])
    assert abs(values["leakage"]) == pytest.approx(line, rel=0.10)


@pytest.mark.xfail(strict=True, reason="leakage per um of a 1 um pfet_01v8_lvt at ff_hot is "
                   "about five times that of a 13 um one, so the leakage line, counted in 1 um "
                   "devices, does not scale to wide devices")
def test_leakage_scales_with_width(runs):
    hot = find_corner("ff_hot")
    per_um = frontend.off_current("pfet_01v8_lvt", 1.0, hot)
    wide = {"device": "pfet_01v8_lvt", "w": 13.0, "l": 1.0, "fingers": 1}
    values = spice.simulate(runs / "wide", hot, "wide off pfet", [
        f"VDD vdd 0 {hot.vdd:g}", spice.instance("1", "0", "vdd", "vdd", "vdd", wide),
    ], ["op", "let leakage = -i(vdd)", "print leakage"], ["leakage"])
    assert abs(values["leakage"]) == pytest.approx(13 * per_um, rel=0.10)


# ----------------------------------------------------- auxiliary gain ---

def test_aux_gain_against_the_transistor_level_ota(ota_sizes):
    # the report's path gain from the tables against the OTA with ideal biases
    design = frontend.Report(SPEC)
    design.sizes.update({role: dict(OTA[role]) for role in ota_spice.OTA_DEVICES})
    found, _, _ = design.ota_points("tt")
    own = frontend.pair_point(OTA["aux_pair"], "tt", OTA["aux_tail_a"] / 2, VCM)
    table = own.gm / found["input_pair"].gm * design.gain(found, own)
    result = ota_spice.telescopic_ota(ota_sizes, "tt")
    assert result["aux_gain"] == pytest.approx(table, rel=0.5)
    assert result["main_gain"] == pytest.approx(design.gain(found, own), rel=0.5)


# ------------------------------------------------------------- comparator ---

def test_sizes_hold_what_the_comparator_reads():
    assert set(COMPARATOR) == {"input_pair", "storage_n", "storage_p", "coupling_units"}
    assert COMPARATOR["input_pair"] == frontend.drawn_device(drawn.PAIR)
    assert COMPARATOR["storage_p"]["l"] == 1 and COMPARATOR["storage_p"]["fingers"] == 1


@pytest.mark.parametrize("needed, units", [(1, 8), (8, 8), (9, 12), (12, 12), (13, 16)])
def test_chp_count_is_routable(needed, units):
    assert frontend.routable(needed) == units


def coupling_design(cin, net=0.0, conductance=0.0):
    """A design with made-up gate capacitance (fF a corner) and storage gate."""
    design = frontend.Report(SPEC)
    design.units = {"tt": 50e-15, "ss_cold": 50e-15, "ff_hot": 50e-15}
    design.comparator_cin = {name: value * 1e-15 for name, value in cin.items()}
    design.storage_net = net
    design.storage_conductance = {name: conductance for name in design.corners}
    return design


def cin_for(division, units=8):
    # the gate capacitance besides Chp that gives a division at units of 50 fF
    caps = SPEC["capacitors"]
    chp = units * 50.0
    return (chp + caps["comparator_plate_f"] * 1e15) / division - chp * \
        (1 + caps["top_fraction"]) - caps["comparator_plate_f"] * 1e15


@pytest.mark.parametrize("division, units", [(0.9005, 8), (0.8995, 12)])
def test_chp_keeps_the_division_just_past_its_bound(division, units):
    design = coupling_design({"tt": 1.0, "ss_cold": 1.0, "ff_hot": cin_for(division)})
    design.coupling()
    assert design.coupling_units == units
    assert not design.misses


@pytest.mark.parametrize("worst", ["tt", "ff_hot"])
def test_chp_follows_the_corner_of_least_division(worst):
    cin = {name: 1.0 for name in ("tt", "ss_cold", "ff_hot")}
    cin[worst] = cin_for(0.8995)
    design = coupling_design(cin)
    design.coupling()
    assert design.coupling_units == 12
    assert min(design.division, key=design.division.get) == worst


def test_hold_drift_against_hand_value():
    design = coupling_design({"tt": 20.0, "ss_cold": 20.0, "ff_hot": 20.0}, -1e-14, 1e-14)
    design.set_coupling(8)
    common, held, drift = design.hold()
    capacitance = 8 * 50e-15 * (1 + SPEC["capacitors"]["top_fraction"]) + \
        SPEC["capacitors"]["comparator_plate_f"] + 20e-15
    division = design.division["ff_hot"]
    assert common == pytest.approx(1e-14 * 0.1 / capacitance)
    assert held == pytest.approx(1e-14 * 0.065 * division / 2)
    assert drift == pytest.approx((0.2 * 1e-14 + held) * 0.1 / capacitance / division)


def leaky(drift_v):
    # net leakage that drifts the trip point by drift_v with 8 units of 50 fF
    design = coupling_design({"tt": 20.0, "ss_cold": 20.0, "ff_hot": 20.0})
    design.set_coupling(8)
    return drift_v * design.gate_c["ff_hot"] * design.division["ff_hot"] / 0.1 / 0.2


@pytest.mark.parametrize("drift, units", [(1.99e-3, 8), (2.01e-3, 12)])
def test_chp_keeps_the_hold_drift_just_past_its_bound(drift, units):
    design = coupling_design({"tt": 20.0, "ss_cold": 20.0, "ff_hot": 20.0}, leaky(drift))
    design.coupling()
    assert design.coupling_units == units
    assert abs(design.hold()[2]) <= 2e-3


def test_chp_past_the_largest_count_is_a_miss():
    design = coupling_design({"tt": 20.0, "ss_cold": 20.0, "ff_hot": 20.0}, 1e-9)
    design.coupling()
    assert design.coupling_units == frontend.CHP_MOST
    assert any("no Chp" in text for text in design.misses)


@pytest.mark.parametrize("reference, missed", [(0.1 + 0.00199 / 0.65, False),
                                               (0.1 + 0.00201 / 0.65, True),
                                               (0.1 - 0.00201 / 0.65, True)])
def test_trip_point_just_past_its_tolerance(reference, missed):
    design = frontend.Report(SPEC)
    design.reference = reference
    design.taps()
    assert design.trip["ss_cold"] == pytest.approx(0.65 * reference)
    assert bool(design.misses) == missed


@pytest.mark.parametrize("worst", ["tt", "ff_hot"])
def test_stored_offset_just_past_its_bound(worst):
    design = frontend.Report(SPEC)
    design.division = {name: 1.0 for name in design.corners}
    design.preamp_gain = {name: 5.0 for name in design.corners}
    design.stored_offset()
    gates = dict(design.stored_sigma)
    design.misses.clear()
    design.division = {name: value / 2.49e-3 for name, value in gates.items()}
    design.stored_offset()
    assert not design.misses
    design.division[worst] = gates[worst] / 2.51e-3
    design.stored_offset()
    assert len(design.misses) == 1 and f"at {worst} " in design.misses[0]


@pytest.mark.parametrize("delay, missed", [(149e-9, []), (151e-9, ["comparator delay"]),
                                           (161e-9, ["comparator delay", "loop delay"])])
def test_comparator_delay_just_past_its_bounds(delay, missed):
    spec = dict(SPEC, timing=dict(SPEC["timing"], drawn_comparator_s=delay))
    design = frontend.Report(spec)
    design.comparator_delay()
    assert design.loop_delay == pytest.approx(delay + 40e-9)
    assert [text.split(" ")[0] + " " + text.split(" ")[1] for text in design.misses] == missed


# ------------------------------------------------------------- bad input ---

def spec_text():
    return frontend.SPEC.read_text()


def test_missing_spec_fails(tmp_path):
    with pytest.raises(frontend.SizingError, match="no design inputs"):
        frontend.load_spec(tmp_path / "none.toml")


def test_garbled_spec_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[converter\nbits = 8\n")
    with pytest.raises(frontend.SizingError):
        frontend.load_spec(path)


def test_missing_key_fails(tmp_path):
    path = tmp_path / "missing.toml"
    path.write_text(re.sub(r"^lowest_hz .*$", "", spec_text(), flags=re.M))
    with pytest.raises(frontend.SizingError, match=r"\[operation\] has no lowest_hz"):
        frontend.load_spec(path)


@pytest.mark.parametrize("key", ["hold_drift_v", "least_division", "comparator_plate_f",
                                 "drawn_comparator_s"])
def test_missing_comparator_input_fails(tmp_path, key):
    path = tmp_path / "missing.toml"
    path.write_text(re.sub(rf"^{key} .*$", "", spec_text(), flags=re.M))
    with pytest.raises(frontend.SizingError, match=rf"has no {key}"):
        frontend.load_spec(path)


def test_non_numeric_value_fails(tmp_path):
    path = tmp_path / "text.toml"
    path.write_text(re.sub(r"^ota_tail_a .*$", 'ota_tail_a = "4 uA"', spec_text(), flags=re.M))
    with pytest.raises(frontend.SizingError, match="ota_tail_a .* is not a number"):
        frontend.load_spec(path)


def test_unknown_device_fails(tmp_path):
    path = tmp_path / "device.toml"
    path.write_text(re.sub(r'^tail *= "nfet_01v8_lvt"', 'tail = "nokit_nfet"', spec_text(),
                           flags=re.M))
    with pytest.raises(frontend.SizingError, match="nokit_nfet"):
        frontend.load_spec(path)


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(frontend.SizingError, match="make sizing"):
        frontend.read_sizes(tmp_path / "none.toml")


def test_current_outside_table_fails():
    with pytest.raises(frontend.SizingError):
        frontend.point(PAIR, "tt", 1.0)


def test_mim_terms_against_the_kit_values():
    area, grow = frontend.mim_terms("nom")
    assert area == pytest.approx(2e-3)        # fF per um2 is 2e-3 pF per um2
    assert grow == pytest.approx(0.15)
    assert frontend.unit_cap(5.0, "nom") == pytest.approx(2e-15 * 5.15 ** 2, rel=1e-6)


# -------------------------------------------------------- capacitance ---

def test_gate_capacitance_against_oxide(runs):
    # a long NMOS in strong inversion shows about Cox W L at its gate
    device = {"device": "nfet_01v8_lvt", "w": 8.0, "l": 8.0, "fingers": 1}
    found, = spice.capacitances("tt", [(device, {"d": 0.0, "g": 1.2, "s": 0.0, "b": 0.0}, "g")],
                                "gate", "gate_test")
    assert found == pytest.approx(frontend.OXIDE_F * 64, rel=0.25)


def test_drain_capacitance_against_a_ramp(runs):
    # the same drain charged by a 1 V/us ramp carries C dV/dt
    corner = find_corner("tt")
    device = {"device": "pfet_01v8_lvt", "w": 4.0, "l": 2.0, "fingers": 16}
    levels = {"d": 0.74, "g": 0.55, "s": 0.97, "b": 1.2}
    found, = spice.capacitances(corner, [(device, levels, "d")], "drain", "drain_test")
    circuit = ["VG g 0 0.55", "VS s 0 0.97", "VB b 0 1.2",
               "VD d 0 pwl(0 0.70 40n 0.70 140n 0.80)",
               spice.instance("1", "d", "g", "s", "b", device),
               spice.instance("2", "d0", "g", "s", "b", device),
               "VD0 d0 0 pwl(0 0.70 40n 0.70 140n 0.70)"]
    values = spice.simulate(runs / "ramp", corner, "drain ramp", circuit,
                            ["tran 1n 140n", "let step = -i(vd) + i(vd0)",
                             "meas tran charging find step at=120n", "print charging"],
                            ["charging"])
    # the channel current moves with VDS as well, so the second device takes it out
    # only roughly; the ramp sets 1e6 V/s
    assert values["charging"] / 1e6 == pytest.approx(found, rel=0.3)


def test_capacitance_item_without_a_level_fails(runs):
    device = {"device": "nfet_01v8_lvt", "w": 1.0, "l": 1.0, "fingers": 1}
    with pytest.raises(spice.SpiceError, match="levels"):
        spice.capacitances("tt", [(device, {"d": 0.0, "g": 0.0, "s": 0.0}, "d")], "x", "x")
    with pytest.raises(spice.SpiceError, match="levels"):
        spice.capacitances("tt", [(device, {"d": 0.5, "g": 0.0, "s": 0.0, "b": 0.0}, "ds")],
                           "x", "x")


# ------------------------------------------------------- off channel ---

def test_off_conductance_against_a_held_difference(runs):
    # a 1 pF node 10 mV above its neighbour across the off PMOS loses the channel
    # current on top of the junction leakage, which a twin at no difference shows
    hot = find_corner("ff_hot")
    pmos = {"device": "pfet_01v8_lvt", "w": 6.0, "l": 0.35, "fingers": 1}
    conductance = spice.off_conductance(pmos, hot, VCM)
    circuit = [f"VDD vdd 0 {hot.vdd:g}", f"VA a 0 {VCM:g}",
               f"C1 n1 0 1p ic={VCM + 0.01:g}", f"C0 n0 0 1p ic={VCM:g}",
               spice.instance("1", "a", "vdd", "n1", "vdd", pmos),
               spice.instance("0", "a", "vdd", "n0", "vdd", pmos)]
    values = spice.simulate(runs / "held", hot, "held difference", circuit,
                            ["tran 0.1m 5m uic",
                             "let fall = (v(n1)[0] - v(n1)[length(v(n1)) - 1]) - "
                             "(v(n0)[0] - v(n0)[length(v(n0)) - 1])",
                             "print fall"], ["fall"], options=[f"abstol={spice.FINE:g}"])
    assert values["fall"] == pytest.approx(0.01 * conductance * 5e-3 / 1e-12, rel=0.2)


class Gates(frontend.Design):
    """Gate choice on made-up leakages and off channels."""

    def __init__(self, leakage, channel):
        self.kinds = {"release_p": "pfet_01v8_lvt"}
        self.corners = {"ff_hot": find_corner("ff_hot")}
        self.vcm = VCM
        self.leakage, self.channel = leakage, channel

    def prefetch(self, function, calls):
        pass

    def measure(self, function, device, *args):
        key = (device["w"], device["l"])
        if function is spice.junction_leakage:
            return self.leakage.get(key, 1.0)
        return self.channel.get(key, 1.0)


NMOS = {"device": "nfet_01v8_lvt", "w": 0.42, "l": 0.15, "fingers": 1}


@pytest.mark.parametrize("order", [(-1e-13, -2e-13), (-2e-13, -1e-13)])
def test_balanced_gate_takes_the_least_net_leakage(order):
    first, second = order
    gates = Gates({(0.42, 0.15): 0.0, (1.0, 0.5): first, (2.0, 0.5): second},
                  {(0.42, 0.15): 0.0, (1.0, 0.5): 1e-13, (2.0, 0.5): 1e-13})
    pmos, net = gates.balanced_gate(NMOS, 0.0, (0.5,), 1e-12)
    assert net == max(first, second)
    assert pmos["w"] == (1.0 if first > second else 2.0)


def test_balanced_gate_leaves_a_channel_just_past_its_bound():
    gates = Gates({(0.42, 0.15): 0.0, (1.0, 0.5): -1e-15, (2.0, 0.5): -1e-13},
                  {(0.42, 0.15): 0.0, (1.0, 0.5): 1.01e-12, (2.0, 0.5): 0.99e-12})
    pmos, _ = gates.balanced_gate(NMOS, 0.0, (0.5,), 1e-12)
    assert pmos["w"] == 2.0


def test_balanced_gate_with_every_channel_past_its_bound_fails():
    gates = Gates({}, {})
    with pytest.raises(frontend.SizingError, match="off channel"):
        gates.balanced_gate(NMOS, 0.0, (0.5,), 1e-12)


@pytest.mark.parametrize("order", [(-1e-13, -2e-13), (-2e-13, -1e-13)])
def test_storage_gate_takes_the_balanced_pmos_of_one_micron(order):
    first, second = order
    gates = Gates({(0.42, 0.15): 0.0, (5.0, 1.0): first, (6.0, 1.0): second, (5.0, 0.35): 0.0},
                  {})
    gates.lines, gates.sizes = [], {}
    gates.kinds = dict(gates.kinds, release_n="nfet_01v8_lvt")
    gates.storage_gate()
    pmos = gates.sizes["storage_p"]
    assert (pmos["w"], pmos["l"], pmos["fingers"]) == (5.0 if first > second else 6.0, 1.0, 1)
    assert gates.storage_net == max(first, second)
    assert gates.sizes["storage_n"] == NMOS


# ------------------------------------------------------------ repeat wait ---

def waiting_design():
    design = frontend.Report(SPEC)
    design.output_lsb = 0.1
    design.loop_delay = 190e-9
    return design


def test_repeat_wait_against_hand_value():
    # 0 dBFS at 1 kHz slopes 32 * 2 pi * 1e3 * 0.4 = 80.4 V/ms, so 190 ns overshoot
    # by 15.3 mV; with 10 mV of overdrive the output must move 25.3 mV of 100 mV,
    # 500 ns * ln(100 / 74.7) = 146 ns, and 150 ns of comparator delay
    design = waiting_design()
    assert design.wait_for(500e-9) == pytest.approx(300e-9)
    assert design.wait_for(0.0) == pytest.approx(150e-9)
    # a comparator of 331 ns in a loop of 371 ns: 29.8 mV of overshoot, 39.8 mV to
    # move, 500 ns * ln(100 / 60.2) = 254 ns, and 331 ns, 585 ns rounded up
    assert design.wait_for(500e-9, 331e-9, 371e-9) == pytest.approx(590e-9)


@pytest.mark.parametrize("tau, missed", [(1540e-9, False), (1560e-9, True)])
def test_repeat_wait_just_past_its_bound_is_missed(tau, missed):
    # 190 ns of loop delay overshoots by 15.3 mV, so the output moves 25.3 mV of
    # 100 mV: 1540 ns * ln(100 / 74.7) = 449 ns and 150 ns of comparator round
    # to 600 ns, 1560 ns gives 455 ns and a wait of 610 ns, against 600 ns
    # the wait takes the drawn OTA's time constant, and the tables' one is printed
    design = waiting_design()
    design.taus = {"tt": 300e-9}
    design.spec = dict(design.spec, timing=dict(design.spec["timing"], drawn_comparator_s=150e-9,
                                                drawn_tau_s=tau))
    design.report_timing()
    assert design.repeat_wait == pytest.approx(610e-9 if missed else 600e-9)
    assert any(text.startswith("repeat wait") for text in design.misses) == missed


def test_repeat_wait_grows_with_the_time_constant():
    design = waiting_design()
    assert design.wait_for(400e-9) < design.wait_for(800e-9)


def test_repeat_wait_of_an_overshoot_past_a_step_fails():
    design = waiting_design()
    design.loop_delay = (0.1 - 0.010) / design.slope() + 1e-12
    with pytest.raises(frontend.SizingError, match="whole step"):
        design.wait_for(100e-9)
    design.loop_delay = (0.1 - 0.010) / design.slope() - 1e-9
    assert design.wait_for(100e-9) > 150e-9
