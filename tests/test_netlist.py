# ----------------------------------------------------------------------------
# test_netlist.py   subcircuit checks and SPICE text
# ----------------------------------------------------------------------------

import pytest

from retrack.blocks import build
from retrack.netlist import Device, Netlist, NetlistError

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PORTS = ["outp", "outn", "inp", "inn", "tail", "vss"]


def pair(ports=PORTS, m=4):
    netlist = Netlist("pair", list(ports))
    netlist.add(Device("MA", NFET, "outp", "inp", "tail", "vss", 2.0, 0.35, m))
    netlist.add(Device("MB", NFET, "outn", "inn", "tail", "vss", 2.0, 0.35, m))
    return netlist


def fields(spice):
    return {line.split()[0]: line.split()[1:] for line in spice.splitlines()
            if line.startswith("X")}


@pytest.fixture(scope="module")
def input_pair():
    return build("fe_input_pair")


# -------------------------------------------------------------- spice text ---

def test_spice_text():
    assert pair().spice() == (
        ".subckt pair outp outn inp inn tail vss\n"
        "XMA outp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=4\n"
        "XMB outn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=4\n"
        ".ends pair\n")


def test_nets_in_order():
    assert pair().nets() == PORTS


# ------------------------------------------------------------------ checks ---

@pytest.mark.parametrize("ports, m, message", [
    (PORTS + ["spare"],  4, r"\['spare'\] reach no device"),
    (PORTS + ["outp"],   4, "repeated port"),
    ([],                 4, "needs ports"),
    (PORTS,              0, "MA has a size of zero"),
])
def test_spice_refused(ports, m, message):
    with pytest.raises(NetlistError, match=message):
        pair(ports, m).spice()


def test_device_added_twice():
    netlist = pair()
    with pytest.raises(NetlistError, match="MA added twice"):
        netlist.add(Device("MA", NFET, "outp", "inp", "tail", "vss", 2.0, 0.35))


# --------------------------------------------------------- front-end cells ---

def test_input_pair_spice(input_pair):
    spice = input_pair.spice
    assert spice.splitlines()[0] == ".subckt fe_input_pair da db ga gb s b"
    assert spice.splitlines()[-1] == ".ends fe_input_pair"
    devices = fields(spice)
    assert devices["XMA"] == ["da", "ga", "s", "b", NFET, "W=2", "L=0.5", "m=8"]
    assert devices["XMB"] == ["db", "gb", "s", "b", NFET, "W=2", "L=0.5", "m=8"]


def test_input_pair_dummies(input_pair):
    dummies = {name: pins for name, pins in fields(input_pair.spice).items()
               if name.startswith("XMD")}
    assert len(dummies) == 1
    drain, gate, source, body, model, w, l, m = dummies.popitem()[1]
    assert drain == source
    assert (gate, body, model, w, l, m) == ("b", "b", NFET, "W=2", "L=0.5", "m=4")


def test_load_pair_spice():
    devices = fields(build("fe_load_pair").spice)
    pfet = "sky130_fd_pr__pfet_01v8_lvt"
    assert devices["XMA"] == ["da", "ga", "s", "b", pfet, "W=2", "L=1", "m=8"]
    assert devices["XMB"] == ["db", "gb", "s", "b", pfet, "W=2", "L=1", "m=8"]
    assert all(pins[4] == pfet for pins in devices.values())
