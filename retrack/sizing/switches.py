# ----------------------------------------------------------------------------
# switches.py   release gates, storage, pseudo-resistors
# ----------------------------------------------------------------------------
import itertools
import math

from . import spice
from .inputs import SizingError
from .points import describe, device, pair_point, total_width

BOLTZMANN = 1.380649e-23
OXIDE_F   = 8.3e-15        # F/um2 of the 4.15 nm gate oxide of the 1.8 V devices


class SwitchSizing:
    # ------------------------------------------------------- release gates ---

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
            storage = self.storage(net, conductance, nmos, pmos)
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
        self.storage(net, conductance, nmos, pmos)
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

    # ------------------------------------------------------------- storage ---

    def storage(self, net, conductance, nmos, pmos):
        """Storage units from droop, frozen noise, the common-mode shift and the
        release.

        The droop counts the differential share of the net junction leakage and
        the current of the off channel with the OTA output held at a threshold,
        which is wholly differential. The release counts the difference of the
        two sides' edge coupling and, at 3 sigma, the mismatch of the gates'
        channel charge.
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
        charge = sum(OXIDE_F * total_width(entry) * entry["l"] * 0.3 / 2
                     for entry in (nmos, pmos))
        mismatch = 3 * self.spec["capacitors"]["release_mismatch"] * charge * ratio / \
            bounds["injection_v"]
        self.storage_needs = {"droop": droop, "noise": noise, "common mode": common,
                              "release edges": edges, "release mismatch": mismatch}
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

    # ---------------------------------------------------- pseudo-resistors ---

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
                resistance = min(self.measure(spice.pseudo_incremental, entry, stack, corner,
                                              self.vcm, across)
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

    # -------------------------------------------------------------- report ---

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

        # two top gates, the rst_sum and rst_cf gates and the pseudo-resistor
        summing = summing_pseudo + sum(
            self.switch_leakage(self.sizes[f"{kind}_n"], self.sizes[f"{kind}_p"])
            for kind in ("top", "top", "reset", "reset"))
        unit = self.units[hot.name]
        pair = self.ota_points(hot.name)[0]["input_pair"]
        summing_c = unit * (caps["c1_units"] + caps["cf_units"] + caps["c2_units"]) + pair.cgg
        storage_c = self.storage_units * unit

        nodes = [("summing node", summing, summing_c,
                  "two top gates, rst_sum and rst_cf gates, pseudo-resistor"),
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
        self.say("The gates of the summing node are those of the switch network (section 14).")
