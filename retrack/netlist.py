# ----------------------------------------------------------------------------
# netlist.py   devices, nets and ports of a cell
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field


class NetlistError(ValueError):
    pass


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

    def terminals(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}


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
            if device.m < 1 or device.w <= 0 or device.l <= 0:
                raise NetlistError(f"{self.name}: {device.name} has a size of zero or less")

    def spice(self):
        self.check()
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            pins = " ".join((device.d, device.g, device.s, device.b))
            lines.append(f"X{device.name} {pins} {device.model} "
                         f"W={_number(device.w)} L={_number(device.l)} m={device.m}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"
