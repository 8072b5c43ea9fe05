# ----------------------------------------------------------------------------
# divider.py   resistor divider of equal precision poly units
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

from ..devices import Canvas, guard_ring
from ..devices.contacts import via_stack
from ..devices.poly_res import HEAD, MODEL, implants, resistor, unit_length
from ..tech import load
from .caps import CapNetlist
from .matched import GRID_PITCH, Built, ring_inner, ring_pins


@dataclass
class Resistor:
    name:  str
    model: str
    d:     str
    s:     str
    b:     str
    l:     float
    w:     float = 0.35
    m:     int = 1
    role:  str = "active"
    group: str = "R"
    kind:  str = "resistor"
    g:     str = field(init=False)

    def __post_init__(self):
        self.g = self.d

    def terminals(self):
        return {"d": self.d, "s": self.s, "b": self.b}


def divider(units, taps, body=4.24, dummies=1, name="divider", kit="sky130"):
    """units equal resistors in series from node 0 (port bottom) to node units (port top).

    taps maps a port name to a node number between them. Each unit is a
    vertical 0p35 resistor one grid pitch from the next, joined head to head
    on met1, with shorted dummies at both ends and a ptap ring.
    """
    tech = load(kit)
    if isinstance(units, bool) or not isinstance(units, int) or units < 2:
        raise ValueError(f"{name}: a divider needs two units or more, not {units!r}")
    for port, node in taps.items():
        if isinstance(node, bool) or not isinstance(node, int) or not 0 < node < units:
            raise ValueError(f"{name}: tap {port} at node {node!r} is not inside the divider")
    head_y = body / 2 + HEAD / 2
    if abs(head_y / GRID_PITCH - round(head_y / GRID_PITCH)) > 1e-6:
        raise ValueError(f"{name}: a body of {body} um puts the heads off the routing grid")

    canvas = Canvas(tech, name)
    heads = {}
    for index in range(-dummies, units + dummies):
        x = round(index * GRID_PITCH, 6)
        heads[index] = resistor(canvas, x, 0.0, body)
    end = body / 2 + HEAD
    implants(canvas, -dummies * GRID_PITCH - 0.175, -end,
             (units + dummies - 1) * GRID_PITCH + 0.175, end)

    # nodes: node j joins unit j - 1 and unit j, at their top heads when j is odd
    def head(index, top):
        return heads[index][1 if top else 0]

    nodes = {0: [head(0, False)], units: [head(units - 1, units % 2 == 1)]}
    for node in range(1, units):
        top = node % 2 == 1
        nodes[node] = [head(node - 1, top), head(node, top)]
    for index in list(range(-dummies, 0)) + list(range(units, units + dummies)):
        owner = 0 if index < 0 else units
        nodes[owner] += [head(index, False), head(index, True)]

    # met1 over every head, joined along each node
    half = 0.115
    for node, points in nodes.items():
        for x, y in points:
            via_stack(canvas, x, y, "li", "m1")
        for y in sorted({y for _, y in points}):
            xs = sorted(x for x, other in points if other == y)
            if len(xs) > 1:
                canvas.box("m1", xs[0] - half, y - half, xs[-1] + half, y + half)
        for x in sorted({x for x, _ in points}):
            ys = sorted(y for other, y in points if other == x)
            if len(ys) > 1:
                canvas.box("m1", x - half, ys[0] - half, x + half, ys[-1] + half)

    # netlist and pins
    ports = ["top", "bottom", *taps, "b"]
    netlist = CapNetlist(name, ports)
    node_net = {0: "bottom", units: "top"}
    node_net.update({node: port for port, node in taps.items()})
    length = unit_length(body)
    for index in range(units):
        netlist.devices.append(Resistor(f"R{index + 1}", MODEL,
                                        node_net.get(index + 1, f"n{index + 1}"),
                                        node_net.get(index, f"n{index}"), "b", length))
    for number, index in enumerate(list(range(-dummies, 0)) + list(range(units,
                                                                        units + dummies))):
        net = node_net[0 if index < 0 else units]
        netlist.devices.append(Resistor(f"RD{number + 1}", MODEL, net, net, "b", length,
                                        role="dummy"))
    pins = {}
    for node, net in node_net.items():
        x, y = nodes[node][0]
        pins[net] = [("m1", (x - 0.115, y - 0.2, x + 0.115, y + 0.2))]

    # ring on the routing grid
    inner = ring_inner(canvas)
    outer = guard_ring(canvas, "ptap", inner)
    pins["b"] = ring_pins(inner, outer)

    report = {"cell": name, "pattern_asked": "R" * units, "pattern_drawn": "R" * units,
              "centroid_required": False, "groups": {}, "rows": [], "rejected": False,
              "reasons": [], "units": units, "taps": dict(taps), "body_um": body,
              "asked": {"rings": [{"kind": "ptap", "box_um": [round(v, 6) for v in outer]}],
                        "dummies": 0, "shields": []}}
    return Built(name, canvas.cell, canvas.layout, netlist, report, pins)
