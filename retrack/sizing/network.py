# ----------------------------------------------------------------------------
# network.py   gates of the C2 switch network
# ----------------------------------------------------------------------------
import itertools

from . import spice
from .drawn import DRIVER_N, DRIVER_P
from .inputs import SizingError
from .points import describe
from .report import off_current

WIDTHS   = tuple(round(0.42 * step, 2) for step in range(1, 9))
LENGTH_P = 0.35
# The reset gates may be longer, because the rst_cf gate lies across Cf, where
# its off channel at L 0.35 (1.5 pS at ff_hot) outweighs the pseudo-resistor.
RESET_LENGTHS = (0.35, 0.5, 1.0)
INPUTS   = ("ph1a", "ph2a_up", "ph2a_dn", "ph1b", "ph2b_up", "ph2b_dn", "rst_sum", "rst_cf")
# while tracking, one capacitor is in reset and the other integrates, and every
# state of that kind holds the same count of off drivers
TRACKING = ("ph1a", "ph2b_up")
ORS      = {"ph2a": ("ph2a_up", "ph2a_dn"), "ph2b": ("ph2b_up", "ph2b_dn")}


def throws(side):
    """(label, kind, node, far net, phase) of every gate on one side of fe_switches."""
    up, down = ("vrefp", "vrefn") if side == "p" else ("vrefn", "vrefp")
    found = []
    for cap in "ab":
        plate = f"c2{cap}{side}"
        found += [(f"C2{cap} top", "top", f"{plate}_top", f"sum{side}", f"ph2{cap}"),
                  (f"C2{cap} top", "top", f"{plate}_top", "vcm", f"ph1{cap}"),
                  (f"C2{cap} bottom", "bottom", f"{plate}_bot", "vcm", f"ph1{cap}"),
                  (f"C2{cap} bottom", "bottom", f"{plate}_bot", up, f"ph2{cap}_up"),
                  (f"C2{cap} bottom", "bottom", f"{plate}_bot", down, f"ph2{cap}_dn")]
    return found + [("rst_sum", "reset", f"sum{side}", "vcm", "rst_sum"),
                    ("rst_cf", "reset", f"sum{side}", f"out{side}", "rst_cf")]


def driver_off(inputs, ors, asserted, sides=2):
    """Off NMOS and PMOS of the drivers with the asserted inputs high.

    Each input's own inverter leaves its PMOS off while the input is high and
    its NMOS off while it is low. On each side its two inverters leave one
    NMOS and one PMOS off, and an OR phase, NAND and inverter together, one
    NMOS and two PMOS in every state.
    """
    high = sum(1 for phase in inputs if phase in asserted)
    shared = sides * len(inputs) + sides * len(ors)
    return shared + len(inputs) - high, shared + high + sides * len(ors)


def size_text(entry):
    return f"{entry['w'] * entry['fingers']:g}/{entry['l']:g}"


class NetworkSizing:
    # --------------------------------------------------------------- gates ---

    def levels(self):
        half = self.spec["converter"]["reference_v"] / 2
        return {"vcm": self.vcm, "vrefp": self.vcm + half, "vrefn": self.vcm - half}

    def switch_nmos(self):
        return {"device": self.kinds["release_n"], "w": 0.42, "l": 0.15, "fingers": 1}

    def switch_pmos(self, width, length=LENGTH_P):
        return {"device": self.kinds["release_p"], "w": width, "l": length, "fingers": 1}

    def on_resistance(self, pmos, level):
        return self.measure(spice.transmission_gate_resistance, self.switch_nmos(), pmos,
                            self.cold, level)

    def switch_network(self, widths=WIDTHS):
        """Top, bottom and reset gates of the least area within their time constants."""
        widths = sorted(widths)
        if not widths:
            raise SizingError("no PMOS width to size the switch network from")
        self.prefetch(spice.transmission_gate_resistance,
                      [(self.switch_nmos(), self.switch_pmos(width), self.cold, level)
                       for width in widths for level in self.levels().values()])
        self.transfer_gates(widths)
        candidates = [self.switch_pmos(width, length)
                      for length in RESET_LENGTHS for width in widths]
        self.prefetch(spice.transmission_gate_resistance,
                      [(self.switch_nmos(), pmos, self.cold, self.vcm) for pmos in candidates])
        self.prefetch(spice.off_conductance,
                      [(entry, name, self.vcm, 0.01) for entry in [self.switch_nmos()] + candidates
                       for name in self.corners])
        self.reset_gates(widths)

    def transfer_gates(self, widths):
        bound = self.bounds["transfer_tau_s"]
        source = self.spec["operation"]["source_ohm"]
        capacitance = self.spec["capacitors"]["c2_units"] * self.units[self.cold.name]
        top = {width: self.on_resistance(self.switch_pmos(width), self.vcm) for width in widths}
        bottom = {width: max(self.on_resistance(self.switch_pmos(width), level)
                             for level in self.levels().values())
                  for width in widths}
        nmos_area = 0.42 * 0.15
        best = None
        for top_w, bottom_w in itertools.product(widths, widths):
            tau = (top[top_w] + bottom[bottom_w] + source) * capacitance
            area = round(2 * nmos_area + (top_w + bottom_w) * LENGTH_P, 6)

            # On equal area the narrower top gate wins, because its channel
            # charge lands on the summing node.
            score = (False, area, top_w, tau) if tau <= bound else (True, tau, area, top_w)
            if best is None or score < best[0]:
                best = (score, top_w, bottom_w, tau)
        _, top_w, bottom_w, tau = best
        if tau > bound:
            self.miss(f"the C2 charge transfer takes {tau * 1e9:.1f} ns at ss_cold with the "
                      f"fastest gates tried (PMOS {top_w:g} and {bottom_w:g} um), above "
                      f"{bound * 1e9:.0f} ns: the NMOS barely conducts at vcm at ss_cold, so "
                      "the PMOS carries the charge alone")
        nmos = self.switch_nmos()
        self.sizes.update(top_n=nmos, top_p=self.switch_pmos(top_w), bottom_n=dict(nmos),
                          bottom_p=self.switch_pmos(bottom_w))
        self.transfer = {"top": top[top_w], "bottom": bottom[bottom_w], "source": source,
                         "capacitance": capacitance, "tau": tau}

    def reset_gates(self, widths, lengths=RESET_LENGTHS):
        """The least reset gate within the reset time constant whose off channel
        keeps R times Cf at its bound at every corner beside the pseudo-resistor."""
        caps, bound = self.spec["capacitors"], self.bounds["reset_tau_s"]
        capacitance = (caps["c1_units"] + caps["cf_units"] + caps["c2_units"]) * \
            self.units[self.cold.name]
        best = None
        for length, width in itertools.product(lengths, widths):
            pmos = self.switch_pmos(width, length)
            resistance = self.on_resistance(pmos, self.vcm)
            tau = resistance * capacitance
            held = min(self.feedback_product(self.switch_nmos(), pmos, name)
                       for name in self.corners)
            met = tau <= bound and held >= self.bounds["rcf_s"]
            score = (False, width * length, tau) if met else \
                (True, max(tau / bound, self.bounds["rcf_s"] / held), width * length)
            if best is None or score < best[0]:
                best = (score, pmos, resistance, tau, held)
        _, pmos, resistance, tau, held = best
        if tau > bound:
            self.miss(f"the summing node reset takes {tau * 1e9:.0f} ns at ss_cold with the "
                      f"best gate tried (PMOS {size_text(pmos)}), above {bound * 1e9:.0f} ns: "
                      "C1 loads the reset gate, and the NMOS barely conducts at vcm at ss_cold")
        if held < self.bounds["rcf_s"]:
            self.miss(f"R times Cf falls to {held * 1e3:.1f} ms with the rst_cf gate off "
                      f"(PMOS {size_text(pmos)}), below {self.bounds['rcf_s'] * 1e3:.0f} ms: "
                      "a longer gate conducts less when off but more slowly when on")
        self.sizes.update(reset_n=self.switch_nmos(), reset_p=pmos)
        self.reset = {"resistance": resistance, "capacitance": capacitance, "tau": tau}

    def feedback_product(self, nmos, pmos, name):
        """R times Cf at one corner with an off gate beside the pseudo-resistor."""
        feedback = self.spec["capacitors"]["cf_units"] * self.units[name]
        return feedback / (feedback / self.rcf[name] + self.off_shunt(nmos, pmos, name))

    def off_shunt(self, nmos, pmos, name):
        return sum(self.measure(spice.off_conductance, entry, name, self.vcm, 0.01)
                   for entry in (nmos, pmos))

    # ------------------------------------------------------------- leakage ---

    def held(self, kind, far):
        """(lower level, difference) that an off gate can hold, one per case."""
        levels = self.levels()
        if kind == "top" or far == "vcm" and kind == "reset":
            return []
        if kind == "reset":
            swing = self.spec["converter"]["threshold_v"]
            return [(self.vcm, swing), (self.vcm - swing, swing)]
        if far == "vcm":
            return [(self.vcm, levels["vrefp"] - self.vcm),
                    (levels["vrefn"], self.vcm - levels["vrefn"])]
        return [(levels["vrefn"], levels["vrefp"] - levels["vrefn"])]

    def channel(self, nmos, pmos, low, across):
        """Channel current of an off gate at ff_hot with across above low (A)."""
        return sum(self.measure(spice.off_conductance, entry, self.hot.name, low, across) *
                   across for entry in (nmos, pmos))

    def worst_channel(self, nmos, pmos, cases):
        """The held difference of the largest channel current, and that current."""
        found = [(self.channel(nmos, pmos, low, across), across) for low, across in cases]
        current, across = max(found, default=(0.0, 0.0))
        return across, current

    def reference_current(self):
        """Current out of each source through the off bottom gates at ff_hot, with
        C2a integrating up on both sides and C2b in reset (A)."""
        levels = self.levels()
        nmos, pmos = self.sizes["bottom_n"], self.sizes["bottom_p"]
        out = dict.fromkeys(levels, 0.0)
        for side in "pn":
            on = {f"c2a{side}_bot": "vrefp" if side == "p" else "vrefn",
                  f"c2b{side}_bot": "vcm"}
            for _, kind, node, far, _ in throws(side):
                if kind != "bottom" or far == on[node]:
                    continue
                high, low = sorted((on[node], far), key=levels.get, reverse=True)
                current = self.channel(nmos, pmos, levels[low], levels[high] - levels[low])
                out[high] += current
                out[low] -= current
        return out

    def top_charge(self, corner):
        """Cgg of the on top gate's NMOS and PMOS at vcm times the gate swing (C)."""
        nmos, pmos = self.sizes["top_n"], self.sizes["top_p"]
        items = [(nmos, {"d": self.vcm, "g": corner.vdd, "s": self.vcm, "b": 0.0}, "g"),
                 (pmos, {"d": self.vcm, "g": 0.0, "s": self.vcm, "b": corner.vdd}, "g")]
        return [value * corner.vdd for value in
                self.measure(spice.capacitances, corner.name, items, "top gate on",
                             f"top_{spice.tag(nmos)}_{spice.tag(pmos)}")]

    # -------------------------------------------------------------- report ---

    def network_rows(self):
        rows = []
        for side in "pn":
            for label, kind, node, far, phase in throws(side):
                nmos, pmos = self.sizes[f"{kind}_n"], self.sizes[f"{kind}_p"]
                level = self.levels().get(far, self.vcm)
                resistance = self.on_resistance(pmos, level)
                across, channel = self.worst_channel(nmos, pmos, self.held(kind, far))
                junction = self.switch_leakage(nmos, pmos)
                rows.append((label, f"{node} - {far}", phase, nmos, pmos, resistance, level,
                             across, channel, junction))
        return rows

    def prefetch_network(self):
        hot = self.hot.name
        cases = {(kind, far): self.held(kind, far)
                 for side in "pn" for _, kind, _, far, _ in throws(side)}
        self.prefetch(spice.off_conductance,
                      [(self.sizes[f"{kind}_{polarity}"], hot, low, across)
                       for (kind, _), found in cases.items() for low, across in found
                       for polarity in "np"])
        self.prefetch(spice.junction_leakage,
                      [(self.sizes[role], self.hot, self.vcm) for role in
                       ("top_n", "top_p", "bottom_p", "reset_p")])
        self.prefetch(spice.off_conductance,
                      [(self.sizes[role], name, self.vcm, 0.01)
                       for role in ("reset_n", "reset_p") for name in self.corners])
        self.prefetch(off_current, [(kind, length, self.hot, width)
                                    for kind, width, length in (DRIVER_N, DRIVER_P)])

    def report_network(self):
        caps, transfer, reset = self.spec["capacitors"], self.transfer, self.reset
        self.prefetch_network()
        self.section("14. Switch network")
        self.say("The gates of fe_switches are transmission gates. The top and bottom gates are "
                 "the pair of least gate area whose charge transfer meets its bound at ss_cold, "
                 "with the top gate at vcm, the worse bottom gate at vrefp, vrefn or vcm and "
                 "the source in series with C2. On equal area the narrower top gate is taken, "
                 "because its channel charge lands on the summing node. The reset gates are the "
                 "least, at L 0.35, 0.5 or 1 um, whose time constant with C1, Cf and C2 meets "
                 "its bound and whose off channel keeps R times Cf at its bound beside the "
                 "pseudo-resistor.")
        for role in ("top", "bottom", "reset"):
            for polarity, label in (("n", "NMOS"), ("p", "PMOS")):
                gate = self.sizes[f"{role}_{polarity}"]
                self.say(f"{role + ' ' + label:<29}{describe(gate)}")
        self.say(f"charge transfer              {transfer['tau'] * 1e9:8.1f} ns at ss_cold  "
                 f"({transfer['top'] / 1e3:.1f} + {transfer['bottom'] / 1e3:.1f} + "
                 f"{transfer['source'] / 1e3:.1f} kOhm with C2 of "
                 f"{transfer['capacitance'] * 1e15:.2f} fF, bound "
                 f"{self.bounds['transfer_tau_s'] * 1e9:.0f} ns)")
        self.say(f"summing node reset           {reset['tau'] * 1e9:8.1f} ns at ss_cold  "
                 f"({reset['resistance'] / 1e3:.1f} kOhm with C1, Cf and C2 of "
                 f"{reset['capacitance'] * 1e15:.1f} fF, bound "
                 f"{self.bounds['reset_tau_s'] * 1e9:.0f} ns)")

        # every gate of both sides
        self.say("")
        self.say("Every gate of fe_switches is listed below. The off leakage at ff_hot is the "
                 "channel current at the largest difference that the gate holds, plus the "
                 "junctions of one side at vcm (positive discharges that side). rst_cf is taken "
                 "to hold a whole trip point.")
        self.say(f"{'gate':<11}{'throw':<19}{'phase':<9}{'N':<10}{'P':<10}"
                 f"{'on at ss_cold':<20}{'held':>8}{'channel':>12}{'junctions':>12}")
        for label, throw, phase, nmos, pmos, resistance, level, across, channel, junction \
                in self.network_rows():
            self.say(f"{label:<11}{throw:<19}{phase:<9}{size_text(nmos):<10}{size_text(pmos):<10}"
                     f"{resistance / 1e3:6.1f} kOhm at {level:.2f} V"
                     f"{across * 1e3:5.0f} mV{channel * 1e12:+9.3f} pA{junction * 1e12:+9.3f} pA")

        # reference current
        out = self.reference_current()
        self.say("")
        self.say(f"reference current            vrefp {out['vrefp'] * 1e12:+.3f} pA, vrefn "
                 f"{out['vrefn'] * 1e12:+.3f} pA, vcm {out['vcm'] * 1e12:+.3f} pA out of each "
                 "source at ff_hot through the off bottom gates, C2a integrating up on both "
                 "sides and C2b in reset")

        # channel charge of a top gate
        self.say("channel charge of one top gate on at vcm, taken as Cgg (ngspice, drawn areas) "
                 "times the gate swing of vdd, and half of it over C2 as the charge that an "
                 "opening top gate puts on the summing node (overlap included, both sides "
                 "alike)")
        for corner in self.per_corner():
            nmos, pmos = self.top_charge(corner)
            c2 = caps["c2_units"] * self.units[corner.name]
            self.say(f"{corner.name:<8} NMOS {nmos * 1e15:5.2f} fC {-nmos / 2 / c2 * 1e3:+6.2f} mV"
                     f"   PMOS {pmos * 1e15:5.2f} fC {pmos / 2 / c2 * 1e3:+6.2f} mV   net "
                     f"{(pmos - nmos) / 2 / c2 * 1e3:+6.2f} mV")

        # drivers
        leakage = self.spec["leakage"]
        count_n, count_p = driver_off(INPUTS, ORS, TRACKING)
        for label, (kind, width, length), count, budget in (
                ("NMOS", DRIVER_N, count_n, leakage["nmos_off_um"]),
                ("PMOS", DRIVER_P, count_p, leakage["pmos_off_um"])):
            total = count * width
            current = count * self.measure(off_current, kind, length, self.hot, width)
            self.say(f"driver {label} off, tracking    {count:3d} x {width:g}/{length:g}, "
                     f"{total:5.2f} um of the {budget:g} um budget, {current * 1e9:7.3f} nA "
                     "at ff_hot")
            if total > budget:
                self.miss(f"the drivers of fe_switches hold {total:.2f} um of {label} off, "
                          f"above the {budget:g} um of the leakage budget")

        # the off rst_cf gate across Cf, whose bound reset_gates holds
        nmos, pmos = self.sizes["reset_n"], self.sizes["reset_p"]
        for name in self.corners:
            product = self.feedback_product(nmos, pmos, name)
            self.say(f"{name:<8} R x Cf with rst_cf off  {product * 1e3:9.1f} ms  "
                     f"(off channel {self.off_shunt(nmos, pmos, name) * 1e12:.4f} pS beside "
                     "the pseudo-resistor)")
