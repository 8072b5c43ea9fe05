# ----------------------------------------------------------------------------
# netlist.py   devices, nets and ports of a cell
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field


class NetlistError(ValueError):
    pass


@dataclass
class Diffusion:
    drain_area:       float
    source_area:      float
    drain_perimeter:  float
    source_perimeter: float

    def values(self):
        return (self.drain_area, self.source_area, self.drain_perimeter, self.source_perimeter)


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    m: int = 1
    role: str = "active"
    group: str = ""
    diffusion: list = field(default_factory=list)

    def terminals(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}

    def finger_names(self):
        return [f"{self.name}_{number}" for number in range(1, self.m + 1)]


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def add(self, device):
        if any(other.name == device.name for other in self.devices):
            raise NetlistError(f"{self.name}: device {device.name} added twice")
        self.devices.append(device)
        return device

    def nets(self):
        seen = list(self.ports)
        for device in self.devices:
            for net in device.terminals().values():
                if net not in seen:
                    seen.append(net)
        return seen

    def group(self, letter):
        for device in self.devices:
            if device.group == letter and device.role == "active":
                return device
        raise NetlistError(f"{self.name}: no device for group {letter}")

    def check(self):
        if not self.ports:
            raise NetlistError(f"{self.name}: a subcircuit needs ports")
        if len(set(self.ports)) != len(self.ports):
            raise NetlistError(f"{self.name}: repeated port in {self.ports}")
        used = {net for device in self.devices for net in device.terminals().values()}
        unused = [port for port in self.ports if port not in used]
        if unused:
            raise NetlistError(f"{self.name}: ports {unused} reach no device")
        for device in self.devices:
            if not _count(device.m) or not _size(device.w) or not _size(device.l):
                raise NetlistError(f"{self.name}: {device.name} needs a positive W and L and "
                                   f"a whole number of fingers, not W={device.w!r} "
                                   f"L={device.l!r} m={device.m!r}")

    def check_diffusion(self):
        for device in self.devices:
            if len(device.diffusion) != device.m:
                raise NetlistError(f"{self.name}: {device.name} has drawn diffusion for "
                                   f"{len(device.diffusion)} of its {device.m} fingers")
            for finger in device.diffusion:
                if not all(_size(value, zero=True) for value in finger.values()):
                    raise NetlistError(f"{self.name}: {device.name} has a garbled diffusion "
                                       f"{finger}")

    def spice(self):
        self.check()
        self.check_diffusion()
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            lines += finger_lines(device)
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def finger_lines(device):
    """One instance line a finger, with the finger's drawn diffusion."""
    pins = " ".join((device.d, device.g, device.s, device.b))
    size = f"W={_number(device.w)} L={_number(device.l)}"
    lines = []
    for name, finger in zip(device.finger_names(), device.diffusion):
        areas = (f"ad={_number(finger.drain_area)} as={_number(finger.source_area)} "
                 f"pd={_number(finger.drain_perimeter)} ps={_number(finger.source_perimeter)}")
        lines.append(f"X{name} {pins} {device.model} {size} {areas}")
    return lines


def _count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 1


def _size(value, zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    if not math.isfinite(value):
        return False
    return value >= 0 if zero else value > 0


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"
