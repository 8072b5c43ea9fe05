# ----------------------------------------------------------------------------
# frontend.py   hand sizing report of the tracking front end
# ----------------------------------------------------------------------------
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .gmid import ROOT, GmidError, corners, library, sweep

SPEC   = ROOT / "specs" / "fe_1v2.toml"
BUILD  = ROOT / "build" / "sizing"
REPORT = BUILD / "fe_1v2.report.txt"
PREFIX = "sky130_fd_pr__"
KIT    = library().parent / "continuous"


class SizingError(ValueError):
    pass


# ---------------------------------------------------------------- inputs ---

def load_spec(path=SPEC):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"no design inputs at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def mim_terms(cap):
    """Area term (F/um2) and growth (um) of cap_mim_m3_1 for cap nom, high or low."""
    text = (KIT / f"parameters_cap_{cap}.spice").read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*"
                          rf"([-+0-9.eE]+)\}}", text)
        if not match:
            raise SizingError(f"{name} not found in the kit's {cap} capacitor parameters")
        values[name] = float(match.group(1)) + float(match.group(2))
    return values["sw_cap_mim_ca"] * 1e12, values["sw_cap_mim_dw"] * 1e6


def unit_cap(size, cap):
    area, grow = mim_terms(cap)
    return area * 1e-12 * (size + grow) ** 2


# ----------------------------------------------------------------- tables ---

def at_current(table, l, id_w):
    """Operating point of a table at a current density (uA/um), by bisection on VGS."""
    curve = table.curve(l)
    low, high = curve.vgs[0], curve.vgs[-1]
    if not (table.at(l, vgs=low)["id_w"] <= id_w <= table.at(l, vgs=high)["id_w"]):
        raise SizingError(f"{id_w:g} uA/um lies outside the table of {table.device} at L = {l}")
    for _ in range(60):
        middle = (low + high) / 2
        if table.at(l, vgs=middle)["id_w"] < id_w:
            low = middle
        else:
            high = middle
    return table.at(l, vgs=(low + high) / 2)


def point(device, corner, current):
    entry = sweep(device["device"], corner)
    total = device["w"] * device["fingers"]
    result = at_current(entry, device["l"], current * 1e6 / total)
    result["gm"] = result["gm_id"] * current
    result["vdsat"] = 2 / result["gm_id"]
    result["cgg"] = result["gm"] / (2 * math.pi * result["ft"])
    return result


# ------------------------------------------------------------------ ngspice ---

def run_op(folder, lines, names):
    """One operating point; returns the printed values of names."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = "\n".join(lines + [".control", "op",
                              *(f"print {name}" for name in names), ".endc", ".end"]) + "\n"
    (folder / "deck.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*(error|fatal)\b", log, re.I | re.M):
        raise SizingError(f"{folder}: ngspice failed, see ngspice.log")
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if not match:
            raise SizingError(f"{folder}: ngspice printed no value for {name}")
        values[name] = float(match.group(1))
    return values


def header(corner, title):
    return [f"* {title} at {corner.name}", f".lib {library()} {corner.process}",
            f".option gmin=1e-15", f".temp {corner.temp:g}"]


def pseudo_resistance(device, corner, vcm, across=0.05):
    model = PREFIX + device["device"]
    lines = header(corner, "pseudo-resistor pair") + [
        f"VA a 0 {vcm + across / 2:g}",
        f"VB b 0 {vcm - across / 2:g}",
    ]
    nodes = ["a"]
    for index in range(device.get("stack", 1)):
        middle, following = f"m{index}", f"n{index}"
        end = "b" if index == device.get("stack", 1) - 1 else following
        lines += [f"X{index}a {nodes[-1]} {middle} {middle} 0 {model} W={device['w']:g} L={device['l']:g}",
                  f"X{index}b {end} {middle} {middle} 0 {model} W={device['w']:g} L={device['l']:g}"]
        nodes.append(following)
    values = run_op(BUILD / "runs" / f"pseudo_{corner.name}", lines, ["i(VA)"])
    current = -values["i(VA)"]
    if current <= 0:
        raise SizingError(f"pseudo-resistor at {corner.name}: no current with {across} V across")
    return across / current


def storage_leak(device, corner, level, droop=1e-4):
    """Current out of a held node through its off switch, per the switch's width."""
    model = PREFIX + device["device"]
    body = [f"VD d 0 {level:g}", f"VS s 0 {level - droop:g}",
            f"X1 d 0 s 0 {model} W={device['w']:g} L={device['l']:g}"]
    values = run_op(BUILD / "runs" / f"storage_{corner.name}",
                    header(corner, f"held node through {model}") + body, ["i(VD)"])
    return abs(values["i(VD)"])


def off_current(device_name, length, corner, polarity, drain=None):
    """Leakage per um of an off device with the full supply across it."""
    model = PREFIX + device_name
    vdd = corner.vdd if drain is None else drain
    if polarity == "n":
        body = [f"VD d 0 {vdd:g}", f"X1 d 0 0 0 {model} W=1 L={length:g}"]
    else:
        body = [f"VS s 0 {corner.vdd:g}", f"VD d 0 {corner.vdd - vdd:g}",
                f"X1 d s s s {model} W=1 L={length:g}"]
    values = run_op(BUILD / "runs" / f"off_{device_name}_{length:g}_{vdd:g}_{corner.name}",
                    header(corner, f"off {model}") + body, ["i(VD)"])
    return abs(values["i(VD)"])


# ----------------------------------------------------------------- report ---

REASONS = {
    "tail":       "the input pair's VGS is largest at ss_cold and leaves the tail what the "
                  "input common mode does not take",
    "input pair": "the pair and its cascode share the span from the tail to the output common "
                  "mode, which shrinks where VGS is smallest",
    "n cascode":  "it shares that span with the input pair",
    "p cascode":  "the PMOS side has only VDD minus the output common mode, least at 1.14 V",
    "p load":     "it shares that span with the PMOS cascode",
}

def size(spec):
    conv, caps, bias = spec["converter"], spec["capacitors"], spec["bias"]
    levels, timing, devices = spec["levels"], spec["timing"], spec["devices"]
    bounds, leakage = spec["bounds"], spec["leakage"]
    lines, misses = [], []

    def section(title):
        lines.extend(["", title, "-" * len(title)])

    # scaling
    lsb = conv["full_scale_vpp"] / 2 ** conv["bits"]
    ratio = caps["c2_units"] / caps["c1_units"]
    reference = lsb / ratio
    divider_drop = bias["divider_a"] * 10e3
    section("1. Scaling")
    lines.append(f"input LSB                    {lsb * 1e3:8.3f} mV")
    lines.append(f"C2 / C1                      {ratio:8.5f}")
    lines.append(f"reference at bottom plates   {reference * 1e3:8.2f} mV  (input LSB / (C2/C1))")
    lines.append(f"drop in two 10 kOhm sources  {2 * divider_drop * 1e3:8.2f} mV  "
                 f"(divider {bias['divider_a'] * 1e9:.0f} nA)")
    lines.append(f"reference to apply           {(reference + 2 * divider_drop) * 1e3:8.2f} mV")
    if abs(reference - conv["reference_v"]) > 1e-6:
        misses.append(f"reference {reference * 1e3:.2f} mV differs from the stated "
                      f"{conv['reference_v'] * 1e3:.2f} mV")

    section("2. Capacitors (kit area and growth terms)")
    table = []
    for corner in corners().values():
        cap = {"high": "high", "low": "low"}.get(_passive(corner), "nom")
        unit = unit_cap(caps["unit_um"], cap)
        table.append((corner, unit))
        lines.append(f"{corner.name:<8} unit {unit * 1e15:6.2f} fF   C1 {unit * caps['c1_units'] * 1e15:8.1f} fF"
                     f"   Cf = C2 {unit * 1e15:6.2f} fF")

    # input pair and settling
    section("3. Input pair, feedback factor and settling")
    branch = bias["ota_tail_a"] / 2
    settle = {}
    for corner, unit in table:
        pair = point(devices["input_pair"], corner.name, branch)
        c1, cf, c2 = unit * caps["c1_units"], unit * caps["cf_units"], unit * caps["c2_units"]
        beta = cf / (cf + c1 + c2 + pair["cgg"])
        load = caps["output_load_f"] + (1 - beta) * cf
        tau = load / (beta * pair["gm"])
        settle[corner.name] = tau
        lines.append(f"{corner.name:<8} gm {pair['gm'] * 1e6:6.2f} uS  gm/ID {pair['gm_id']:5.1f}/V"
                     f"  VGS {pair['vgs']:5.3f} V  beta {beta:6.4f}  load {load * 1e15:5.1f} fF"
                     f"  tau {tau * 1e9:6.1f} ns  1 % in {tau * math.log(100) * 1e9:6.1f} ns")

    # loop delay
    section("4. Loop delay")
    slope = conv["gain_k"] * 2 * math.pi * conv["tone_hz"] * conv["full_scale_vpp"] / 2
    step = conv["reference_v"] * caps["c2_units"] / caps["cf_units"]
    allowed = step / 4 / slope
    used = timing["comparator_s"] + timing["phase_s"] + timing["nonoverlap_s"]
    lines.append(f"OTA output slope at 0 dBFS   {slope * 1e-6:8.3f} V/us")
    lines.append(f"delay for a quarter step     {allowed * 1e9:8.1f} ns")
    lines.append(f"comparator + phase + gap     {used * 1e9:8.1f} ns  (budget {timing['loop_delay_s'] * 1e9:.0f} ns)")
    if used > min(allowed, timing["loop_delay_s"]):
        misses.append(f"loop delay {used * 1e9:.0f} ns exceeds {min(allowed, timing['loop_delay_s']) * 1e9:.0f} ns")

    # headroom
    section("5. Headroom of the telescopic stack (VDS - 2/(gm/ID))")
    for corner in corners().values():
        vdd = corner.vdd
        pair = point(devices["input_pair"], corner.name, branch)
        ncas = point(devices["input_cascode"], corner.name, branch)
        pcas = point(devices["load_cascode"], corner.name, branch)
        load = point(devices["load_pair"], corner.name, branch)
        tail = point(devices["tail"], corner.name, bias["ota_tail_a"])
        source = levels["vcm_v"] - pair["vgs"]
        inner = (levels["ota_cm_v"] - source) / 2
        upper = (vdd - levels["ota_cm_v"]) / 2
        stack = [("tail", source, tail), ("input pair", inner, pair), ("n cascode", inner, ncas),
                 ("p cascode", upper, pcas), ("p load", upper, load)]
        text = []
        for name, vds, entry in stack:
            margin = vds - entry["vdsat"]
            text.append(f"{name} {margin:+.3f}")
            if margin < bounds["headroom_v"]:
                misses.append(f"{name} headroom {margin:.3f} V at {corner.name} is below "
                              f"{bounds['headroom_v']} V: {REASONS[name]}")
        lines.append(f"{corner.name:<8} " + "   ".join(text) + " V")

    # current budget
    section("6. Static current")
    budget = [("ibias input", bias["ibias_a"]), ("bias distribution", bias["distribution_a"]),
              ("OTA tail", bias["ota_tail_a"]), ("common-mode feedback", bias["cmfb_a"]),
              ("two comparators", bias["comparators_a"]), ("threshold divider", bias["divider_a"])]
    static = sum(value for _, value in budget)
    for name, value in budget:
        lines.append(f"{name:<28} {value * 1e6:8.3f} uA")
    for corner in corners().values():
        pmos = off_current("pfet_01v8_lvt", 1.0, corner, "p") * leakage["pmos_off_um"]
        nmos = off_current("nfet_01v8_lvt", 0.5, corner, "n") * leakage["nmos_off_um"]
        total = static + pmos + nmos
        lines.append(f"leakage at {corner.name:<17} {(pmos + nmos) * 1e6:8.3f} uA   total {total * 1e6:7.3f} uA")
        if total > bounds["static_max_a"]:
            misses.append(f"static current {total * 1e6:.2f} uA at {corner.name}")

    # pseudo-resistors
    section("7. Pseudo-resistance with 50 mV across, gmin 1e-15")
    for corner in corners().values():
        value = pseudo_resistance(devices["pseudo_resistor"], corner, levels["vcm_v"])
        cf = unit_cap(caps["unit_um"], "nom")
        lines.append(f"{corner.name:<8} {value / 1e9:10.1f} GOhm   R x Cf {value * cf * 1e3:9.3f} ms")
        if value < bounds["pseudo_min_ohm"]:
            misses.append(f"pseudo-resistance {value / 1e9:.2f} GOhm at {corner.name}")

    # offset storage
    section("8. Offset storage droop at 85 C")
    hot = max(corners().values(), key=lambda corner: corner.temp)
    switch = devices["storage_switch"]
    leak = storage_leak(switch, hot, levels["vcm_v"])
    needed = leak * bounds["droop_time_s"] / bounds["droop_max_v"]
    lines.append(f"switch leakage at {hot.name:<10} {leak * 1e15:10.3f} fA")
    droop = leak * bounds["droop_time_s"] / caps["storage_f"]
    lines.append(f"storage for {bounds['droop_max_v'] * 1e3:.1f} mV in {bounds['droop_time_s'] * 1e3:.0f} ms"
                 f"   {needed * 1e12:10.3f} pF")
    lines.append(f"droop of {caps['storage_f'] * 1e12:g} pF in {bounds['droop_time_s'] * 1e3:.0f} ms"
                 f"      {droop * 1e3:10.3f} mV")
    if droop > bounds["droop_max_v"]:
        misses.append(f"offset storage droops {droop * 1e3:.2f} mV in "
                      f"{bounds['droop_time_s'] * 1e3:.0f} ms at {hot.name}: the off switch leaks "
                      f"{leak * 1e15:.1f} fA, so {needed * 1e12:.1f} pF would be needed; the OTA "
                      "gates need a DC path or a refresh during tracking")

    # half-width fault
    section("9. Input pair at half width (planted fault)")
    for corner in corners().values():
        full = point(devices["input_pair"], corner.name, branch)
        half_device = dict(devices["input_pair"], fingers=devices["input_pair"]["fingers"] / 2)
        half = point(half_device, corner.name, branch)
        change = 20 * math.log10(half["gm"] / full["gm"])
        lines.append(f"{corner.name:<8} gm {full['gm'] * 1e6:6.2f} -> {half['gm'] * 1e6:6.2f} uS"
                     f"   {change:+.2f} dB")

    section("10. Bounds missed")
    lines.extend(misses or ["none"])
    title = ["Sizing report of the tracking front end",
             "generated by python -m retrack.sizing.frontend from specs/fe_1v2.toml"]
    return "\n".join(title + lines) + "\n", misses


def _passive(corner):
    text = (ROOT / "signoff" / "tracking_frontend.limits.toml").read_text()
    data = tomllib.loads(text)
    for entry in data["corner"]:
        if entry["name"] == corner.name:
            return entry.get("cap", "nom")
    raise SizingError(f"corner {corner.name} is not in the limits")


def main(argv=None):
    try:
        text, misses = size(load_spec())
    except (SizingError, GmidError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print(text, end="")
    print(f"sizing: report written to {REPORT.relative_to(ROOT)}, {len(misses)} bounds missed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
