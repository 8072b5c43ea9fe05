# ----------------------------------------------------------------------------
# frontend.py   hand sizing of the tracking front end
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import drawn, spice
from ..blocks.comparator import fe_comparator
from ..devices.poly_res import nominal_ohm
from .gmid import DEVICES, ROOT, GmidError, corners, library, sweep

SPEC   = ROOT / "specs" / "fe_1v2.toml"
SIZES  = ROOT / "specs" / "fe_1v2.sizes.toml"
BUILD  = ROOT / "build" / "sizing"
REPORT = BUILD / "fe_1v2.report.txt"
LIMITS = ROOT / "signoff" / "tracking_frontend.limits.toml"
KIT    = library().parent / "continuous"

BOLTZMANN = 1.380649e-23
OXIDE_F   = 8.3e-15        # F/um2 of the 4.15 nm gate oxide of the 1.8 V devices
SHIFT_RESERVE = 0.005      # V of headroom kept for the summing nodes' leakage shift
SAMPLES   = 40
SEED      = 1

# cap_array draws Chp in two rows, and the router reaches the top-plate pins
# only at 8, 12, 16 and more units a side in steps of 4
CHP_STEP  = 4
CHP_LEAST = 8
CHP_MOST  = 64


class SizingError(ValueError):
    pass


# ---------------------------------------------------------------- inputs ---

NUMBER = (int, float)
REQUIRED = {
    "converter":  {"full_scale_vpp": NUMBER, "bits": int, "gain_k": NUMBER,
                   "reference_v": NUMBER, "threshold_v": NUMBER, "sample_rate_hz": NUMBER,
                   "band_hz": NUMBER, "tone_hz": NUMBER, "startup_dbfs": NUMBER},
    "operation":  {"tracking_s": NUMBER, "lowest_hz": NUMBER, "reset_s": NUMBER,
                   "source_ohm": NUMBER},
    "capacitors": {"device": str, "unit_um": NUMBER, "c1_units": int, "cf_units": int,
                   "c2_units": int, "top_fraction": NUMBER, "bottom_fraction": NUMBER,
                   "output_wiring_f": NUMBER, "comparator_wiring_f": NUMBER,
                   "comparator_plate_f": NUMBER, "release_edge_c": NUMBER},
    "bias":       {"ibias_a": NUMBER, "ota_tail_a": NUMBER, "aux_tail_a": NUMBER,
                   "cmfb_a": NUMBER, "comparator_a": NUMBER, "distribution_a": NUMBER,
                   "divider_a": NUMBER},
    "levels":     {"vdd_v": NUMBER, "vcm_v": NUMBER},
    "timing":     {"comparator_s": NUMBER, "phase_s": NUMBER, "nonoverlap_s": NUMBER,
                   "loop_delay_max_s": NUMBER, "repeat_wait_max_s": NUMBER,
                   "settle_fraction": NUMBER,
                   "overdrive_v": NUMBER, "drawn_comparator_s": NUMBER},
    "devices":    {role: str for role in ("input_pair", "aux_pair", "n_cascode", "p_cascode",
                                          "p_load", "tail", "release_n", "release_p",
                                          "pseudo_resistor")},
    "comparator": {"count": int},
    "leakage":    {"pmos_off_um": NUMBER, "nmos_off_um": NUMBER},
    "bounds":     {"headroom_v": NUMBER, "ota_gain_db": NUMBER, "aux_gain_db": NUMBER,
                   "settle_tau_s": NUMBER, "rcf_s": NUMBER, "least_division": NUMBER,
                   "comparator_3sigma_lsb": NUMBER, "stored_sigma_v": NUMBER,
                   "hold_drift_v": NUMBER, "threshold_tolerance_v": NUMBER,
                   "step_error": NUMBER,
                   "null_residue_v": NUMBER, "injection_v": NUMBER, "droop_v": NUMBER,
                   "droop_differential": NUMBER, "null_noise_v": NUMBER,
                   "release_tau_s": NUMBER, "tracking_error_lsb": NUMBER, "static_a": NUMBER},
}


def load_spec(path=SPEC):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"no design inputs at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None

    for section, keys in REQUIRED.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SizingError(f"{path}: no [{section}] table")
        for key, kind in keys.items():
            if key not in table:
                raise SizingError(f"{path}: [{section}] has no {key}")
            value = table[key]
            if isinstance(value, bool) != (kind is bool) or not isinstance(value, kind):
                expected = "a number" if kind is NUMBER else f"a {kind.__name__}"
                raise SizingError(f"{path}: [{section}] {key} = {value!r} is not {expected}")
            if kind is NUMBER and not math.isfinite(value):
                raise SizingError(f"{path}: [{section}] {key} is not finite")
    for role, name in data["devices"].items():
        if name not in DEVICES:
            raise SizingError(f"{path}: [devices] {role} = '{name}' is not a known device "
                              f"(known: {', '.join(DEVICES)})")
    return data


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


def vt_mismatch(device):
    """Pelgrom coefficient of the kit's VT mismatch in V um."""
    text = (KIT / "models_global.spice").read_text()
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise SizingError(f"no VT mismatch coefficient for {device} in the kit")
    return float(match.group(1))


def passives(name):
    data = tomllib.loads(LIMITS.read_text())
    for entry in data["corner"]:
        if entry["name"] == name:
            return entry.get("cap", "nom")
    raise SizingError(f"corner {name} is not in the limits")


def pelgrom(entry):
    """VT mismatch sigma in V of one device dict, by its gate area."""
    return vt_mismatch(entry["device"]) / math.sqrt(total_width(entry) * entry["l"])


def drawn_device(entry, fingers=1):
    """Device dict of a (device, W, L[, fingers]) entry of a cell."""
    kind, w, l, *rest = entry
    return {"device": kind, "w": w, "l": l, "fingers": rest[0] if rest else fingers}


# ------------------------------------------------------------------ tables ---

@dataclass
class Point:
    vgs: float
    gm_id: float
    gm: float
    gds: float
    gm_gds: float
    cgg: float
    current: float
    body: float

    @property
    def vdsat(self):
        return 2 / self.gm_id


def device(kind, total, l):
    """One finger up to 4 um, else fingers of 2 um, or of 4 um beyond 32 um."""
    if total <= 4:
        return {"device": kind, "w": round(total, 4), "l": l, "fingers": 1}
    width = 2.0 if total <= 32 else 4.0
    return {"device": kind, "w": width, "l": l, "fingers": max(1, round(total / width))}


def total_width(entry):
    return entry["w"] * entry["fingers"]


def point(entry, corner, current, body=0.0):
    """Operating point of a device dict at a current, from the gm/ID table."""
    table = sweep(entry["device"], corner)
    l = entry["l"]
    density = current * 1e6 / total_width(entry)
    body = min(max(body, table.bodies[0]), table.bodies[-1])
    curve = table.curve(l, table.bodies[0])
    low, high = curve.vgs[0], curve.vgs[-1]
    if not table.at(l, vgs=low, body=body)["id_w"] <= density <= \
            table.at(l, vgs=high, body=body)["id_w"]:
        raise SizingError(f"{density:g} uA/um lies outside the table of {entry['device']} "
                          f"at L = {l}")
    for _ in range(50):
        middle = (low + high) / 2
        if table.at(l, vgs=middle, body=body)["id_w"] < density:
            low = middle
        else:
            high = middle
    found = table.at(l, vgs=(low + high) / 2, body=body)
    gm = found["gm_id"] * current
    return Point(vgs=found["vgs"], gm_id=found["gm_id"], gm=gm, gds=gm / found["gm_gds"],
                 gm_gds=found["gm_gds"], cgg=gm / (2 * math.pi * found["ft"]),
                 current=current, body=body)


def pair_point(entry, corner, current, gate):
    """Input pair point with the body effect of its source above vss."""
    body = 0.3
    for _ in range(6):
        found = point(entry, corner, current, body)
        body = max(gate - found.vgs, 0.0)
    return found


# ------------------------------------------------------------------ design ---

class Design:
    def __init__(self, spec):
        self.spec = spec
        self.corners = corners()
        for name in ("tt", "ss_cold", "ff_hot"):
            if name not in self.corners:
                raise SizingError(f"the limits name no corner {name}")
        self.bounds = spec["bounds"]
        self.kinds = spec["devices"]
        self.vcm = spec["levels"]["vcm_v"]
        self.sizes = {}
        self.figures = {}
        self.runs = {}
        self.misses = []
        self.lines = []

    def measure(self, function, *args):
        """One ngspice figure, run once per set of arguments."""
        key = (function.__name__, repr(args))
        if key not in self.runs:
            self.runs[key] = function(*args)
        return self.runs[key]

    def prefetch(self, function, calls):
        """Run the calls of function not yet measured, on spice.WORKERS processes."""
        missing = list({(function.__name__, repr(args)): args for args in calls
                        if (function.__name__, repr(args)) not in self.runs}.items())
        if not missing:
            return
        with concurrent.futures.ProcessPoolExecutor(min(spice.WORKERS, len(missing))) as pool:
            results = pool.map(function, *zip(*(args for _, args in missing)))
            for (key, _), result in zip(missing, results):
                self.runs[key] = result

    # -------------------------------------------------------- report text ---

    def section(self, title):
        self.lines.extend(["", title, "-" * len(title)])

    def say(self, text):
        self.lines.append(text)

    def miss(self, text):
        self.misses.append(text)

    def per_corner(self):
        return self.corners.values()

    @property
    def hot(self):
        return self.corners["ff_hot"]

    @property
    def cold(self):
        return self.corners["ss_cold"]

    # ------------------------------------------------------------ scaling ---

    def scaling(self):
        conv, caps, bias = self.spec["converter"], self.spec["capacitors"], self.spec["bias"]
        source = self.spec["operation"]["source_ohm"]
        lsb = conv["full_scale_vpp"] / 2 ** conv["bits"]
        ratio = caps["c2_units"] / caps["c1_units"]
        if not math.isclose(caps["c1_units"] / caps["cf_units"], conv["gain_k"]):
            self.miss(f"C1/Cf = {caps['c1_units'] / caps['cf_units']:g} differs from "
                      f"k = {conv['gain_k']:g}")
        plates = lsb / ratio
        drop = 2 * bias["divider_a"] * source
        self.reference = plates
        self.applied = plates + drop
        self.output_lsb = plates * caps["c2_units"] / caps["cf_units"]
        self.section("1. Scaling")
        self.say(f"input LSB                    {lsb * 1e3:8.3f} mV")
        self.say(f"C2 / C1                      {ratio:8.5f}")
        self.say(f"reference at bottom plates   {plates * 1e3:8.2f} mV  (input LSB / (C2/C1))")
        self.say(f"output LSB                   {self.output_lsb * 1e3:8.2f} mV  "
                 "(C2/Cf times the reference)")
        self.say(f"divider drop in the sources  {drop * 1e3:8.2f} mV  "
                 f"({bias['divider_a'] * 1e9:.0f} nA through two {source / 1e3:.0f} kOhm)")
        self.say(f"reference to apply           {(plates + drop) * 1e3:8.2f} mV")
        if abs(plates - conv["reference_v"]) > 1e-6:
            self.miss(f"reference {plates * 1e3:.2f} mV differs from the stated "
                      f"{conv['reference_v'] * 1e3:.2f} mV")

    def capacitors(self):
        caps = self.spec["capacitors"]
        self.units = {}
        self.section("2. Capacitors (kit area and growth terms)")
        for corner in self.per_corner():
            unit = unit_cap(caps["unit_um"], passives(corner.name))
            self.units[corner.name] = unit
            self.say(f"{corner.name:<8} unit {unit * 1e15:6.2f} fF   "
                     f"C1 {unit * caps['c1_units'] * 1e15:8.1f} fF   Cf = C2 {unit * 1e15:6.2f} fF")
        self.unit_nom = unit_cap(caps["unit_um"], "nom")

    # --------------------------------------------------------- comparator ---

    def comparator(self):
        """fe_comparator as drawn, with the storage gate and Chp that it reads."""
        self.section("3. Comparator")
        self.say("fe_comparator stores the preamp's offset and the threshold on Chp during the "
                 "reset, so the trip point is the tap difference, and the division sets only "
                 "the referred offset, the drift and the delay.")
        self.preamp()
        self.storage_gate()
        self.comparator_input()
        self.coupling()
        self.stored_offset()
        self.taps()
        self.comparator_current()
        self.comparator_delay()

    def comparator_bias(self):
        """Current into the comparator's ibias and that of one of its bias units."""
        current = self.spec["bias"]["ibias_a"] / drawn.REFERENCE_N * \
            drawn.OUTPUTS["ib_inc"]
        return current, current / drawn.BIAS_FINGERS["nb"]

    def preamp(self):
        """Pair, gain and clamp of the preamp at every corner."""
        pair = drawn_device(drawn.PAIR)
        count, body = drawn.LOAD_RES
        ibias, unit = self.comparator_bias()
        tail = unit * drawn.BIAS_FINGERS["tail"]
        self.clamp_ohm = count // 2 * nominal_ohm(body)
        self.sizes["comparator_pair"] = pair
        self.say(f"pair                         {describe(pair)}, unstored sigma "
                 f"{math.sqrt(2) * pelgrom(pair) * 1e3:.2f} mV")
        self.say(f"tail                         {tail * 1e9:8.1f} nA  "
                 f"({drawn.BIAS_FINGERS['tail']} units of {unit * 1e9:.1f} nA, "
                 f"{ibias * 1e9:.0f} nA from fe_bias)")
        self.say(f"clamp resistor               {self.clamp_ohm / 1e6:8.3f} MOhm a half "
                 f"({count} units of {nominal_ohm(body) / 1e3:.1f} kOhm)")
        self.preamp_gain, self.comparator_gate = {}, {}
        for corner in self.per_corner():
            found = pair_point(pair, corner.name, tail / 2, self.vcm)
            self.preamp_gain[corner.name] = found.gm * self.clamp_ohm
            self.comparator_gate[corner.name] = found.cgg
            self.say(f"{corner.name:<8} gm {found.gm * 1e6:5.2f} uS  gm/ID {found.gm_id:4.1f}  "
                     f"gain gm R {self.preamp_gain[corner.name]:5.2f}  clamp "
                     f"{tail * self.clamp_ohm * 1e3:5.0f} mV")

    def storage_gate(self):
        """Gate-side storage gate whose PMOS junction balances the NMOS junction."""
        nmos = device(self.kinds["release_n"], 0.42, 0.15)
        pmos, net = self.balanced_gate(nmos, 0.0, (1.0,))
        down = self.measure(spice.junction_leakage, nmos, self.hot, self.vcm)
        self.sizes["storage_n"], self.sizes["storage_p"] = nmos, pmos
        self.storage_net = net
        self.prefetch(spice.off_conductance, [(entry, name, self.vcm) for entry in (nmos, pmos)
                                              for name in self.corners])
        self.storage_conductance = {name: self.off_channel(nmos, pmos, name)
                                    for name in self.corners}
        self.say("")
        self.say(f"storage NMOS                 {describe(nmos)}")
        self.say(f"storage PMOS                 {describe(pmos)}")
        self.say(f"junctions at ff_hot          NMOS {down * 1e12:+.3f} pA, PMOS "
                 f"{(net - down) * 1e12:+.3f} pA, net {net * 1e12:+.3f} pA at "
                 f"{self.vcm:g} V (positive discharges the gate)")

    def comparator_input(self):
        """Drawn capacitance of one gate besides Chp: pair, storage gate, wiring."""
        nmos, pmos = self.sizes["storage_n"], self.sizes["storage_p"]
        wiring = self.spec["capacitors"]["comparator_wiring_f"]
        self.comparator_cin = {}
        self.say("")
        self.say("gate capacitance besides Chp (fF): pair, storage gate drains, wiring")
        for corner in self.per_corner():
            items = [(nmos, {"d": self.vcm, "g": 0.0, "s": self.vcm, "b": 0.0}, "d"),
                     (pmos, {"d": self.vcm, "g": corner.vdd, "s": self.vcm, "b": corner.vdd},
                      "d")]
            drains = sum(self.measure(spice.capacitances, corner.name, items, "storage gate",
                                      f"storage_{spice.tag(pmos)}"))
            gate = self.comparator_gate[corner.name]
            self.comparator_cin[corner.name] = gate + drains + wiring
            self.say(f"{corner.name:<8} pair {gate * 1e15:5.2f}  drains {drains * 1e15:5.2f}  "
                     f"wiring {wiring * 1e15:5.1f}  total "
                     f"{self.comparator_cin[corner.name] * 1e15:6.2f}")

    def set_coupling(self, units):
        """Chp of units a side, with its division and gate capacitance at every corner."""
        caps = self.spec["capacitors"]
        top, plate = caps["top_fraction"], caps["comparator_plate_f"]
        self.coupling_units = units
        self.coupling_c, self.gate_c, self.division = {}, {}, {}
        for name in self.corners:
            chp = units * self.units[name]
            self.coupling_c[name] = chp
            self.gate_c[name] = chp * (1 + top) + plate + self.comparator_cin[name]
            self.division[name] = (chp + plate) / self.gate_c[name]

    def hold(self, name="ff_hot"):
        """Common-mode droop of the gates and the drift of the trip point over one
        wake-up at one corner, the drift referred to the OTA output.

        While waiting, each gate-side gate holds half the threshold, shrunk by the
        division, across its off channel, and that current is wholly differential.
        """
        tracking = self.spec["operation"]["tracking_s"]
        held = self.storage_conductance[name] * self.spec["converter"]["threshold_v"] * \
            self.division[name] / 2
        common = -self.storage_net * tracking / self.gate_c[name]
        drift = (self.bounds["droop_differential"] * abs(self.storage_net) + held) * \
            tracking / self.gate_c[name] / self.division[name]
        return common, held, drift

    def coupling(self):
        """Least Chp that keeps the division and the hold drift, in routable counts."""
        bounds = self.bounds
        least, most = bounds["least_division"], bounds["hold_drift_v"]
        division_units = drift_units = None
        for units in range(1, CHP_MOST + 1):
            self.set_coupling(units)
            if division_units is None and min(self.division.values()) >= least:
                division_units = units
            if drift_units is None and abs(self.hold()[2]) <= most:
                drift_units = units
            if division_units and drift_units:
                break
        if division_units is None or drift_units is None:
            self.miss(f"no Chp of up to {CHP_MOST} units a side keeps a division of {least} "
                      f"and a hold drift of {most * 1e3:g} mV")
        units = routable(max(division_units or CHP_MOST, drift_units or CHP_MOST))
        self.set_coupling(units)
        common, held, drift = self.hold()
        tracking = self.spec["operation"]["tracking_s"]
        self.coupling_tau = {name: self.gate_c[name] / self.storage_conductance[name]
                             if self.storage_conductance[name] > 0 else math.inf
                             for name in self.corners}
        caps = self.spec["capacitors"]
        spare = min((self.coupling_c[name] + caps["comparator_plate_f"]) / least -
                    self.gate_c[name] for name in self.corners)
        self.say("")
        self.say(f"{f'Chp for a division of {least:g}':<29}{division_units or '-':>8} units  "
                 f"(with {caps['comparator_plate_f'] * 1e15:.0f} fF from each gate to its own "
                 "bottom plate)")
        self.say(f"Chp for the hold drift       {drift_units or '-':>8} units")
        self.say(f"Chp                          {units:8d} units a side  (least {CHP_LEAST}, "
                 f"in steps of {CHP_STEP})")
        for name in self.corners:
            self.say(f"{name:<8} Chp {self.coupling_c[name] * 1e15:6.1f} fF  gate "
                     f"{self.gate_c[name] * 1e15:6.1f} fF  division {self.division[name]:.4f}  "
                     f"hold time constant {self.coupling_tau[name]:.3g} s")
            if self.division[name] < least:
                self.miss(f"Chp division {self.division[name]:.4f} at {name} is below {least}")
        self.say(f"gate capacitance to spare    {spare * 1e15:+8.1f} fF  (more wiring than this "
                 f"takes the division below {least:g})")
        self.say(f"common-mode droop            {common * 1e3:+8.2f} mV at the gates in "
                 f"{tracking * 1e3:.0f} ms at ff_hot")
        self.say(f"off channel at ff_hot        {self.storage_conductance['ff_hot'] * 1e12:8.4f} "
                 f"pS, {held * 1e15:.2f} fA with the waiting signal across")
        self.say(f"trip-point drift             {drift * 1e3:8.2f} mV at the OTA output  "
                 f"({self.bounds['droop_differential'] * 100:.0f} % of the droop and the off "
                 f"channel, bound {most * 1e3:g} mV)")
        if abs(drift) > most:
            self.miss(f"comparator hold drift {drift * 1e3:.2f} mV exceeds {most * 1e3:g} mV")

    def stored_offset(self):
        """Residual offset sigma after the storage at every corner.

        The preamp's own offset is left over one plus its gain, and the output
        stage's (pair, two PMOS mirrors, NMOS sink) is divided by the gain.
        """
        _, unit = self.comparator_bias()
        tail = unit * drawn.BIAS_FINGERS["tail"]
        stage = unit * drawn.BIAS_FINGERS["s2"]
        pair, load = drawn_device(drawn.PAIR), drawn_device(drawn.LOAD)
        second, mirror, sink = (drawn_device(drawn.SECOND), drawn_device(drawn.SECOND_P),
                                drawn_device(drawn.SECOND_N))
        bound = self.bounds["stored_sigma_v"]
        self.stored_sigma = {}
        self.say("")
        self.say("offset sigma (mV): preamp and output stage unstored, residual at the gates "
                 "and at the OTA output")
        for name in self.corners:
            p = pair_point(pair, name, tail / 2, self.vcm)
            l = point(load, name, tail / 2)
            s = pair_point(second, name, stage / 2, self.vcm)
            m = point(mirror, name, stage / 2)
            k = point(sink, name, stage / 2)
            preamp = math.sqrt(2 * pelgrom(pair) ** 2 + 2 * (l.gm / p.gm * pelgrom(load)) ** 2)
            output = math.sqrt(2 * pelgrom(second) ** 2 +
                               4 * (m.gm / s.gm * pelgrom(mirror)) ** 2 +
                               2 * (k.gm / s.gm * pelgrom(sink)) ** 2)
            gain = self.preamp_gain[name]
            gates = math.hypot(preamp / (1 + gain), output / gain)
            self.stored_sigma[name] = gates / self.division[name]
            self.say(f"{name:<8} preamp {preamp * 1e3:5.2f}  output stage {output * 1e3:5.2f}  "
                     f"gates {gates * 1e3:5.2f}  OTA output {self.stored_sigma[name] * 1e3:5.2f}")
        worst = max(self.stored_sigma, key=self.stored_sigma.get)
        if self.stored_sigma[worst] > bound:
            self.miss(f"stored comparator offset sigma {self.stored_sigma[worst] * 1e3:.2f} mV "
                      f"at the OTA output at {worst} exceeds {bound * 1e3:g} mV: the output "
                      "stage's offset over the preamp gain dominates")

    def taps(self):
        """Trip point of the tap difference, the same at every corner."""
        count, tap = drawn.THRESHOLD
        share = (count - 2 * tap) / count
        target = self.spec["converter"]["threshold_v"]
        tolerance = self.bounds["threshold_tolerance_v"]
        self.trip = {name: share * self.reference for name in self.corners}
        self.say("")
        self.say(f"taps                         {tap} of {count} units from each end, "
                 f"{share:.4f} of the {self.reference * 1e3:.2f} mV at the cell")
        self.say("trip points                  " + "   ".join(
            f"{name} +/-{value * 1e3:5.2f} mV" for name, value in self.trip.items()))
        for name, value in self.trip.items():
            if abs(value - target) > tolerance:
                self.miss(f"trip point {value * 1e3:.2f} mV at {name} is more than "
                          f"{tolerance * 1e3:g} mV from {target * 1e3:g} mV")

    def comparator_sizes(self):
        return {"comparator": {"input_pair": self.sizes["comparator_pair"],
                               "storage_n": self.sizes["storage_n"],
                               "storage_p": self.sizes["storage_p"],
                               "coupling_units": self.coupling_units}}

    def comparator_current(self):
        """Current of one comparator with its bias in each state, from its schematic."""
        subcircuit = fe_comparator(self.comparator_sizes(), route=False).spice
        ibias, _ = self.comparator_bias()
        step = self.spec["converter"]["threshold_v"] + self.spec["timing"]["overdrive_v"]
        source = self.spec["operation"]["source_ohm"]
        calls = [(subcircuit, name, ibias, self.vcm, self.applied, source, step)
                 for name in self.corners]
        self.prefetch(spice.comparator_current, calls)
        bound = self.spec["bias"]["comparator_a"]
        self.comparator_amps = {}
        self.say("")
        self.say(f"current with its bias (ngspice on the schematic, ideal {ibias * 1e9:.0f} nA "
                 f"into ibias, {step * 1e3:.0f} mV to trip)")
        for call in calls:
            name = call[1]
            found = self.measure(spice.comparator_current, *call)
            self.comparator_amps[name] = found
            self.say(f"{name:<8} " + "  ".join(f"{state} {value * 1e9:6.0f} nA"
                                               for state, value in found.items()))
            for state, value in found.items():
                if value > bound:
                    self.miss(f"one comparator draws {value * 1e9:.0f} nA {state} at {name}, "
                              f"above {bound * 1e9:.0f} nA")

    def comparator_delay(self):
        timing = self.spec["timing"]
        comparator = timing["drawn_comparator_s"]
        self.loop_delay = comparator + timing["phase_s"] + timing["nonoverlap_s"]
        self.say("")
        self.say(f"comparator delay             {comparator * 1e9:8.1f} ns  (slowest corner, "
                 f"bound {timing['comparator_s'] * 1e9:.0f} ns)")
        self.say(f"loop delay                   {self.loop_delay * 1e9:8.1f} ns  (with the "
                 f"phase generator and gap, bound {timing['loop_delay_max_s'] * 1e9:.0f} ns)")
        if comparator > timing["comparator_s"]:
            self.miss(f"comparator delay {comparator * 1e9:.0f} ns exceeds "
                      f"{timing['comparator_s'] * 1e9:.0f} ns")
        if self.loop_delay > timing["loop_delay_max_s"]:
            self.miss(f"loop delay {self.loop_delay * 1e9:.0f} ns exceeds "
                      f"{timing['loop_delay_max_s'] * 1e9:.0f} ns")

    # ------------------------------------------------------------- OTA core ---

    def comparator_load(self, corner):
        """Load of one comparator on one OTA output: Chp in series with the rest of
        its gate, and the bottom plate of Chp, which faces the OTA."""
        caps = self.spec["capacitors"]
        chp = self.coupling_c[corner] + caps["comparator_plate_f"]
        rest = self.gate_c[corner] - chp
        return chp * rest / (chp + rest) + caps["bottom_fraction"] * self.coupling_c[corner]

    def ota_load(self, corner, own=None):
        """Capacitance at each OTA output besides the feedback network.

        own is that of the OTA's drawn devices on the output; without it the
        sized core and release gates are taken.
        """
        caps = self.spec["capacitors"]
        own = self.own_output[corner] if own is None else own
        count = self.spec["comparator"]["count"]
        return own + caps["output_wiring_f"] + count * self.comparator_load(corner)

    def feedback(self, corner, pair, own=None, load=None):
        caps = self.spec["capacitors"]
        unit = self.units[corner]
        c1, cf, c2 = unit * caps["c1_units"], unit * caps["cf_units"], unit * caps["c2_units"]
        top = caps["top_fraction"] * (c1 + cf + c2)
        beta = cf / (cf + c1 + c2 + pair.cgg + top)
        load = (self.ota_load(corner, own) if load is None else load) + (1 - beta) * cf
        return beta, load, load / (beta * pair.gm)

    def drain_caps(self, entries, levels, label):
        """Drain capacitance of each entry at each corner, from one AC run a corner.

        levels(entry, name) gives the DC levels of the entry's terminals.
        """
        found = {}
        for corner in self.per_corner():
            items = [(entry, levels(entry, corner.name), "d") for entry in entries]
            values = self.measure(spice.capacitances, corner.name, items,
                                  f"{label} drain capacitance", label)
            for entry, value in zip(entries, values):
                found[(entry["l"], total_width(entry), corner.name)] = value
        return found

    def ota(self):
        """Input pair, cascodes, loads and tail from settling, headroom and gain.

        Settling counts the drain capacitance of the cascodes on the output, so
        wide PMOS, which gain headroom in weak inversion, pay for it in speed.
        """
        bias, bounds = self.spec["bias"], self.bounds
        main = bias["ota_tail_a"] / 2
        aux = bias["aux_tail_a"] / 2
        branch = main + aux
        vcm = self.vcm
        headroom = bounds["headroom_v"]
        # a dB above the bound leaves room for the auxiliary pair on the drains
        target = 10 ** ((bounds["ota_gain_db"] + 1) / 20)

        pairs = [device(self.kinds["input_pair"], total, l)
                 for l in (0.5, 1.0) for total in (16, 24, 32, 48, 64)]
        ncascodes = [device(self.kinds["n_cascode"], total, l)
                     for l in (0.35, 0.5, 1.0) for total in (8, 16, 32, 64)]
        pmos = [device(self.kinds["p_load"], total, l)
                for l in (0.5, 1.0, 2.0, 4.0) for total in (16, 32, 64, 128, 256)]
        tails = [device(self.kinds["tail"], total, l)
                 for l in (1.0, 2.0, 4.0) for total in (16, 32, 64, 128)]

        # PMOS whose current density lies within the tables at every corner
        loads, cascodes, inside = {}, {}, []
        for entry in pmos:
            try:
                for name, corner in self.corners.items():
                    key = (entry["l"], total_width(entry), name)
                    body = min((corner.vdd - vcm) / 2, 0.6)
                    loads[key] = point(entry, name, branch)
                    cascodes[key] = point(entry, name, branch, body)
            except SizingError:
                continue
            inside.append(entry)
        pmos = inside
        tail_points = {(entry["l"], total_width(entry), name):
                       point(entry, name, bias["ota_tail_a"]) for entry in tails
                       for name in self.corners}

        # drain capacitance of the cascodes near their drawn levels
        def p_levels(entry, name):
            vdd = self.corners[name].vdd
            source = vdd - (vdd - vcm) / 2
            gate = source - cascodes[(entry["l"], total_width(entry), name)].vgs
            return {"d": vcm, "g": gate, "s": source, "b": vdd}

        n_source = vcm - 0.25

        def n_levels(entry, name):
            gate = n_source + point(entry, name, branch, n_source).vgs
            return {"d": vcm, "g": gate, "s": n_source, "b": 0.0}

        p_caps = self.drain_caps(pmos, p_levels, "p_cascodes")
        n_caps = self.drain_caps(ncascodes, n_levels, "n_cascodes")

        points = {id(pair): {name: pair_point(pair, name, main, vcm) for name in self.corners}
                  for pair in pairs}
        best = None
        for pair in pairs:
            pair_points = points[id(pair)]
            sources = {name: vcm - pair_points[name].vgs for name in self.corners}
            for ncas in ncascodes:
                ncas_points = {}
                for name in self.corners:
                    drain = sources[name] + pair_points[name].vdsat + headroom
                    ncas_points[name] = point(ncas, name, branch, drain)
                for load, cascode in itertools.product(pmos, pmos):
                    load_points = {name: loads[(load["l"], total_width(load), name)]
                                   for name in self.corners}
                    cascode_points = {name: cascodes[(cascode["l"], total_width(cascode), name)]
                                      for name in self.corners}
                    gains = {}
                    for name in self.corners:
                        p, n = pair_points[name], ncas_points[name]
                        conductance = p.gds / n.gm_gds + \
                            load_points[name].gds / cascode_points[name].gm_gds
                        gains[name] = p.gm / conductance
                    if min(gains.values()) < target:
                        continue
                    taus = {}
                    for name in self.corners:
                        own = p_caps[(cascode["l"], total_width(cascode), name)] + \
                            n_caps[(ncas["l"], total_width(ncas), name)]
                        taus[name] = self.feedback(name, pair_points[name], own)[2]
                    slowest = max(taus.values())
                    fast = slowest <= bounds["settle_tau_s"]
                    for tail in tails:
                        margins = []
                        for name, corner in self.corners.items():
                            t = tail_points[(tail["l"], total_width(tail), name)]
                            n_slack = (vcm - sources[name]) - pair_points[name].vdsat - \
                                ncas_points[name].vdsat - 2 * headroom
                            p_slack = (corner.vdd - vcm) - load_points[name].vdsat - \
                                cascode_points[name].vdsat - 2 * headroom
                            t_slack = sources[name] - t.vdsat - headroom
                            margins += [n_slack / 2, p_slack / 2, t_slack]
                        area = sum(total_width(entry) * entry["l"] * count for entry, count in
                                   ((pair, 2), (ncas, 2), (load, 2), (cascode, 2), (tail, 1)))
                        least = min(margins)
                        # Headroom first, with a reserve for the leakage shift of the
                        # summing nodes, then settling. Time constants within a tenth of
                        # the bound count as equal, so that the larger margin and then
                        # the smaller area decide between them.
                        steps = math.ceil(slowest / bounds["settle_tau_s"] * 10)
                        score = (least >= SHIFT_RESERVE, fast, 0 if fast else -steps,
                                 round(least, 3), -area)
                        if best is None or score > best[0]:
                            best = (score, pair, ncas, load, cascode, tail, gains, taus)
        if best is None:
            raise SizingError("no OTA candidate reaches the gain bound")
        _, pair, ncas, load, cascode, tail, gains, taus = best
        cascode = dict(cascode, device=self.kinds["p_cascode"])
        self.sizes.update(input_pair=pair, n_cascode=ncas, p_load=load, p_cascode=cascode,
                          tail=tail)
        self.own_output = {name: p_caps[(cascode["l"], total_width(cascode), name)] +
                           n_caps[(ncas["l"], total_width(ncas), name)]
                           for name in self.corners}
        self.core_output = dict(self.own_output)
        self.gains = gains
        self.taus = taus

    def ota_points(self, name, pair=None, shift=0.0):
        """Operating points of the stack at one corner, with the cascode split evenly."""
        bias, headroom = self.spec["bias"], self.bounds["headroom_v"]
        corner = self.corners[name]
        main = bias["ota_tail_a"] / 2
        branch = main + bias["aux_tail_a"] / 2
        vcm = self.vcm
        pair = pair or self.sizes["input_pair"]
        gate = vcm + shift
        found = {"input_pair": pair_point(pair, name, main, gate)}
        source = gate - found["input_pair"].vgs
        drain = source + found["input_pair"].vdsat + headroom
        found["n_cascode"] = point(self.sizes["n_cascode"], name, branch, drain)
        found["p_load"] = point(self.sizes["p_load"], name, branch)
        found["p_cascode"] = point(self.sizes["p_cascode"], name, branch,
                                   min((corner.vdd - vcm) / 2, 0.6))
        found["tail"] = point(self.sizes["tail"], name, bias["ota_tail_a"])

        n_slack = (vcm - source) - found["input_pair"].vdsat - found["n_cascode"].vdsat - \
            2 * headroom
        p_slack = (corner.vdd - vcm) - found["p_load"].vdsat - found["p_cascode"].vdsat - \
            2 * headroom
        vds = {"tail": source,
               "input_pair": found["input_pair"].vdsat + headroom + n_slack / 2,
               "n_cascode": found["n_cascode"].vdsat + headroom + n_slack / 2,
               "p_cascode": found["p_cascode"].vdsat + headroom + p_slack / 2,
               "p_load": found["p_load"].vdsat + headroom + p_slack / 2}
        return found, vds, source

    def gain(self, found, aux=None):
        p, n = found["input_pair"], found["n_cascode"]
        drain = p.gds + (aux.gds if aux else 0.0)
        conductance = drain / n.gm_gds + found["p_load"].gds / found["p_cascode"].gm_gds
        return p.gm / conductance

    # ------------------------------------------------------------ aux pair ---

    def aux_pair(self, offset_3sigma):
        """Auxiliary pair and tail of the least gm ratio that keep gain and headroom.

        Every error held on the auxiliary gates (droop, frozen noise, injection)
        reaches the summing nodes times gm_aux / gm_main, so the pair is the
        weakest that still reaches the auxiliary gain at the null with 3 dB to spare.
        """
        bias, bounds = self.spec["bias"], self.bounds
        aux = bias["aux_tail_a"] / 2
        target = 10 ** ((bounds["aux_gain_db"] + 3) / 20)
        tails = [device(self.kinds["tail"], total, l)
                 for l in (1.0, 2.0, 4.0) for total in (4, 8, 16, 32)]
        stacks = {name: self.ota_points(name) for name in self.corners}
        best = None
        for l, total in itertools.product((0.5, 1.0, 2.0, 4.0), (1.0, 2.0, 4.0, 8.0, 16.0)):
            entry = device(self.kinds["aux_pair"], total, l)
            worst, swing, ratio = math.inf, 0.0, 0.0
            for name, (found, vds, source) in stacks.items():
                try:
                    own = pair_point(entry, name, aux, self.vcm)
                except SizingError:
                    worst = -math.inf
                    break
                share = found["input_pair"].gm * offset_3sigma / bias["aux_tail_a"]
                if share >= 0.5:
                    worst = -math.inf
                    break
                path = own.gm / found["input_pair"].gm * self.gain(found, own) * (1 - share ** 2)
                worst = min(worst, path / target)
                swing = max(swing, 2 / own.gm_id * math.atanh(share))
                ratio = max(ratio, own.gm / found["input_pair"].gm)
            if worst < 1:
                continue
            self.sizes["aux_pair"] = entry
            pair_margin = min(self.aux_pair_margin(name, swing / 2) for name in self.corners)
            for tail in tails:
                margin = min(pair_margin, *(self.aux_tail_margin(name, tail, swing / 2)
                                            for name in self.corners))
                area = total * l + total_width(tail) * tail["l"]
                score = (margin >= 0, -round(ratio, 3) if margin >= 0 else margin, -area)
                if best is None or score > best[0]:
                    best = (score, entry, tail)
        if best is None:
            raise SizingError("no auxiliary pair reaches the auxiliary gain bound")
        self.sizes["aux_pair"], self.sizes["aux_tail"] = best[1], best[2]

    def aux_pair_margin(self, name, swing):
        """Headroom of the auxiliary pair with its gate raised by swing."""
        found, vds, source = self.ota_points(name)
        own = pair_point(self.sizes["aux_pair"], name, self.spec["bias"]["aux_tail_a"] / 2,
                         self.vcm + swing)
        drain = source + vds["input_pair"]
        return drain - (self.vcm + swing - own.vgs) - own.vdsat - self.bounds["headroom_v"]

    def aux_tail_margin(self, name, entry, swing=0.0):
        own = pair_point(self.sizes["aux_pair"], name, self.spec["bias"]["aux_tail_a"] / 2,
                         self.vcm - swing)
        source = self.vcm - swing - own.vgs
        found = point(entry, name, self.spec["bias"]["aux_tail_a"])
        return source - found.vdsat - self.bounds["headroom_v"]

    # ------------------------------------------------------ release switches ---

    def release(self):
        """Release gate and storage capacitor of the least storage whose nulling loop
        is damped, or settles within rst where none is.

        The PMOS width sets the net junction leakage of the gate and its length
        the off channel through which the held gate follows the OTA output, both
        set the storage, and the storage sets the on-resistance that keeps the
        nulling loop damped, so every size is carried through the whole chain.
        """
        nmos = device(self.kinds["release_n"], 0.42, 0.15)
        candidates = list(self.gate_candidates(nmos, 0.0, (0.35, 0.5, 1.0, 2.0)))
        self.prefetch(spice.transmission_gate_resistance,
                      [(nmos, pmos, self.cold, self.vcm) for pmos, _ in candidates])
        best = None
        for pmos, net in candidates:
            conductance = self.off_channel(nmos, pmos)
            storage = self.storage(net, conductance)
            limit = self.release_limit(storage)
            resistance = self.measure(spice.transmission_gate_resistance, nmos, pmos,
                                      self.cold, self.vcm)
            met = resistance <= limit
            settles = max(self.nulling_tau(name, resistance, storage)
                          for name in self.corners) <= self.bounds["release_tau_s"]
            # a loop that is not damped still settles within rst, so the least
            # storage decides among the gates that settle
            score = (met, settles, -storage)
            if best is None or score > best[0]:
                best = (score, pmos, net, conductance, storage, resistance, limit)
        _, pmos, net, conductance, storage, resistance, limit = best
        if resistance > limit:
            self.miss(f"the release gate has {resistance / 1e3:.1f} kOhm at ss_cold, above the "
                      f"{limit / 1e3:.1f} kOhm that keeps the nulling loop damped: the PMOS "
                      f"length that the hold time needs ({pmos['l']:g} um) and the width that "
                      "balances the NMOS junction set it, and a wider PMOS leaks more, which "
                      "raises the storage and lowers the limit again; the loop still settles "
                      "within rst (nulling loop time constants below)")
        self.storage(net, conductance)
        self.sizes["release_n"], self.sizes["release_p"] = nmos, pmos
        self.release_resistance = resistance
        self.release_conductance = conductance
        self.storage_units = storage
        self.storage_leakage = net
        tracking = self.spec["operation"]["tracking_s"]
        capacitance = storage * self.units["ff_hot"]
        self.figures["aux_droop_v"] = abs(net) * tracking / capacitance
        self.figures["aux_follow_v"] = self.spec["converter"]["threshold_v"] * conductance * \
            tracking / capacitance

        # the release gates join the cascodes on the output
        for corner in self.per_corner():
            items = [(nmos, {"d": self.vcm, "g": 0.0, "s": self.vcm, "b": 0.0}, "d"),
                     (pmos, {"d": self.vcm, "g": corner.vdd, "s": self.vcm, "b": corner.vdd},
                      "d")]
            found = self.measure(spice.capacitances, corner.name, items, "release gate",
                                 f"release_{spice.tag(pmos)}")
            self.own_output[corner.name] = self.core_output[corner.name] + sum(found)
        return net

    def off_channel(self, nmos, pmos, name="ff_hot"):
        """Channel conductance of an off gate at one corner, both devices."""
        return sum(self.measure(spice.off_conductance, entry, name, self.vcm)
                   for entry in (nmos, pmos))

    def gate_candidates(self, nmos, extra, lengths=(0.35,)):
        """PMOS sizes of a gate with the net leakage of the node at ff_hot.

        extra is leakage of other devices on the node (A, positive discharges).
        Each PMOS is one finger, so that its whole drain strip faces the node.
        """
        candidates = [{"device": self.kinds["release_p"], "w": total, "l": length,
                       "fingers": 1}
                      for length, total in itertools.product(
                          lengths, (0.42, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 10.0, 12.0,
                                    14.0, 16.0, 20.0, 24.0))]
        self.prefetch(spice.junction_leakage, [(entry, self.hot, self.vcm)
                                               for entry in [nmos] + candidates])
        self.prefetch(spice.off_conductance, [(entry, self.hot.name, self.vcm)
                                              for entry in [nmos] + candidates])
        down = self.measure(spice.junction_leakage, nmos, self.hot, self.vcm) + extra
        for pmos in candidates:
            yield pmos, down + self.measure(spice.junction_leakage, pmos, self.hot, self.vcm)

    def balanced_gate(self, nmos, extra, lengths=(0.35,), conductance=math.inf):
        """The gate whose PMOS leaves the least net leakage on its node, among
        those whose off channel stays below conductance at ff_hot."""
        found = [(pmos, net) for pmos, net in self.gate_candidates(nmos, extra, lengths)
                 if self.off_channel(nmos, pmos) <= conductance]
        if not found:
            raise SizingError(f"no gate beside {describe(nmos)} has an off channel below "
                              f"{conductance:.3g} S at ff_hot")
        return min(found, key=lambda item: abs(item[1]))

    def switch_leakage(self, nmos, pmos, level=None):
        """Net current out of a node through one off gate at ff_hot (A)."""
        level = self.vcm if level is None else level
        down = self.measure(spice.junction_leakage, nmos, self.hot, level)
        up = self.measure(spice.junction_leakage, pmos, self.hot, level)
        return down + up

    def storage(self, net, conductance):
        """Storage units from droop, frozen noise and the common-mode shift.

        The droop counts the differential share of the net junction leakage and
        the current of the off channel with the OTA output held at a threshold,
        which is wholly differential.
        """
        bounds, tracking = self.bounds, self.spec["operation"]["tracking_s"]
        ratio = self.aux_ratio()
        temperature = self.hot.temp + 273.15
        held = self.spec["converter"]["threshold_v"] * conductance
        droop = (bounds["droop_differential"] * abs(net) + held) * tracking * ratio / \
            bounds["droop_v"]
        noise = 2 * BOLTZMANN * temperature * (3 * ratio / bounds["null_noise_v"]) ** 2
        margin = min(self.aux_tail_margin(name, self.sizes["aux_tail"])
                     for name in self.corners)
        common = abs(net) * tracking / max(margin, 1e-3)
        edges = self.spec["capacitors"]["release_edge_c"] * ratio / bounds["injection_v"]
        self.storage_needs = {"droop": droop, "noise": noise, "common mode": common,
                              "release edges": edges}
        return max(1, math.ceil(max(self.storage_needs.values()) / self.units["ff_hot"]))

    def aux_ratio(self):
        """gm_aux / gm_main at the corner where it is largest."""
        worst = 0.0
        for name in self.corners:
            found, _, _ = self.ota_points(name)
            own = pair_point(self.sizes["aux_pair"], name, self.spec["bias"]["aux_tail_a"] / 2,
                             self.vcm)
            worst = max(worst, own.gm / found["input_pair"].gm)
        return worst

    def release_limit(self, units):
        """On-resistance that keeps the nulling loop damped (zeta 0.7) during rst."""
        worst = math.inf
        for name in self.corners:
            own = pair_point(self.sizes["aux_pair"], name, self.spec["bias"]["aux_tail_a"] / 2,
                             self.vcm)
            load = self.rst_load(name)
            tau = load / (2 * own.gm)
            worst = min(worst, tau / (units * self.units[name]))
        return worst

    def nulling_tau(self, name, resistance, units):
        """Time constant of the nulling loop during rst at one corner."""
        own = pair_point(self.sizes["aux_pair"], name, self.spec["bias"]["aux_tail_a"] / 2,
                         self.vcm)
        return self.rst_load(name) / own.gm + resistance * units * self.units[name]

    def rst_load(self, name):
        unit = self.units[name]
        return self.spec["capacitors"]["cf_units"] * unit + self.ota_load(name)

    # ------------------------------------------------------ pseudo-resistors ---

    def pseudo(self, minimum_s, capacitance, label, shunt=None):
        """NMOS pairs of the smallest gate area whose R times C meets its bound.

        R is the small-signal resistance at no voltage across and at 50 mV
        across, whichever is lower, at every corner, in parallel with the shunt
        conductance of each corner (S) where another device bridges the pairs.
        """
        shunt = shunt or {name: 0.0 for name in self.corners}
        kind = self.kinds["pseudo_resistor"]
        best = None
        for l, stack in itertools.product((1.0, 2.0, 4.0), (1, 2, 3, 4)):
            entry = device(kind, 0.42, l)
            products = {}
            for corner in self.per_corner():
                resistance = min(self.measure(spice.pseudo_incremental, entry, stack, corner, self.vcm, across)
                                 for across in (0.0, 0.05))
                products[corner.name] = capacitance[corner.name] / \
                    (1 / resistance + shunt[corner.name])
            met = min(products.values()) >= minimum_s
            area = 2 * stack * 0.42 * l
            score = (met, -area if met else min(products.values()))
            if best is None or score > best[0]:
                best = (score, dict(entry, stack=stack), products)
            if met:
                break
        _, entry, products = best
        if min(products.values()) < minimum_s:
            self.miss(f"{label}: no stack tried reaches {minimum_s * 1e3:.0f} ms")
        return entry, products

    # ------------------------------------------------------------- figures ---

    def run(self, montecarlo=True):
        self.scaling()
        self.capacitors()
        self.comparator()

        # Chp loads the OTA, so the core follows the comparator
        self.ota()
        self.aux_pair(3 * self.pelgrom_offset())
        self.release()

        self.report_ota()
        self.report_aux(montecarlo)
        self.report_release()
        self.report_pseudo()
        self.report_shifts()
        self.report_headroom()
        self.report_timing()
        self.report_window()
        self.report_current()
        self.report_fault()
        return self

    def pelgrom_offset(self):
        pair, load = self.sizes["input_pair"], self.sizes["p_load"]
        n, p = pelgrom(pair), pelgrom(load)
        found, _, _ = self.ota_points("tt")
        ratio = found["p_load"].gm / found["input_pair"].gm
        return math.sqrt(2 * n ** 2 + 2 * (p * ratio) ** 2)


def routable(units):
    """Chp count a side that cap_array can draw and the router can reach."""
    return max(CHP_LEAST, math.ceil(units / CHP_STEP) * CHP_STEP)


def describe(entry):
    extra = f" x {entry['stack']} pairs" if "stack" in entry else ""
    return (f"{entry['device']} W {total_width(entry):g} um ({entry['fingers']} x "
            f"{entry['w']:g}) L {entry['l']:g} um{extra}")


# ----------------------------------------------------------------- report ---

REASONS = {
    "tail":       "the input pair's VGS is largest at ss_cold and leaves the tail only what "
                  "the common mode does not take",
    "input pair": "the pair and its cascode share the pair's own VGS, which is least at ff_hot",
    "n cascode":  "it shares the pair's VGS with the input pair",
    "p cascode":  "the PMOS side has only VDD minus the common mode, least at 1.14 V",
    "p load":     "it shares that span with the PMOS cascode",
    "aux pair":   "its drain is the main pair's drain while its gate moves with the null",
    "aux tail":   "the auxiliary gates sit below the common mode by half the null swing",
}


class Report(Design):
    def report_ota(self):
        self.section("4. OTA core")
        self.say("The input pair, cascodes, loads and tail are the set with the largest least "
                 "headroom among those that reach 1 dB above the gain bound and meet the "
                 "settling bound, or settle fastest where none does, from the tables with "
                 "body effect.")
        for role in ("input_pair", "n_cascode", "p_cascode", "p_load", "tail"):
            self.say(f"{role:<12} {describe(self.sizes[role])}")
        self.say("")
        self.gain_table = {}
        for name in self.corners:
            found, _, _ = self.ota_points(name)
            aux = pair_point(self.sizes["aux_pair"], name, self.spec["bias"]["aux_tail_a"] / 2,
                             self.vcm) if "aux_pair" in self.sizes else None
            beta, load, tau = self.feedback(name, found["input_pair"])
            gain = self.gain(found, aux)
            self.gain_table[name] = gain
            self.taus[name] = tau
            pair = found["input_pair"]
            self.say(f"{name:<8} gm {pair.gm * 1e6:5.1f} uS  gm/ID {pair.gm_id:4.1f}  "
                     f"VGS {pair.vgs:5.3f} V  beta {beta:6.4f}  load {load * 1e15:5.1f} fF  "
                     f"tau {tau * 1e9:5.1f} ns  gain {20 * math.log10(gain):5.1f} dB")
        self.say("")
        self.say("load of each output (fF): drawn devices (cascodes, release gates), wiring, "
                 f"{self.spec['comparator']['count']} comparators, and Cf in series with the "
                 "summing node")
        for name in self.corners:
            beta, load, _ = self.feedback(name, self.ota_points(name)[0]["input_pair"])
            comparators = self.spec["comparator"]["count"] * self.comparator_load(name)
            self.say(f"{name:<8} devices {self.own_output[name] * 1e15:6.1f}  wiring "
                     f"{self.spec['capacitors']['output_wiring_f'] * 1e15:6.1f}  comparators "
                     f"{comparators * 1e15:6.1f}  feedback "
                     f"{(load - self.ota_load(name)) * 1e15:6.1f}")
        for name in self.corners:
            gain, tau = self.gain_table[name], self.taus[name]
            if 20 * math.log10(gain) < self.bounds["ota_gain_db"]:
                self.miss(f"OTA gain {20 * math.log10(gain):.1f} dB at {name} is below "
                          f"{self.bounds['ota_gain_db']:g} dB")
            if tau > self.bounds["settle_tau_s"]:
                self.miss(f"settling time constant {tau * 1e9:.0f} ns at {name} exceeds "
                          f"{self.bounds['settle_tau_s'] * 1e9:.0f} ns: the pair's gm is "
                          "bound by the tail current of the budget and weak inversion, and "
                          "the comparators' Chp and the wiring load the output")

    def report_aux(self, montecarlo):
        bias, bounds = self.spec["bias"], self.bounds
        main = bias["ota_tail_a"] / 2
        self.section("5. Auxiliary nulling pair and offset")
        for role in ("aux_pair", "aux_tail"):
            self.say(f"{role:<12} {describe(self.sizes[role])}")
        if montecarlo:
            spread = spice.offset_montecarlo(self.sizes["input_pair"], self.sizes["p_load"],
                                             main, "tt", SAMPLES, SEED, self.vcm)
            sigma, mean, source = spread.sigma, spread.mean, f"{SAMPLES}-sample ngspice run"
        else:
            sigma, mean, source = self.pelgrom_offset(), 0.0, "kit VT mismatch, by Pelgrom"
        offset = abs(mean) + 3 * sigma
        self.figures["offset_sigma_v"] = sigma
        self.say(f"main offset                  mean {mean * 1e3:+.2f} mV, sigma "
                 f"{sigma * 1e3:.2f} mV, 3 sigma {offset * 1e3:.2f} mV ({source}, seed {SEED})")
        self.say(f"Pelgrom estimate             sigma {self.pelgrom_offset() * 1e3:.2f} mV")
        worst_residue, widest = 0.0, 0.0
        for name in self.corners:
            found, _, _ = self.ota_points(name)
            own = pair_point(self.sizes["aux_pair"], name, bias["aux_tail_a"] / 2, self.vcm)
            share = found["input_pair"].gm * offset / bias["aux_tail_a"]
            path = own.gm / found["input_pair"].gm * self.gain(found, own)
            nulled = path * max(1 - share ** 2, 0.0)
            swing = 2 / own.gm_id * math.atanh(min(share, 0.999))
            widest = max(widest, swing)
            residue = offset / (1 + nulled)
            worst_residue = max(worst_residue, residue)
            self.say(f"{name:<8} gm_aux {own.gm * 1e6:5.2f} uS  gm/ID {own.gm_id:4.1f}  "
                     f"path gain {20 * math.log10(path):5.1f} dB, {20 * math.log10(nulled):5.1f}"
                     f" dB at the null  aux input {swing * 1e3:5.1f} mV  residue "
                     f"{residue * 1e6:6.1f} uV")
            if 20 * math.log10(nulled) < bounds["aux_gain_db"]:
                self.miss(f"auxiliary path gain {20 * math.log10(nulled):.1f} dB at the null "
                          f"at {name} is below {bounds['aux_gain_db']:g} dB")
            if share >= 0.7:
                self.miss(f"the null at {name} takes {share * 100:.0f} % of the auxiliary tail")
        self.figures["null_swing_v"] = widest
        self.figures["residue_v"] = worst_residue
        if worst_residue > bounds["null_residue_v"]:
            self.miss(f"nulled residue {worst_residue * 1e3:.3f} mV exceeds "
                      f"{bounds['null_residue_v'] * 1e3:.1f} mV")
        self.ota_check(montecarlo)

    def ota_check(self, montecarlo):
        """Transistor-level gains with ideal biases, against the table figures."""
        if not montecarlo:
            return
        sizes = self.ota_sizes()
        self.say("")
        self.say("ngspice with ideal cascode biases and common-mode servo:")
        for corner in self.per_corner():
            result = spice.telescopic_ota(sizes, corner)
            table = 20 * math.log10(self.gain_table[corner.name])
            least = min(entry["vds"] - entry["vdsat_gm_id"]
                        for entry in result["devices"].values())
            self.say(f"{corner.name:<8} gain {result['main_gain_db']:5.1f} dB (tables "
                     f"{table:5.1f})  aux gain {result['aux_gain_db']:5.1f} dB  least VDS - "
                     f"2/(gm/ID) {least:+.3f} V")
        nulled = spice.nulled_residue(sizes, "tt", SAMPLES, SEED)
        residue = abs(nulled["residue"].mean) + 3 * nulled["residue"].sigma
        self.say(f"nulled residue, {SAMPLES} samples at tt: mean "
                 f"{nulled['residue'].mean * 1e6:+.1f} uV, sigma "
                 f"{nulled['residue'].sigma * 1e6:.1f} uV, 3 sigma {residue * 1e6:.1f} uV "
                 f"(offset sigma {nulled['offset'].sigma * 1e3:.2f} mV)")

    def ota_sizes(self):
        bias = self.spec["bias"]
        sizes = {role: dict(self.sizes[role]) for role in
                 ("input_pair", "aux_pair", "n_cascode", "p_cascode", "p_load", "tail",
                  "aux_tail")}
        sizes.update(main_tail_a=bias["ota_tail_a"], aux_tail_a=bias["aux_tail_a"],
                     vcm_v=self.vcm)
        return sizes

    def report_release(self):
        bounds = self.bounds
        storage = self.storage_units * self.units["ff_hot"]
        ratio = self.aux_ratio()
        self.section("6. Release gates and storage capacitors")
        self.say(f"release NMOS                 {describe(self.sizes['release_n'])}")
        self.say(f"release PMOS                 {describe(self.sizes['release_p'])}")
        self.say(f"on-resistance at ss_cold     {self.release_resistance / 1e3:8.1f} kOhm "
                 f"(limit {self.release_limit(self.storage_units) / 1e3:.1f} kOhm for a "
                 "damped nulling loop)")
        for need, value in self.storage_needs.items():
            self.say(f"storage for {need:<17}{value * 1e15:8.1f} fF")
        self.say(f"(the release edges put {self.spec['capacitors']['release_edge_c'] * 1e15:.2f} "
                 "fC more on one auxiliary gate than on the other)")
        self.say(f"storage                      {self.storage_units:8d} units, "
                 f"{storage * 1e15:.1f} fF at ff_hot")
        self.say(f"gate leakage at ff_hot       {self.storage_leakage * 1e12:+8.3f} pA "
                 "(positive discharges the node)")
        droop = (bounds["droop_differential"] * self.figures["aux_droop_v"] +
                 self.figures["aux_follow_v"]) * ratio
        noise = 3 * math.sqrt(2 * BOLTZMANN * (self.hot.temp + 273.15) / storage) * ratio
        injection = self.injection(storage) * ratio
        hold = storage / self.release_conductance
        self.say(f"off channel at ff_hot        {self.release_conductance * 1e12:8.4f} pS, "
                 f"hold time constant {hold:.3g} s")
        self.say(f"droop at the summing nodes   {droop * 1e6:8.1f} uV in "
                 f"{self.spec['operation']['tracking_s'] * 1e3:.0f} ms (common mode "
                 f"{self.figures['aux_droop_v'] * 1e3:.2f} mV at the gates, and "
                 f"{self.figures['aux_follow_v'] * 1e3:.3f} mV toward an output held at "
                 f"{self.spec['converter']['threshold_v'] * 1e3:.0f} mV)")
        self.say(f"frozen noise, 3 sigma        {noise * 1e6:8.1f} uV at the summing nodes")
        self.say(f"release injection            {injection * 1e6:8.1f} uV at the summing nodes")
        self.figures["held_v"] = droop + noise + injection
        reasons = {"droop": "the gate's net leakage is not cancelled or its off channel "
                            "conducts",
                   "frozen noise": "the storage is too small for gm_aux / gm_main",
                   "release injection": "the PMOS wide enough to cancel the NMOS junction "
                                        "leakage carries that much channel charge, and every "
                                        "held error reaches the summing nodes times "
                                        f"gm_aux / gm_main ({ratio:.2f}); dummy half-size "
                                        "switches or a weaker auxiliary pair would reduce it"}
        for label, value, bound in (("droop", droop, bounds["droop_v"]),
                                    ("frozen noise", noise, bounds["null_noise_v"]),
                                    ("release injection", injection, bounds["injection_v"])):
            if value > bound:
                self.miss(f"{label} {value * 1e6:.0f} uV exceeds {bound * 1e6:.0f} uV: "
                          f"{reasons[label]}")
        for name in self.corners:
            tau = self.nulling_tau(name, self.release_resistance, self.storage_units)
            settle = tau * math.log(max(self.figures["offset_sigma_v"] * 3 /
                                        (0.1 * self.bounds["null_residue_v"]), 1.0))
            self.say(f"{name:<8} nulling loop tau {tau * 1e9:6.1f} ns, to a tenth of the "
                     f"residue bound in {settle * 1e6:5.2f} us")
            if tau > bounds["release_tau_s"]:
                self.miss(f"nulling loop time constant {tau * 1e9:.0f} ns at {name} exceeds "
                          f"{bounds['release_tau_s'] * 1e9:.0f} ns")

    def injection(self, storage):
        """Differential charge of the release gates on one storage capacitor (V).

        Half the channel charge of each device at a 0.3 V overdrive goes to the
        storage side, NMOS and PMOS charges cancel in common mode, and the share
        taken as differential is the same as for the droop.
        """
        total = 0.0
        for role in ("release_n", "release_p"):
            entry = self.sizes[role]
            total += OXIDE_F * total_width(entry) * entry["l"] * 0.3 / 2
        return self.bounds["droop_differential"] * total / storage

    def report_pseudo(self):
        caps, bounds = self.spec["capacitors"], self.bounds
        feedback = {name: caps["cf_units"] * self.units[name] for name in self.corners}
        self.sizes["pseudo_resistor"], self.rcf = self.pseudo(bounds["rcf_s"], feedback,
                                                               "R times Cf")
        self.section("7. Pseudo-resistors (small signal at 0 and 50 mV across, drawn areas)")
        self.say(f"across Cf                    {describe(self.sizes['pseudo_resistor'])}")
        for name in self.corners:
            resistance = self.rcf[name] / feedback[name]
            self.say(f"{name:<8} R {resistance / 1e12:8.2f} TOhm  R x Cf "
                     f"{self.rcf[name] * 1e3:9.1f} ms")
            if self.rcf[name] < bounds["rcf_s"]:
                self.miss(f"R times Cf {self.rcf[name] * 1e3:.1f} ms at {name} is below "
                          f"{bounds['rcf_s'] * 1e3:.0f} ms")

    def report_shifts(self):
        caps, tracking = self.spec["capacitors"], self.spec["operation"]["tracking_s"]
        hot = self.hot
        gate = self.switch_leakage(self.sizes["release_n"], self.sizes["release_p"])
        summing_pseudo = self.measure(spice.junction_leakage, self.sizes["pseudo_resistor"], hot,
                                      self.vcm)

        # the reset gate and the two C2 gates of a summing node share its pseudo-resistor
        nmos = device(self.kinds["release_n"], 0.42, 0.15)
        summing, summing_gate = self.balanced_gate(nmos, summing_pseudo / 3)
        self.sizes["summing_gate_n"], self.sizes["summing_gate_p"] = nmos, summing
        unit = self.units[hot.name]
        pair = self.ota_points(hot.name)[0]["input_pair"]
        summing_c = unit * (caps["c1_units"] + caps["cf_units"] + caps["c2_units"]) + pair.cgg
        storage_c = self.storage_units * unit

        # the reset gate and the two C2 gates sit on each summing node
        nodes = [("summing node", 3 * summing_gate, summing_c,
                  "reset gate, two C2 gates, pseudo-resistor"),
                 ("auxiliary gate", gate, storage_c, "release gate"),
                 ("comparator gate", self.storage_net, self.gate_c[hot.name],
                  "storage gate")]
        self.section(f"8. Leakage shift of the high-impedance nodes over "
                     f"{tracking * 1e3:.0f} ms at ff_hot")
        self.shifts = {}
        for label, current, capacitance, parts in nodes:
            shift = -current * tracking / capacitance
            self.shifts[label] = shift
            self.say(f"{label:<18} {current * 1e12:+7.3f} pA on {capacitance * 1e15:7.1f} fF  "
                     f"shift {shift * 1e3:+7.1f} mV  ({parts})")
        self.say(f"summing node gates           {describe(self.sizes['summing_gate_p'])} beside "
                 f"{describe(self.sizes['summing_gate_n'])}")

    def report_headroom(self):
        headroom = self.bounds["headroom_v"]
        self.section("9. Headroom (VDS - 2/(gm/ID)), every corner")
        self.say("The cascode biases are taken to split each side's slack evenly, which the bias "
                 "circuits of fe_ota must track. ff_hot is also given with the summing nodes "
                 "after their leakage shift.")
        rows = [(name, self.corners[name], 0.0) for name in self.corners]
        rows.append(("ff_hot+leak", self.hot, self.shifts["summing node"]))
        swing = self.figures["null_swing_v"] / 2 + abs(self.shifts["auxiliary gate"])
        for label, corner, shift in rows:
            found, vds, source = self.ota_points(corner.name, shift=shift)
            margins = {"tail": vds["tail"] - found["tail"].vdsat,
                       "input pair": vds["input_pair"] - found["input_pair"].vdsat,
                       "n cascode": vds["n_cascode"] - found["n_cascode"].vdsat,
                       "p cascode": vds["p_cascode"] - found["p_cascode"].vdsat,
                       "p load": vds["p_load"] - found["p_load"].vdsat}
            aux_current = self.spec["bias"]["aux_tail_a"] / 2
            own = pair_point(self.sizes["aux_pair"], corner.name, aux_current, self.vcm + swing)
            aux_source = self.vcm + swing - own.vgs
            drain = source + vds["input_pair"]
            margins["aux pair"] = drain - aux_source - own.vdsat
            margins["aux tail"] = headroom + self.aux_tail_margin(corner.name,
                                                                   self.sizes["aux_tail"], swing)
            self.say(f"{label:<12} " + "  ".join(f"{name} {value:+.3f}"
                                                  for name, value in margins.items()))
            for name, value in margins.items():
                if value < headroom - 1e-4:
                    self.miss(f"{name} headroom {value:.3f} V at {label} is below "
                              f"{headroom} V: {REASONS[name]}")
        self.say(f"auxiliary gates moved by {swing * 1e3:.1f} mV (half the null swing and the "
                 "gate leakage shift)")

    def slope(self, dbfs=0.0):
        """OTA output slope in V/s of the tone at dbfs."""
        conv = self.spec["converter"]
        return conv["gain_k"] * 2 * math.pi * conv["tone_hz"] * conv["full_scale_vpp"] / 2 * \
            10 ** (dbfs / 20)

    def wait_for(self, tau, comparator=None, delay=None):
        """Repeat wait for a settling time constant, rounded up to 10 ns.

        After a transfer started at the trip point plus the overshoot of the
        loop delay, the comparator lets go once the output is back past the
        trip point by its rated overdrive, and after its own delay.
        """
        timing = self.spec["timing"]
        comparator = timing["comparator_s"] if comparator is None else comparator
        delay = self.loop_delay if delay is None else delay
        step = self.output_lsb
        moved = self.slope() * delay + timing["overdrive_v"]
        if moved >= step:
            raise SizingError("the overshoot and the comparator overdrive reach a whole step")
        back = tau * math.log(step / (step - moved))
        return math.ceil((back + comparator) / 10e-9 - 1e-9) * 10e-9

    def report_timing(self):
        timing = self.spec["timing"]
        self.section("10. Loop delay and repeat wait")
        slope = self.slope()
        allowed = self.output_lsb / 4 / slope
        slowest = max(self.taus.values())
        settle = slowest * math.log(1 / timing["settle_fraction"])
        self.loop_tau = slowest
        self.repeat_wait = self.wait_for(slowest, timing["drawn_comparator_s"])
        self.interval = self.output_lsb / slope
        self.say(f"OTA output slope at 0 dBFS   {slope * 1e-6:8.3f} V/us, an event every "
                 f"{self.interval * 1e6:.2f} us")
        self.say(f"delay for a quarter step     {allowed * 1e9:8.1f} ns")
        self.say(f"loop delay                   {self.loop_delay * 1e9:8.1f} ns  (drawn "
                 "comparator, phase generator and gap)")
        self.say(f"slowest settling to {timing['settle_fraction'] * 100:g} %     "
                 f"{settle * 1e9:8.1f} ns")
        self.say(f"repeat wait                  {self.repeat_wait * 1e9:8.1f} ns  (output back "
                 f"past the trip point by {timing['overdrive_v'] * 1e3:.0f} mV, and comparator "
                 "delay)")
        if self.loop_delay > allowed:
            self.miss(f"loop delay {self.loop_delay * 1e9:.0f} ns exceeds the "
                      f"{allowed * 1e9:.0f} ns of a quarter step")
        if self.repeat_wait > timing["repeat_wait_max_s"]:
            self.miss(f"repeat wait {self.repeat_wait * 1e9:.0f} ns exceeds "
                      f"{timing['repeat_wait_max_s'] * 1e9:.0f} ns")
        if self.repeat_wait > self.interval:
            self.miss(f"the repeat wait of {self.repeat_wait * 1e9:.0f} ns exceeds the "
                      f"{self.interval * 1e9:.0f} ns between events at 0 dBFS")

    def report_window(self):
        conv, bounds = self.spec["converter"], self.bounds
        step = self.output_lsb
        self.section("11. Thresholds and window")
        self.say("The trip points are those of the comparator's taps (section 3).")
        # the output lags the input by the settling time constant as well
        overshoot = self.slope(conv["startup_dbfs"]) * (self.loop_delay + self.loop_tau) / step
        for name in self.corners:
            trip = self.trip[name]
            offsets = 2 * bounds["comparator_3sigma_lsb"] * step
            margin = 2 * trip - step - offsets - bounds["step_error"] * step
            loop = self.gain_table[name] * self.feedback_beta(name)
            accuracy = loop / (1 + loop)
            error = trip / step / accuracy + overshoot + bounds["comparator_3sigma_lsb"]
            self.say(f"{name:<8} trip +/-{trip * 1e3:5.1f} mV  limit-cycle margin "
                     f"{margin * 1e3:+5.1f} mV  accuracy {accuracy:.4f}  peak tracking error "
                     f"{error:.3f} LSB (overshoot {overshoot:.3f})")
            if margin <= 0:
                self.miss(f"window margin {margin * 1e3:.1f} mV at {name}")
            if error >= bounds["tracking_error_lsb"]:
                self.miss(f"peak tracking error {error:.2f} LSB at {name}")

    def feedback_beta(self, name):
        found, _, _ = self.ota_points(name)
        return self.feedback(name, found["input_pair"])[0]

    def report_current(self):
        bias, leakage = self.spec["bias"], self.spec["leakage"]
        self.section("12. Static current")
        budget = [("ibias input", bias["ibias_a"]), ("bias distribution", bias["distribution_a"]),
                  ("OTA tail", bias["ota_tail_a"]), ("auxiliary tail", bias["aux_tail_a"]),
                  ("common-mode feedback", bias["cmfb_a"]),
                  ("two comparators", 2 * bias["comparator_a"]),
                  ("threshold divider", bias["divider_a"])]
        static = sum(value for _, value in budget)
        for name, value in budget:
            self.say(f"{name:<28} {value * 1e6:8.3f} uA")
        for corner in self.per_corner():
            pmos = off_current("pfet_01v8_lvt", 1.0, corner) * leakage["pmos_off_um"]
            nmos = off_current("nfet_01v8_lvt", 0.5, corner) * leakage["nmos_off_um"]
            total = static + pmos + nmos
            self.say(f"leakage at {corner.name:<17} {(pmos + nmos) * 1e6:8.3f} uA   "
                     f"total {total * 1e6:7.3f} uA")
            if total > self.bounds["static_a"]:
                self.miss(f"static current {total * 1e6:.2f} uA at {corner.name}")

    def report_fault(self):
        self.section("13. Input pair at half width (planted fault)")
        pair = self.sizes["input_pair"]
        half = dict(pair, fingers=max(1, pair["fingers"] // 2))
        for name in self.corners:
            full, _, _ = self.ota_points(name)
            reduced, _, _ = self.ota_points(name, pair=half)
            change = 20 * math.log10(self.gain(reduced) / self.gain(full))
            self.say(f"{name:<8} gm {full['input_pair'].gm * 1e6:5.1f} -> "
                     f"{reduced['input_pair'].gm * 1e6:5.1f} uS   gain {change:+.2f} dB")

    # -------------------------------------------------------------- output ---

    def text(self):
        title = ["Sizing report of the tracking front end",
                 "generated by python3 -m retrack.sizing.frontend (make sizing) from "
                 "specs/fe_1v2.toml"]
        body = list(self.lines)
        body += ["", "14. Bounds missed", "-" * 17]
        body += self.misses or ["none"]
        return "\n".join(title + body) + "\n"

    def sizes_text(self):
        caps = self.spec["capacitors"]
        lines = ["# generated by python3 -m retrack.sizing.frontend (make sizing) from "
                 "specs/fe_1v2.toml",
                 "",
                 "[levels]",
                 f"vcm_v             = {self.vcm:g}",
                 "",
                 "[ota]",
                 f"main_tail_a       = {self.spec['bias']['ota_tail_a']:g}",
                 f"aux_tail_a        = {self.spec['bias']['aux_tail_a']:g}"]
        for role in ("input_pair", "aux_pair", "n_cascode", "p_cascode", "p_load", "tail",
                     "aux_tail"):
            lines.append(f"{role:<17} = {entry_text(self.sizes[role])}")
        lines += ["", "[ota.gain_db]"]
        lines += [f"{name:<17} = {20 * math.log10(value):.2f}"
                  for name, value in self.gain_table.items()]
        lines += ["",
                  "[release]",
                  f"nmos              = {entry_text(self.sizes['release_n'])}",
                  f"pmos              = {entry_text(self.sizes['release_p'])}",
                  f"storage_units     = {self.storage_units}",
                  "",
                  "[switches]",
                  f"summing_n         = {entry_text(self.sizes['summing_gate_n'])}",
                  f"summing_p         = {entry_text(self.sizes['summing_gate_p'])}",
                  "",
                  "[pseudo_resistor]",
                  f"feedback          = {entry_text(self.sizes['pseudo_resistor'])}",
                  "",
                  "[comparator]",
                  f"input_pair        = {entry_text(self.sizes['comparator_pair'])}",
                  f"storage_n         = {entry_text(self.sizes['storage_n'])}",
                  f"storage_p         = {entry_text(self.sizes['storage_p'])}",
                  f"coupling_units    = {self.coupling_units}",
                  "",
                  "[loop]",
                  f"loop_delay_s      = {self.loop_delay:.4g}",
                  f"repeat_wait_s     = {self.repeat_wait:.4g}",
                  f"settling_tau_s    = {self.loop_tau:.4g}",
                  f"ota_gain_vv       = {min(self.gain_table.values()):.4g}",
                  f"offset_residue_v  = {self.figures['residue_v'] + self.figures['held_v']:.4g}",
                  f"unit_cap_f        = {self.unit_nom:.4g}",
                  f"parasitic_f       = {self.parasitic():.4g}",
                  f"coupling_tau_s    = {min(self.coupling_tau.values()):.4g}",
                  "",
                  "[loop.pseudo_resistance_ohm]"]
        lines += [f"{name:<17} = {self.rcf[name] / (caps['cf_units'] * self.units[name]):.4g}"
                  for name in self.corners]
        return "\n".join(lines) + "\n"

    def parasitic(self):
        caps = self.spec["capacitors"]
        found, _, _ = self.ota_points("tt")
        top = caps["top_fraction"] * self.unit_nom * (caps["c1_units"] + caps["cf_units"] +
                                                       caps["c2_units"])
        return found["input_pair"].cgg + top


def entry_text(entry):
    fields = [f'device = "{entry["device"]}"', f"w = {entry['w']:g}", f"l = {entry['l']:g}",
              f"fingers = {int(entry['fingers'])}"]
    if "stack" in entry:
        fields.append(f"stack = {entry['stack']}")
    return "{ " + ", ".join(fields) + " }"


def off_current(device_name, length, corner):
    """Leakage in A of an off device of W = 1 um with the full supply across it."""
    entry = {"device": device_name, "w": 1.0, "l": length, "fingers": 1}
    if DEVICES[device_name].polarity == "n":
        line = spice.instance("off", "vdd", "0", "0", "0", entry)
    else:
        line = spice.instance("off", "0", "vdd", "vdd", "vdd", entry)
    folder = BUILD / "runs" / f"off_{device_name}_{length:g}_{corner.name}"
    values = spice.simulate(folder, corner, f"off {device_name}", [f"VDD vdd 0 {corner.vdd:g}",
                                                                    line],
                            ["op", "let leakage = -i(vdd)", "print leakage"], ["leakage"])
    return abs(values["leakage"])


def read_sizes(path=SIZES):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"no derived sizes at {path}; run make sizing") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m retrack.sizing.frontend")
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--no-montecarlo", dest="montecarlo", action="store_false",
                        help="take the offset from the kit's VT mismatch and skip the OTA runs")
    args = parser.parse_args(argv)
    try:
        design = Report(load_spec(args.spec)).run(args.montecarlo)
    except (SizingError, GmidError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(design.text())
    Path(args.sizes).write_text(design.sizes_text())
    print(design.text(), end="")
    print(f"sizing: report in {REPORT.relative_to(ROOT)}, sizes in {args.sizes}, "
          f"{len(design.misses)} bounds missed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
