# ----------------------------------------------------------------------------
# test_network.py   gate choice and leakage of the C2 switch network
# ----------------------------------------------------------------------------
import re

import pytest

from retrack.blocks import switches as cell
from retrack.primitives import switches as primitives
from retrack.sizing import drawn, frontend, network, spice
from retrack.sizing.gmid import find_corner

SPEC  = frontend.load_spec()
SIZES = frontend.read_sizes()
VCM   = SPEC["levels"]["vcm_v"]
UNIT  = 1e-12                # so that a time constant in ns reads as kOhm


@pytest.fixture(autouse=True)
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS", tmp_path)
    return tmp_path


class Network(frontend.Design):
    """Switch network on made-up on-resistances and off channels."""

    def __init__(self, resistance=None, conductance=None, spec=SPEC):
        self.spec, self.bounds, self.kinds = spec, spec["bounds"], spec["devices"]
        self.vcm = VCM
        self.corners = {name: find_corner(name) for name in ("ss_cold", "ff_hot")}
        self.units = {"ss_cold": UNIT, "ff_hot": UNIT}
        self.rcf = {"ss_cold": 1.0, "ff_hot": 1.0}
        self.sizes, self.misses, self.lines = {}, [], []
        self.resistance = resistance or {}
        self.conductance = conductance or {}
        self.off_by_length = {}

    def prefetch(self, function, calls):
        pass

    def measure(self, function, *args):
        if function is spice.transmission_gate_resistance:
            _, pmos, _, level = args
            return self.resistance[(pmos["w"], round(level, 3))]
        if function is spice.off_conductance:
            entry, _, low, across = args
            if entry["l"] in self.off_by_length:
                return self.off_by_length[entry["l"]]
            return self.conductance.get((round(low, 3), round(across, 3)), 1e-12)
        raise AssertionError(f"no stand-in for {function.__name__}")


def table(by_width, vrefp=None, vrefn=None):
    """On-resistances by width at vcm, and at the references where given."""
    found = {}
    for width, value in by_width.items():
        found[(width, 0.74)] = value
        found[(width, 0.79)] = (vrefp or {}).get(width, value)
        found[(width, 0.69)] = (vrefn or {}).get(width, value)
    return found


# ------------------------------------------------------- transfer gates ---

# C2 of 1 pF and the 10 kOhm source leave 15 kOhm for the two gates in 25 ns

@pytest.mark.parametrize("worst", ["vrefp", "vrefn"])
def test_transfer_gates_within_their_bound_stay_least(worst):
    resistance = table({0.42: 7.4e3, 0.84: 3.7e3}, **{worst: {0.42: 7.5e3}})
    design = Network(resistance)
    design.transfer_gates([0.42, 0.84])
    assert (design.sizes["top_p"]["w"], design.sizes["bottom_p"]["w"]) == (0.42, 0.42)
    assert design.transfer["tau"] == pytest.approx(24.9e-9)
    assert not design.misses


@pytest.mark.parametrize("worst", ["vrefp", "vrefn"])
def test_transfer_gates_just_past_their_bound_take_the_next_bottom(worst):
    # equal area either way, and the narrower top gate keeps its charge off the
    # summing node
    resistance = table({0.42: 7.4e3, 0.84: 3.7e3}, **{worst: {0.42: 7.62e3}})
    design = Network(resistance)
    design.transfer_gates([0.42, 0.84])
    assert (design.sizes["top_p"]["w"], design.sizes["bottom_p"]["w"]) == (0.42, 0.84)
    assert design.sizes["top_p"]["l"] == design.sizes["bottom_p"]["l"] == 0.35
    assert design.sizes["top_n"] == design.sizes["bottom_n"] == \
        {"device": "nfet_01v8_lvt", "w": 0.42, "l": 0.15, "fingers": 1}
    assert not design.misses


@pytest.mark.parametrize("widths", [[0.42, 0.84, 1.26], [1.26, 0.84, 0.42]])
def test_transfer_gates_take_the_least_area_in_either_order(widths):
    # a wide top gate would be faster, and the least area that meets still wins
    resistance = table({0.42: 20e3, 0.84: 4e3, 1.26: 1e3})
    design = Network(resistance)
    design.switch_network(widths)
    assert (design.sizes["top_p"]["w"], design.sizes["bottom_p"]["w"]) == (0.84, 0.84)


@pytest.mark.parametrize("resistance, expected", [({0.42: 9e3, 0.84: 4e3}, (0.42, 0.84)),
                                                   ({0.42: 4e3, 0.84: 9e3}, (0.42, 0.42))])
def test_transfer_gates_take_the_least_area_whichever_width_is_faster(resistance, expected):
    design = Network(table(resistance))
    design.transfer_gates([0.42, 0.84])
    assert (design.sizes["top_p"]["w"], design.sizes["bottom_p"]["w"]) == expected


def test_transfer_gates_of_equal_area_keep_the_narrower_top_over_the_faster_pair():
    # 0.42 over 0.84 gives 9 + 5 kOhm, 0.84 over 0.42 gives 4 + 9 kOhm
    design = Network(table({0.42: 9e3, 0.84: 4e3}, vrefp={0.84: 5e3}))
    design.transfer_gates([0.42, 0.84])
    assert (design.sizes["top_p"]["w"], design.sizes["bottom_p"]["w"]) == (0.42, 0.84)
    assert design.transfer["tau"] == pytest.approx(24e-9)


def test_transfer_gates_that_never_meet_are_a_miss_and_take_the_fastest():
    design = Network(table({0.42: 30e3, 0.84: 20e3, 1.26: 16e3}))
    design.transfer_gates([0.42, 0.84, 1.26])
    assert (design.sizes["top_p"]["w"], design.sizes["bottom_p"]["w"]) == (1.26, 1.26)
    assert design.transfer["tau"] == pytest.approx(42e-9)
    assert len(design.misses) == 1 and "charge transfer" in design.misses[0]


# ---------------------------------------------------------- reset gates ---

# C1, Cf and C2 of 34 pF allow 11.765 kOhm in 400 ns

@pytest.mark.parametrize("value, width", [(11.7e3, 0.42), (11.8e3, 0.84)])
def test_reset_gate_just_past_its_bound_takes_the_next_width(value, width):
    design = quiet(Network(table({0.42: value, 0.84: value / 2})), {0.35: 0.0})
    design.reset_gates([0.42, 0.84], lengths=(0.35,))
    assert design.sizes["reset_p"]["w"] == width
    assert design.sizes["reset_n"]["w"] == 0.42
    assert not design.misses


@pytest.mark.parametrize("widths", [[0.42, 0.84, 1.26], [1.26, 0.84, 0.42]])
def test_reset_gate_is_the_least_width_in_either_order(widths):
    design = Network(table({0.42: 20e3, 0.84: 11e3, 1.26: 5e3}))
    design.switch_network(widths)
    assert design.sizes["reset_p"]["w"] == 0.84


def test_reset_gate_that_never_meets_is_a_miss_and_takes_the_fastest():
    design = quiet(Network(table({0.42: 40e3, 0.84: 30e3})), {0.35: 0.0})
    design.reset_gates([0.42, 0.84], lengths=(0.35,))
    assert design.sizes["reset_p"]["w"] == 0.84
    assert design.reset["tau"] == pytest.approx(30e3 * 34e-12)
    assert len(design.misses) == 1 and "reset" in design.misses[0]


def quiet(design, lengths):
    """Off channels by PMOS length; the NMOS, at L 0.15, leaks nothing."""
    design.off_by_length = {0.15: 0.0, **lengths}
    return design


# Cf of 1 pF with the pseudo-resistor at 1 s holds 60 ms while the off gate
# conducts at most 1 / 60 ms - 1 / 1 s of a pF, 15.67 pS

@pytest.mark.parametrize("leak, length", [(15.6e-12, 0.35), (15.8e-12, 0.5)])
def test_reset_gate_just_past_the_feedback_bound_takes_a_longer_one(leak, length):
    design = quiet(Network(table({0.42: 11e3, 0.84: 5e3})), {0.35: leak, 0.5: 1e-13,
                                                             1.0: 1e-14})
    design.reset_gates([0.42, 0.84], lengths=(0.35, 0.5, 1.0))
    assert design.sizes["reset_p"]["l"] == length
    assert not design.misses


def test_reset_gate_that_always_leaks_too_much_is_a_miss():
    design = quiet(Network(table({0.42: 11e3})), {0.35: 1e-10, 0.5: 1e-10})
    design.reset_gates([0.42], lengths=(0.35, 0.5))
    assert len(design.misses) == 1 and "R times Cf" in design.misses[0]


def test_no_width_to_choose_from_fails():
    with pytest.raises(frontend.SizingError, match="no PMOS width"):
        Network().switch_network([])


@pytest.mark.parametrize("key", ["transfer_tau_s", "reset_tau_s"])
def test_missing_bound_fails(tmp_path, key):
    path = tmp_path / "missing.toml"
    path.write_text(re.sub(rf"^{key} .*$", "", frontend.SPEC.read_text(), flags=re.M))
    with pytest.raises(frontend.SizingError, match=rf"\[bounds\] has no {key}"):
        frontend.load_spec(path)


def test_garbled_bound_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(re.sub(r"^transfer_tau_s .*$", 'transfer_tau_s = "25 ns"',
                           frontend.SPEC.read_text(), flags=re.M))
    with pytest.raises(frontend.SizingError, match="transfer_tau_s .* is not a number"):
        frontend.load_spec(path)


# -------------------------------------------------------------- leakage ---

@pytest.mark.parametrize("order", [(1e-12, 2e-12), (2e-12, 1e-12)])
def test_bottom_gate_to_vcm_holds_the_worse_of_its_two_levels(order):
    # the plate sits at vrefp (50 mV above vcm) or at vrefn (50 mV below)
    above, below = order
    design = Network(conductance={(0.74, 0.05): above, (0.69, 0.05): below})
    gate = {"device": "nfet_01v8_lvt", "w": 0.42, "l": 0.15, "fingers": 1}
    across, current = design.worst_channel(gate, gate, design.held("bottom", "vcm"))
    assert across == pytest.approx(0.05)
    assert current == pytest.approx(2 * 0.05 * max(order))


def test_held_differences_of_every_kind():
    design = Network()
    assert design.held("top", "sump") == design.held("top", "vcm") == []
    assert design.held("reset", "vcm") == []
    assert [across for _, across in design.held("reset", "outp")] == [0.065, 0.065]
    assert design.held("bottom", "vrefp") == design.held("bottom", "vrefn") == \
        [(pytest.approx(0.69), pytest.approx(0.1))]


def test_reference_current_against_hand_count():
    # 1 pS a device: out of vrefp 50 + 100 + 50 mV on the p side and 100 + 50 mV
    # on the n side, twice for NMOS and PMOS, and vcm takes as much as it gives
    design = Network()
    gate = {"device": "nfet_01v8_lvt", "w": 0.42, "l": 0.15, "fingers": 1}
    design.sizes.update(bottom_n=gate, bottom_p=gate)
    out = design.reference_current()
    assert out["vrefp"] == pytest.approx(0.7e-12)
    assert out["vrefn"] == pytest.approx(-0.7e-12)
    assert out["vcm"] == pytest.approx(0.0, abs=1e-18)


# ------------------------------------------------------------- the cell ---

def test_throws_are_those_that_fe_switches_draws():
    drawn_throws = set()
    for cap in "ab":
        top, bottom = cell.capacitor_throws(cap)
        drawn_throws |= {("top", *throw) for throw in top}
        drawn_throws |= {("bottom", *throw) for throw in bottom}
    drawn_throws |= {("reset", *throw) for throw in cell.reset_throws()}
    sized = {(kind, node, far, phase) for side in "pn"
             for _, kind, node, far, phase in network.throws(side)}
    assert sized == drawn_throws


def test_driver_sizes_are_those_of_the_primitive():
    assert drawn.DRIVER_N == primitives.DRIVER_N
    assert drawn.DRIVER_P == primitives.DRIVER_P


def driver_devices():
    devices = []
    for name, built, nets in cell.parts(SIZES):
        if "_drive_" in name:
            devices += [(device, nets) for device in built.netlist.devices
                        if device.role == "active"]
    return devices


def logic(asserted):
    """Levels of every driver net with the asserted phase inputs high."""
    levels = {"vss": False, "vdd": True}
    for phase in network.INPUTS:
        levels[phase] = phase in asserted
        levels[f"{phase}_b"] = not levels[phase]
        for side in "pn":
            levels[f"{phase}_on_{side}"] = levels[phase]
            levels[f"{phase}_off_{side}"] = not levels[phase]
    for phase, (first, second) in network.ORS.items():
        for side in "pn":
            levels[f"{phase}_on_{side}"] = levels[first] or levels[second]
            levels[f"{phase}_off_{side}"] = not levels[f"{phase}_on_{side}"]
    return levels


@pytest.mark.parametrize("asserted", [(), ("ph1a", "ph2b_up"), ("ph2a_dn", "ph1b"),
                                      ("rst_sum", "rst_cf", "ph1a", "ph1b")])
def test_driver_off_count_against_the_drawn_drivers(asserted):
    levels = logic(asserted)
    off = {"n": 0, "p": 0}
    for device, nets in driver_devices():
        kind = "n" if "nfet" in device.model else "p"
        high = levels[nets.get(device.g, device.g)]
        if high == (kind == "p"):
            off[kind] += 1
    assert (off["n"], off["p"]) == network.driver_off(network.INPUTS, network.ORS, asserted)


def test_driver_off_count_is_the_same_in_every_tracking_state():
    counts = {network.driver_off(network.INPUTS, network.ORS, state)
              for state in (("ph1a", "ph2b_up"), ("ph1b", "ph2a_dn"), ("ph2a_up", "ph1b"))}
    assert counts == {network.driver_off(network.INPUTS, network.ORS, network.TRACKING)}
    assert network.driver_off(network.INPUTS, network.ORS, ("ph1a",)) != counts.pop()


# ------------------------------------------------- second simulation ---

def test_top_gate_resistance_against_an_rc_charge(runs):
    # C2 charged 10 mV up to vcm through the chosen top gate at ss_cold reaches
    # 1 - 1/e of the step after R C2, with the gate's own junctions on the node
    cold = find_corner("ss_cold")
    nmos, pmos = SIZES["switches"]["top_n"], SIZES["switches"]["top_p"]
    capacitance = SPEC["capacitors"]["c2_units"] * frontend.unit_cap(
        SPEC["capacitors"]["unit_um"], frontend.passives("ss_cold"))
    resistance = spice.transmission_gate_resistance(nmos, pmos, cold, VCM)
    step, edge = 0.01, 1e-9
    circuit = [f"VDD vdd 0 {cold.vdd:g}",
               f"VA a 0 pwl(0 {VCM - step:g} {edge:g} {VCM - step:g} {edge + 1e-12:g} {VCM:g})",
               f"C2 c 0 {capacitance:g}",
               spice.instance("n", "a", "vdd", "c", "0", nmos),
               spice.instance("p", "a", "0", "c", "vdd", pmos)]
    target = VCM - step / 2.718281828
    values = spice.simulate(runs / "charge", cold, "top gate charging C2", circuit,
                            [f"tran 20p {edge + 10 * resistance * capacitance:g}",
                             f"meas tran reached when v(c)={target:.6f} rise=1",
                             "print reached"], ["reached"])
    assert values["reached"] - edge == pytest.approx(resistance * capacitance, rel=0.2)
