# ----------------------------------------------------------------------------
# compose.py   cells placed from primitives and routed
# ----------------------------------------------------------------------------
import math
from copy import copy
from dataclasses import dataclass

import klayout.db as db

from ..devices import Canvas
from ..netlist import Netlist, NetlistError, finger_lines
from ..place import compose as compose_report
from ..primitives import Built
from ..primitives.caps import passive_line
from ..primitives.matched import GRID_PITCH as PITCH, on_grid
from ..route import Router
from ..tech import load

# text and pin shapes of a part are left behind, so that only the top cell names nets
DROPPED = {"li.pin", "li.text", "m1.pin", "m1.text", "m2.pin", "m2.text", "m3.pin", "m3.text",
           "m4.pin", "m4.text"}


class ComposeError(ValueError):
    pass


@dataclass
class Part:
    name:   str
    built:  object
    nets:   dict
    offset: tuple = (0.0, 0.0)

    def net(self, port):
        try:
            return self.nets[port]
        except KeyError:
            raise ComposeError(f"part {self.name}: port {port} of {self.built.name} is not "
                               "wired") from None

    def inner(self, net):
        """Cell net of a device terminal, with nets inside the part kept apart."""
        if net in self.built.netlist.ports:
            return self.net(net)
        return f"{self.name}_{net}"


class CompositeNetlist(Netlist):
    """Flat netlist of MOS fingers and MIM units from every part."""

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            if hasattr(device, "diffusion"):
                if len(device.diffusion) != device.m:
                    raise NetlistError(f"{self.name}: {device.name} has drawn diffusion for "
                                       f"{len(device.diffusion)} of its {device.m} fingers")
                lines += finger_lines(device)
            else:
                lines.append(passive_line(device))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


class Composite:
    def __init__(self, name, ports, kit="sky130"):
        self.name = name
        self.ports = list(ports)
        self.tech = load(kit)
        self.canvas = Canvas(self.tech, name)
        self.parts = []
        self.port_pins = {}

    # ------------------------------------------------------------ parts ---

    def add(self, name, built, nets, offset=(0.0, 0.0)):
        if any(part.name == name for part in self.parts):
            raise ComposeError(f"{self.name}: part {name} added twice")
        unknown = [port for port in nets if port not in built.netlist.ports]
        if unknown:
            raise ComposeError(f"{self.name}: part {name} has no port {', '.join(unknown)}")
        part = Part(name, built, dict(nets), offset)
        for port in built.netlist.ports:
            part.net(port)
        self.parts.append(part)
        return part

    def size(self, built):
        box = built.cell.dbbox()
        return box.left, box.bottom, box.right, box.top

    def stack(self, centre, left, right, gap, centred=()):
        """Parts in three columns from y = 0 up: centre on the axis, left and right beside it.

        A centre part named in centred is shifted so that its box straddles the
        axis, for parts such as a divider whose origin is at one end.
        """
        by_name = {part.name: part for part in self.parts}
        y, widest = 0.0, 0.0
        for name in centre:
            part = by_name[name]
            x0, y0, x1, y1 = self.size(part.built)
            x = on_grid(-(x0 + x1) / 2, round) if name in centred else 0.0
            part.offset = (x, on_grid(y - y0, math.ceil))
            y = part.offset[1] + y1 + gap
            widest = max(widest, x + x1, -(x + x0))
        for names, sign in ((left, -1), (right, 1)):
            y = 0.0
            for name in names:
                part = by_name[name]
                x0, y0, x1, y1 = self.size(part.built)
                if sign < 0:
                    x = on_grid(-widest - gap - x1, math.floor)
                else:
                    x = on_grid(widest + gap - x0, math.ceil)
                part.offset = (x, on_grid(y - y0, math.ceil))
                y = part.offset[1] + y1 + gap

    def bottom_ports(self, nets, below, spacing):
        """Port pins on met3 in a row below every part, symmetric about the axis."""
        low = min(part.offset[1] + self.size(part.built)[1] for part in self.parts)
        self.row_ports(nets, on_grid(low - below, math.floor), spacing)

    def row_ports(self, nets, y, spacing):
        """Port pins on met3 in a row at height y, symmetric about the axis."""
        for index, net in enumerate(nets):
            x = round((index - (len(nets) - 1) / 2) * spacing, 6)
            self.port(net, "m3", (x - 0.2, y - 0.4, x + 0.2, y + 0.4))

    def port(self, net, layer, box):
        if net not in self.ports:
            raise ComposeError(f"{self.name}: {net} is not a port")
        self.port_pins.setdefault(net, []).append((layer, box))
        self.canvas.box(layer, *box)

    # ------------------------------------------------------------ build ---

    def draw_parts(self):
        layout = self.canvas.layout
        for part in self.parts:
            source = part.built.layout
            dx, dy = part.offset
            shift = db.DCplxTrans(1.0, 0, False, dx, dy)
            for index in source.layer_indexes():
                info = source.get_info(index)
                name = next((key for key, value in self.tech.layers.items()
                             if value == (info.layer, info.datatype)), None)
                if name is None:
                    raise ComposeError(f"{part.name}: layer {info.layer}/{info.datatype} is "
                                       "unknown")
                if name in DROPPED:
                    continue
                target = self.canvas.cell.shapes(self.canvas.index(name))
                region = db.Region(part.built.cell.begin_shapes_rec(index))
                target.insert(region.transformed(shift.to_itrans(layout.dbu)))

    def netlist(self):
        netlist = CompositeNetlist(self.name, list(self.ports))
        for part in self.parts:
            for device in part.built.netlist.devices:
                copy = _copy(device, f"{part.name}_{device.name}")
                if hasattr(copy, "diffusion"):
                    copy.d, copy.g, copy.s, copy.b = (part.inner(device.d), part.inner(device.g),
                                                      part.inner(device.s), part.inner(device.b))
                elif getattr(copy, "kind", "") == "resistor":
                    copy.d, copy.s, copy.b = (part.inner(device.d), part.inner(device.s),
                                              part.inner(device.b))
                    copy.g = copy.d
                else:
                    copy.d, copy.s = part.inner(device.d), part.inner(device.s)
                    copy.g, copy.b = copy.d, copy.s
                netlist.devices.append(copy)
        used = {net for device in netlist.devices for net in (device.d, device.g, device.s,
                                                              device.b)}
        unused = [port for port in self.ports if port not in used]
        if unused:
            raise ComposeError(f"{self.name}: ports {', '.join(unused)} reach no device")
        return netlist

    def route(self, order, pairs=(), axis=0.0):
        router = Router(self.canvas, pitch=PITCH)
        nets = set()
        for part in self.parts:
            dx, dy = part.offset
            for port, shapes in part.built.pins.items():
                net = part.net(port)
                nets.add(net)
                for layer, (x0, y0, x1, y1) in shapes:
                    router.pin(net, layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy))
            for layer, (x0, y0, x1, y1) in part.built.keepouts:
                router.keepout(layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy))
        for net, shapes in self.port_pins.items():
            nets.add(net)
            for layer, box in shapes:
                router.pin(net, layer, box)
        paired = [net for pair in pairs for net in pair]
        rest = [net for net in order if net not in paired]
        missing = sorted(nets - set(paired) - set(rest))
        if missing:
            raise ComposeError(f"{self.name}: no routing order for {', '.join(missing)}")
        return router.route(rest, pairs=pairs, axis=axis)

    def wire(self, order, pairs=(), axis=0.0):
        """Draw the parts, route them and label the ports."""
        self.draw_parts()
        self.route(order, pairs=pairs, axis=axis)
        self.label_ports()

    def label_ports(self):
        for net, shapes in self.port_pins.items():
            for layer, box in shapes:
                self.canvas.box(f"{layer}.pin", *box)
                self.canvas.label(f"{layer}.text", net, (box[0] + box[2]) / 2,
                                  (box[1] + box[3]) / 2)

    def built(self):
        parts = [(part.name, part.built.report, part.offset) for part in self.parts]
        report = compose_report(self.name, parts)
        return Built(self.name, self.canvas.cell, self.canvas.layout, self.netlist(), report)


def own_nets(built, **fixed):
    """Each port of a part on the cell net of its own name, but for those fixed."""
    nets = {net: net for net in built.netlist.ports[:-1]}
    nets.update(fixed)
    return nets


def _copy(device, name):
    duplicate = copy(device)
    duplicate.name = name
    return duplicate
